* bias
.subckt bias VDD VSS VBP
XM1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2
XM2 VBP VBP VSS VSS sky130_fd_pr__nfet_01v8 w=2
+ l=0.15
XR1 VBP VSS VSS sky130_fd_pr__res_high_po w=2 l=15   $ 30 kOhm
Cw_vbp VBP VSS 5f
.ends bias
