* Folded-cascode OTA 1
.subckt ota1 VDD VSS INP INN OUTP OUTN VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN

* tail and input pair
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58   $ 500 uA, 60 reference units as it runs at low Vsd
XMIP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58   $ gm 2.5 mS for GBW into 2.2 pF, long for output resistance
XMIN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* folding sinks, half fixed and half under CMFB control
XMSFP FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 2 x 187 uA at 2.5 uA/um, low Vdsat for output swing
XMSCP FOLDP CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMSFN FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMSCN FOLDN CONTROL VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* cascodes
XMCNP OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.58 ps=250.58   $ 125 uA at 1 uA/um, low Vdsat for the output swing
XMCNN OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 w=125 l=1 ad=36.25 as=36.25 pd=250.58 ps=250.58
XMCPP OUTP VBPC TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ lvt so that VBPC stays above ground at ss
XMCPN OUTN VBPC TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* top current sources
XMPP TOPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ 125 uA, 15 reference units as it runs at low Vsd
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
