* Constant-gm bias
.subckt bias VDD VSS VBP VBPC VBNC VBN

* beta multiplier core
XMN1 CORE CORE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long, near weak inversion
XMN2 VBP CORE DEGEN VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four times XMN1
XR1 DEGEN VSS VSS sky130_fd_pr__res_high_po w=1 l=38.75   $ sets about 10 uA at tt, long enough for the 3.5 mW budget
XMP1 CORE VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ reference unit, 10 uA
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* KICK stays high until VBN carries more than about 1 uA, then XMS2 pulls it low and XMS1 turns off.
* XMS1 pulls VBP toward ground, not into CORE: at ss_cold a VBP clamped near CORE leaves the PMOS off.
XMS3 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak pull-up, under 1 uA
XMS2 KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA once running
XMS1 VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls VBP down while KICK is high

* sink reference, a replica of one finger of the OTA sources and its share of the output branch
* The cascodes hold each device near its drain voltage in the OTA, so the CMFB settles with its
* control node near VBN and the output common mode near VCMO. XMN3 is trimmed to leave the control
* node 1 to 3 mV below VBN, which centres the output common mode of both phases against the CMFB
* switch charge.
XMP3 REPLICATOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.75 l=1 ad=1.6675 as=1.6675 pd=12.08 ps=12.08   $ one finger of the OTA tail and top sources
XMP3C VBN VBPC REPLICATOP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ PMOS cascode density, OTA1 has 240 um for 12 fingers
XMN3C VBN VBNC REPLICAN VSS sky130_fd_pr__nfet_01v8 w=20.8 l=1 ad=6.032 as=6.032 pd=42.18 ps=42.18   $ NMOS cascode density, OTA1 has 249.6 um for 12 fingers
XMN3 REPLICAN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16.2 l=1 ad=4.698 as=4.698 pd=32.98 ps=32.98   $ sink density, OTA1 has 600 um for 36 fingers

* NMOS cascode gate, sink drain near 0.19 V at tt
XMP4 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4 VBNC VBNC LIFT VSS sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78   $ twice the cascode density
XR2 LIFT VSS VSS sky130_fd_pr__res_high_po w=1 l=45   $ 0.155 V at 10 uA

* PMOS cascode gate, top source drain near VDD-0.4 V
XR3 VDD DROP VSS sky130_fd_pr__res_high_po w=1 l=120   $ 0.4 V at 10 uA
XMP5 VBPC VBPC DROP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ cascode density
XMN5 VBPC CORE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ mirrors the core, as VBN needs VBPC to start

* decoupling
XC1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF against CMFB kickback
XC2 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC3 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads, estimates
Cw_VBP VBP VSS 10f
Cw_VBN VBN VSS 10f
Cw_VBNC VBNC VSS 10f
Cw_VBPC VBPC VSS 10f
Cw_CORE CORE VSS 2f
.ends bias
