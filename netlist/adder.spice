* Feedforward adder, one comparator
.subckt adder VDD VSS UP UN X1P X1N X2P X2N VCM VCMO TA TB YP YN
+ P1 P1B P2 P2B P2E P2EB

* track the inputs in p1
* Size each switch to its plate, which keeps the phase loads low: 2 um for the 0.2 pF u plates,
* 8 um for the x1 and x2 plates, 1 um for the 50 fF threshold plates.
XMSUPN UP P1 BUP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns with the 100 Ohm source at ss_cold
XMSUPP UP P1B BUP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSUNN UN P1 BUN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSUNP UN P1B BUN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX1P X1P BX1P P1 P1B VDD VSS tgate_narrow
XSX1N X1N BX1N P1 P1B VDD VSS tgate_narrow
XSX2P X2P BX2P P1 P1B VDD VSS tgate_narrow
XSX2N X2N BX2N P1 P1B VDD VSS tgate_narrow

* return each bottom plate to its own source's common mode in p2
XMRUPN BUP P2 VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUPP BUP P2B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUNN BUN P2 VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUNP BUN P2B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX1P BX1P VCMO P2 P2B VDD VSS tgate_narrow
XRX1N BX1N VCMO P2 P2B VDD VSS tgate_narrow
XRX2P BX2P VCMO P2 P2B VDD VSS tgate_narrow
XRX2N BX2N VCMO P2 P2B VDD VSS tgate_narrow

* threshold references swap between phases
XMTP1N BTP P1 TA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 ns at 0.70 V, ss_cold
XMTP1P BTP P1B TA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1N BTN P1 TB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1P BTN P1B TB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2N BTP P2 TB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2P BTP P2B TB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2N BTN P2 TA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2P BTN P2B TA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset the comparator side to VCM, early phase
XRYP YP VCM P2E P2EB VDD VSS tgate_narrow
XRYN YN VCM P2E P2EB VDD VSS tgate_narrow

* u weight 1, eight 25 fF pieces
* Build the u and threshold capacitors of one piece, so that the threshold ratio is 2/8 by count
* at every corner and the kit's edge term (dw) cancels.
XCUP1 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP2 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP3 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP4 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP5 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP6 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP7 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUP8 YP BUP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN1 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN2 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN3 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN4 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN5 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN6 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN7 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCUN8 YN BUN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385

* threshold 0.5 of the reference: two pieces swing 1.2 V differentially
XCTP1 YP BTP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCTP2 YP BTP sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCTN1 YN BTN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XCTN2 YN BTN sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385

* x1 weight 8, x2 weight 4, in 200 fF units
* One square unit equals the eight u pieces at the nominal edge term (200.0 against 199.95 fF). c1
* and c2 then move against u by about -3.3% to +3.6% over the cap corners while c1/c2 stays exactly
* 2. That error only scales the direct path, and building them of u pieces would take 192 more
* instances.
XC1P1 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P2 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P3 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P4 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P5 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P6 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P7 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1P8 YP BX1P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N1 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N2 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N3 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N4 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N5 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N6 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N7 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC1N8 YN BX1N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2P1 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2P2 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2P3 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2P4 YP BX2P sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2N1 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2N2 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2N3 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2N4 YN BX2N sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* estimated wire and bottom-plate loads
Cw_yp YP VSS 30f
Cw_yn YN VSS 30f
Cw_bup BUP VSS 10f
Cw_bun BUN VSS 10f
Cw_bx1p BX1P VSS 50f
Cw_bx1n BX1N VSS 50f
Cw_bx2p BX2P VSS 25f
Cw_bx2n BX2N VSS 25f
Cw_btp BTP VSS 4f
Cw_btn BTN VSS 4f
.ends adder
