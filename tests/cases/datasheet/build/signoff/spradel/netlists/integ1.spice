* integ1, extracted
.subckt integ1 VDD VSS INP INN
X0 INP INN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends integ1
