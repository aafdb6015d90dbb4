* Folded-cascode OTA 1
.subckt ota1 VDD VSS INP INN OUTP OUTN VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN

* tail and input pair
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58   $ 540 uA, 60 reference units
XMIP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=450 l=1 ad=130.5 as=130.5 pd=900.58 ps=900.58   $ gm 3 mS at 270 uA, long for output resistance
XMIN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=450 l=1 ad=130.5 as=130.5 pd=900.58 ps=900.58

* folding sinks, half fixed and half under CMFB control
* The NMOS sinks and cascodes run near weak inversion, so that both stay saturated down to a
* 0.375 V output at 85 C with the fold nodes near 0.2 V.
XMSFP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58   $ 2 x 200 uA at 0.67 uA/um
XMSCP FOLDP CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58
XMSFN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58
XMSCN FOLDN CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* cascodes
XMCNP OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58   $ 133 uA at 0.53 uA/um
XMCNN OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58
XMCPP OUTP VBPC TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58   $ long for gain at the high output, lvt so that VBPC stays above ground at ss
XMCPN OUTN VBPC TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58

* top current sources
XMPP TOPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 133 uA, 15 reference units
XMPN TOPN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* switched-capacitor CMFB
XCCP OUTP CONTROL sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ sense caps, a tenth of the load
XCCN OUTN CONTROL sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCSP PLATEOUTP PLATECONTROLP sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66   $ refresh caps
XCSN PLATEOUTN PLATECONTROLN sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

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
