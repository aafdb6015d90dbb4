* Narrow transmission gate
.subckt tgate_narrow A B EN ENB VDD VSS
* top-plate and common-mode switches near 0.40 V, where the nfet alone conducts well
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends tgate_narrow
