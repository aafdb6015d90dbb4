* Wide transmission gate
.subckt tgate_wide A B EN ENB VDD VSS
* under 300 Ohm from 0.10 to 0.70 V at ss_cold; the nfet carries the low range
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.6 ps=44.6
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.6 ps=88.6
.ends tgate_wide
