* Second integrator capacitors and switches
.subckt integ2 VDD VSS X1P X1N VCM VCMO SUMP SUMN OUTP OUTN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB

* sample x1, late phase
XSINP X1P BOTP P1 P1B VDD VSS tgate_narrow
XSINN X1N BOTN P1 P1B VDD VSS tgate_narrow

* top plates to VCM, early phase
XSCMP TOPP VCM P1E P1EB VDD VSS tgate_narrow
XSCMN TOPN VCM P1E P1EB VDD VSS tgate_narrow

* top plates to the summing nodes
XSSUMP TOPP SUMP P2E P2EB VDD VSS tgate_narrow
XSSUMN TOPN SUMN P2E P2EB VDD VSS tgate_narrow

* bottom plates to VCMO, the x1 common mode, so only the differential x1 is integrated
* A shorted pair would float in common mode together with the summing node, which then walked
* 70 mV off VCM. Returned to VCMO, the summing node only carries OTA1's output common-mode error.
XSBOTP BOTP VCMO P2 P2B VDD VSS tgate_narrow
XSBOTN BOTN VCMO P2 P2B VDD VSS tgate_narrow

* Cs2 = Ci2 = 0.4 pF, a2 = 1
XCSP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCIP SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XCIN SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* reset: summing nodes on VCM, outputs shorted, as in the first integrator
XRSTP SUMP VCM RST RSTB VDD VSS tgate_narrow
XRSTN SUMN VCM RST RSTB VDD VSS tgate_narrow
XRSTO OUTP OUTN RST RSTB VDD VSS tgate_narrow

* estimated wire and bottom-plate loads
Cw_botp BOTP VSS 12f
Cw_botn BOTN VSS 12f
Cw_topp TOPP VSS 5f
Cw_topn TOPN VSS 5f
Cw_sump SUMP VSS 5f
Cw_sumn SUMN VSS 5f
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
.ends integ2
