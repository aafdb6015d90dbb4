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
XMS1N PLATEOUTP P1 VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small switch, little charge injection
XMS1P PLATEOUTP P1B VCMO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N PLATECONTROLP P1 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum width on the control side
XMS2P PLATECONTROLP P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3N PLATEOUTP P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3P PLATEOUTP P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4N PLATECONTROLP P2 CONTROL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4P PLATECONTROLP P2B CONTROL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5N PLATEOUTN P1 VCMO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5P PLATEOUTN P1B VCMO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6N PLATECONTROLN P1 VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6P PLATECONTROLN P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7N PLATEOUTN P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7P PLATEOUTN P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8N PLATECONTROLN P2 CONTROL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8P PLATECONTROLN P2B CONTROL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimates
Cw_OUTP OUTP VSS 5f
Cw_OUTN OUTN VSS 5f
Cw_FOLDP FOLDP VSS 3f
Cw_FOLDN FOLDN VSS 3f
Cw_TAIL TAIL VSS 3f
Cw_CONTROL CONTROL VSS 3f
.ends ota1
