* OTA1 in its first-integrator loop: the capacitors and next-stage loads around it, shared by the
* ota1 deck (both phases) and the ota1_drawn deck (integrating phase only).

* first integrator: Cs1 2 pF, Ci1 8 pF, DAC source at 0.4 V
* In p1 each output drives two adders' x1 inputs, 8 units of 200 fF each.
.param ci=8p cs=2p cm_load=3.2p vdac=0.4

Xota VDDOTA 0 GATEP GATEN OUTP OUTN VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN ota1

* next-stage sampling capacitor (Cs2 0.4 pF), on each output in p1 only
.subckt sample OUT VCM PARK S2 S2B S1 S1B VDD
XMsampleN OUT S1 SAMPLE 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMsampleP OUT S1B SAMPLE VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMparkN SAMPLE S2 PARK 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMparkP SAMPLE S2B PARK VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XCsample SAMPLE SAMPLETOP sky130_fd_pr__cap_mim_m3_1 w=14.142 l=14.142
XMsampletopN SAMPLETOP VDD VCM 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsampletopP SAMPLETOP 0 VCM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends sample
Xsamplea OUTP VCM PARK S2 S2B S1 S1B VDD sample
Xsampleb OUTN VCM PARK S2 S2B S1 S1B VDD sample
