* Feedforward adder, one comparator
.subckt adder VDD VSS UP UN X1P X1N X2P X2N VCM TA TB YP YN
+ P1 P1B P2 P2B P2E P2EB

* track the inputs in p1
XSUP UP BUP P1 P1B VDD VSS tgate_narrow
XSUN UN BUN P1 P1B VDD VSS tgate_narrow
XSX1P X1P BX1P P1 P1B VDD VSS tgate_narrow
XSX1N X1N BX1N P1 P1B VDD VSS tgate_narrow
XSX2P X2P BX2P P1 P1B VDD VSS tgate_narrow
XSX2N X2N BX2N P1 P1B VDD VSS tgate_narrow

* return each pair to its own common mode in p2
XRU BUP BUN P2 P2B VDD VSS tgate_narrow
XRX1 BX1P BX1N P2 P2B VDD VSS tgate_narrow
XRX2 BX2P BX2N P2 P2B VDD VSS tgate_narrow

* threshold references swap between phases
XTP1 BTP TA P1 P1B VDD VSS tgate_narrow
XTN1 BTN TB P1 P1B VDD VSS tgate_narrow
XTP2 BTP TB P2 P2B VDD VSS tgate_narrow
XTN2 BTN TA P2 P2B VDD VSS tgate_narrow

* reset the comparator side to VCM, early phase
XRYP YP VCM P2E P2EB VDD VSS tgate_narrow
XRYN YN VCM P2E P2EB VDD VSS tgate_narrow

* u weight 1, one 100 fF unit
XCUP YP BUP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCUN YN BUN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* x1 weight 8
XC1P1 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P2 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P3 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P4 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P5 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P6 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P7 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1P8 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N1 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N2 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N3 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N4 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N5 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N6 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N7 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC1N8 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* x2 weight 4
XC2P1 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2P2 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2P3 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2P4 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2N1 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2N2 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2N3 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XC2N4 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* threshold 0.6 of the reference: 0.3 of a unit swings 1.2 V differentially
XCTP YP BTP sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
XCTN YN BTN sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* estimated wire and bottom-plate loads
Cw_yp YP VSS 15f
Cw_yn YN VSS 15f
Cw_bup BUP VSS 3f
Cw_bun BUN VSS 3f
Cw_bx1p BX1P VSS 20f
Cw_bx1n BX1N VSS 20f
Cw_bx2p BX2P VSS 10f
Cw_bx2n BX2N VSS 10f
Cw_btp BTP VSS 2f
Cw_btn BTN VSS 2f
.ends adder
