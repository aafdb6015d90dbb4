* ota1, extracted
.subckt ota1 VDD VSS INP INN
X0 INP INN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4
C0 INP VSS 1.5f
.ends ota1
