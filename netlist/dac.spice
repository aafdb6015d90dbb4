* Spradel DAC select logic
.subckt dac VDD VSS HI LO P2 RST SELP SELPB SELN SELNB SELZ SELZB

* break-before-make permits
* Take each permit from the complement output, which is the later edge of its pair: a select turns
* on only after the other transmission gate has both of its gates off.
XREFOK RST SELZB VSS VSS VDD VDD reference_ok sky130_fd_sc_hd__and2b_1
XZEROOK SELPB SELNB VSS VSS VDD VDD zero_ok sky130_fd_sc_hd__and2_1

* plus one: HI and LO
XPLUS HI LO P2 reference_ok VSS VSS VDD VDD plus_bar sky130_fd_sc_hd__nand4_2 $ sharp input edge for the inv_8

* minus one: neither HI nor LO
XNEITHER HI LO VSS VSS VDD VDD neither sky130_fd_sc_hd__nor2_2
XMINUS neither P2 reference_ok VSS VSS VDD VDD minus_bar sky130_fd_sc_hd__nand3_2

* zero: one of HI and LO, or reset
XSPLIT HI LO VSS VSS VDD VDD split sky130_fd_sc_hd__xor2_1
XZERO split RST P2 zero_ok VSS VSS VDD VDD zero_bar sky130_fd_sc_hd__o211ai_2

* select drivers
XSELP plus_bar VSS VSS VDD VDD SELP sky130_fd_sc_hd__inv_4 $ 100 fF of nfet gates, 0.29 ns edge at ss
XSELPB plus_bar VSS VSS VDD VDD SELPB sky130_fd_sc_hd__buf_4 $ 170 fF of pfet gates, 0.1 ns edge
XSELN minus_bar VSS VSS VDD VDD SELN sky130_fd_sc_hd__inv_4
XSELNB minus_bar VSS VSS VDD VDD SELNB sky130_fd_sc_hd__buf_4
XSELZ zero_bar VSS VSS VDD VDD SELZ sky130_fd_sc_hd__inv_4
XSELZB zero_bar VSS VSS VDD VDD SELZB sky130_fd_sc_hd__buf_4

* wire load estimates
Cw_reference_ok reference_ok VSS 2f
Cw_zero_ok zero_ok VSS 2f
Cw_plus_bar plus_bar VSS 3f
Cw_minus_bar minus_bar VSS 3f
Cw_neither neither VSS 2f
Cw_split split VSS 2f
Cw_zero_bar zero_bar VSS 3f
.ends dac
