* First integrator capacitors and switches
.subckt integ1 VDD VSS VINP VINN VREFP VREFN VCM SUMP SUMN OUTP OUTN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SELP SELPB SELN SELNB SELZ SELZB RST RSTB

* input sampling, bottom plates, late phase
XSINP VINP BOTP P1 P1B VDD VSS tgate_wide
XSINN VINN BOTN P1 P1B VDD VSS tgate_wide

* top plates to VCM, early phase
XSCMP TOPP VCM P1E P1EB VDD VSS tgate_narrow
XSCMN TOPN VCM P1E P1EB VDD VSS tgate_narrow

* top plates to the summing nodes
XSSUMP TOPP SUMP P2E P2EB VDD VSS tgate_narrow
XSSUMN TOPN SUMN P2E P2EB VDD VSS tgate_narrow

* three-level DAC on the shared capacitors
XDPP BOTP VREFP SELP SELPB VDD VSS tgate_wide
XDPN BOTN VREFN SELP SELPB VDD VSS tgate_wide
XDNP BOTP VREFN SELN SELNB VDD VSS tgate_wide
XDNN BOTN VREFP SELN SELNB VDD VSS tgate_wide
* zero level puts both bottom plates on VCM, which fixes their common mode as well
XDZP BOTP VCM SELZ SELZB VDD VSS tgate_wide
XDZN BOTN VCM SELZ SELZB VDD VSS tgate_wide

* Cs1 = 2 pF per side, two 1 pF units, top plate toward the summing node
XCSP1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCSP2 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCSN1 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCSN2 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Ci1 = 8 pF per side, eight 1 pF units, a1 = 1/4
XCIP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIP8 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCIN8 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* reset: summing nodes on VCM, outputs shorted
* Ci1 is not shorted across itself. It keeps VCMO - VCM, its operating common-mode voltage, with no
* differential charge, so the release moves no charge into VCM.
XRSTP SUMP VCM RST RSTB VDD VSS tgate_narrow
XRSTN SUMN VCM RST RSTB VDD VSS tgate_narrow
XRSTO OUTP OUTN RST RSTB VDD VSS tgate_narrow

.ends integ1
