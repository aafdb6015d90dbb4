* Folded-cascode OTA 1
.subckt ota1 VDD VSS INP INN OUTP OUTN VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN

* tail and input pair
* The large devices are stated as the fingers that the layout draws (w per finger, m fingers),
* so that the schematic falls in the same model bins as the layout and the bias replica.
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=52 mult=52 ad=0.83375 as=0.83375 pd=6.04 ps=6.04   $ 596 uA, 52 fingers of the replica's top source
XMIP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 m=48 mult=48 ad=2.71875 as=2.71875 pd=19.04 ps=19.04   $ 48 fingers at half length: same gate area for flicker, twice the W/L for gm
XMIN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 m=48 mult=48 ad=2.71875 as=2.71875 pd=19.04 ps=19.04

* folding sinks, half fixed and half under CMFB control
* The NMOS sinks and cascodes run near weak inversion, so that both stay saturated down to a
* 0.375 V output at 85 C with the fold nodes near 0.22 V.
* Each output branch carries more than half the tail, so each sink carries more than the whole tail
* at rest. A full-scale DAC step (u - v up to 1.5 of the reference) steers the whole tail into one
* fold node; with less sink current there that cascode cuts off, the fold node runs up to 0.68 V
* and x1 is still 10 mV off at the end of p2, an error cubic in the step that lifts the in-band floor.
* Half the tail (298 uA) and the top source (321 uA) fill the 2 x 24 sink fingers (620 uA), so the
* control half carries what the fixed half does and the SC CMFB sets the output CM on VCMO; a full
* steer leaves the cascode 24 uA. Unequal halves put the CM 20 mV off VCMO at ss_hot and ff_cold.
XMSFP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1 m=24 mult=24 ad=2.71875 as=2.71875 pd=19.04 ps=19.04   $ 2 x 310 uA at the replica's 0.69 uA/um
XMSCP FOLDP CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1 m=24 mult=24 ad=2.71875 as=2.71875 pd=19.04 ps=19.04
XMSFN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1 m=24 mult=24 ad=2.71875 as=2.71875 pd=19.04 ps=19.04
XMSCN FOLDN CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1 m=24 mult=24 ad=2.71875 as=2.71875 pd=19.04 ps=19.04

* cascodes
XMCNP OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1 m=40 mult=40 ad=2.71875 as=2.71875 pd=19.04 ps=19.04   $ 321 uA at 0.43 uA/um, wide so the fold nodes sit higher and the low output keeps its gain at ff 85 C
XMCNN OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=18.75 l=1 m=40 mult=40 ad=2.71875 as=2.71875 pd=19.04 ps=19.04
XMCPP OUTP VBPC TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=2 m=24 mult=24 ad=2.175 as=2.175 pd=15.29 ps=15.29   $ long for gain at the high output, 24 fingers for top source headroom, lvt so that VBPC stays above ground at ss
XMCPN OUTN VBPC TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=2 m=24 mult=24 ad=2.175 as=2.175 pd=15.29 ps=15.29

* top current sources
XMPP TOPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=28 mult=28 ad=0.83375 as=0.83375 pd=6.04 ps=6.04   $ 321 uA, 28 fingers of the replica's top source, above half the tail
XMPN TOPN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=28 mult=28 ad=0.83375 as=0.83375 pd=6.04 ps=6.04

* switched-capacitor CMFB
XCCP OUTP CONTROL sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ sense caps, large against the switch charge
XCCN OUTN CONTROL sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSP PLATEOUTP PLATECONTROLP sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ refresh caps
XCSN PLATEOUTN PLATECONTROLN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB switches, nfet does the work at these levels
* Each is sized for a refresh time constant under a quarter phase at ss_cold, where the pfet is off.
XMS1N PLATEOUTP P1 VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2.9 kOhm at VCMO, ss_cold
XMS1P PLATEOUTP P1B VCMO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N PLATECONTROLP P1 VBN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 2.9 kOhm at VBN, ss_cold, where 0.42 um measures 27 kOhm
XMS2P PLATECONTROLP P1B VBN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS3N PLATEOUTP P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4.8 kOhm at a 0.75 V output, ss_cold
XMS3P PLATEOUTP P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4N PLATECONTROLP P2 CONTROL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 2.9 kOhm at the control node, ss_cold
XMS4P PLATECONTROLP P2B CONTROL VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS5N PLATEOUTN P1 VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5P PLATEOUTN P1B VCMO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6N PLATECONTROLN P1 VBN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS6P PLATECONTROLN P1B VBN VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS7N PLATEOUTN P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7P PLATEOUTN P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8N PLATECONTROLN P2 CONTROL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS8P PLATECONTROLN P2B CONTROL VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ota1
