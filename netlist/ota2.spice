* Folded-cascode OTA 2
.subckt ota2 VDD VSS INP INN OUTP OUTN VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN

* tail and input pair
* The large devices are fingers of OTA1's widths, or of widths in the same model bins, at OTA1's
* current densities, so that the one replica in the bias serves both OTAs.
* The pair is short because its gate capacitance loads the summing node against the 0.4 pF Ci2.
* At 1 um the hold loop's feedback factor was near 0.37, and by the end of p1 OTA2 had recovered
* only 85% of the kick from the adders' 1.6 pF of x2 plates.
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=18 mult=18 ad=0.83375 as=0.83375 pd=6.04 ps=6.04   $ 208 uA, 18 fingers of the replica's top source
XMIP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.55 m=8 mult=8 ad=2.71875 as=2.71875 pd=19.04 ps=19.04   $ 0.55 um keeps 60 dB over +-0.45 V at ss_hot
XMIN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.55 m=8 mult=8 ad=2.71875 as=2.71875 pd=19.04 ps=19.04

* folding sinks, half fixed and half under CMFB control
* The NMOS sinks and cascodes run near weak inversion, so that both stay saturated down to a
* 0.375 V output at 85 C with the fold nodes near 0.2 V.
XMSFP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.29 ps=20.29   $ 2 x 68 uA at the replica's 0.69 uA/um
XMSCP FOLDP CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMSFN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMSCN FOLDN CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.29 ps=20.29

* cascodes
XMCNP OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=20.8 l=1 m=4 mult=4 ad=3.016 as=3.016 pd=21.09 ps=21.09   $ 34 uA at 0.41 uA/um
XMCNN OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=20.8 l=1 m=4 mult=4 ad=3.016 as=3.016 pd=21.09 ps=21.09
XMCPP OUTP VBPC TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.29 ps=20.29   $ long for gain at the high output, lvt so that VBPC stays above ground at ss
XMCPN OUTN VBPC TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.29 ps=20.29

* top current sources
* The output branches carry a sixth of the tail, enough to recharge the adders' plates in p1, so
* the rest of the current goes to the pair. Half the tail plus a branch fills the two sinks.
XMPP TOPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=3 mult=3 ad=0.83375 as=0.83375 pd=6.04 ps=6.04   $ 34 uA
XMPN TOPN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=3 mult=3 ad=0.83375 as=0.83375 pd=6.04 ps=6.04

* switched-capacitor CMFB
XCCP OUTP CONTROL sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ sense caps, large against the sinks' gate capacitance so that the CM settles within a phase
XCCN OUTN CONTROL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP PLATEOUTP PLATECONTROLP sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ refresh caps, large against switch charge injection
XCSN PLATEOUTN PLATECONTROLN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB switches, nfet does the work at these levels
* Each is sized for a refresh time constant under a quarter phase at ss_cold, where the pfet is off.
XMS1N PLATEOUTP P1 VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1.2 kOhm at VCMO, ss_cold
XMS1P PLATEOUTP P1B VCMO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2N PLATECONTROLP P1 VBN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 2.9 kOhm at VBN, ss_cold
XMS2P PLATECONTROLP P1B VBN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3N PLATEOUTP P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 7.4 kOhm at a 0.825 V output, ss_cold
XMS3P PLATEOUTP P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4N PLATECONTROLP P2 CONTROL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 2.9 kOhm at the control node, ss_cold
XMS4P PLATECONTROLP P2B CONTROL VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS5N PLATEOUTN P1 VCMO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5P PLATEOUTN P1B VCMO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6N PLATECONTROLN P1 VBN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS6P PLATECONTROLN P1B VBN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS7N PLATEOUTN P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7P PLATEOUTN P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS8N PLATECONTROLN P2 CONTROL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS8P PLATECONTROLN P2B CONTROL VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads, estimates
Cw_OUTP OUTP VSS 5f
Cw_OUTN OUTN VSS 5f
Cw_FOLDP FOLDP VSS 3f
Cw_FOLDN FOLDN VSS 3f
Cw_TAIL TAIL VSS 3f
Cw_CONTROL CONTROL VSS 3f
.ends ota2
