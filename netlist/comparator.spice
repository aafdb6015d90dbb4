* Spradel comparator
.subckt comparator VDD VSS INP INN LATCH STORE OUT VBP

* first stage tail
XTAIL1 tail1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four reference units, 40 uA
XTAIL2 tail1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL3 tail1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL4 tail1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first stage input pair
* Both stages store their offsets, so the pair is sized for gm/I and output resistance, not for
* matching. The lvt device keeps the tail in saturation at ss_cold. At 0.35 um its own output
* resistance held the stage gain to 3.2, so the length is 1 um (gain 4.6).
* Bodies sit on the tail so the gate-to-well capacitance is not loaded onto the floating adder node.
XINP1 first_n INP tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XINP2 first_n INP tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XINN1 first_p INN tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XINN2 first_p INN tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* kick dilution
* Hold 200 fF on each input. When p1 falls the adder's bottom plates float, and the p1 switch charge
* moves both top plates by about 45 mV. The pair's on side then carries more capacitance than its
* off side, which turned that step into a 2.9 mV differential kick with 40 mV at the input (1.0 mV
* with these capacitors, for 6% more attenuation).
XCINP INP VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCINN INN VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* first stage loads
XLOAD1P first_p VSS VSS sky130_fd_pr__res_high_po w=1 l=53 $ 17.5 kOhm, output near 0.35 V
XLOAD1N first_n VSS VSS sky130_fd_pr__res_high_po w=1 l=53

* first stage offset storage
XC1P first_p second_gate_p sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ about 120 fF, three times the second pair
XC1N first_n second_gate_n sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XS1P second_gate_p STORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1N second_gate_n STORE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage tail
XTAIL5 tail2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four reference units, 40 uA
XTAIL6 tail2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL7 tail2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL8 tail2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage input pair, gates stored on ground
XSECP second_n second_gate_p tail2 tail2 sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSECN second_p second_gate_n tail2 tail2 sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage loads
XLOAD2P second_p VSS VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm, output near 0.40 V
XLOAD2N second_n VSS VSS sky130_fd_pr__res_high_po w=1 l=60

* second stage offset storage, latch inputs stored on VDD
XC2P second_p latch_p sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6 $ about 200 fF, three times the latch input
XC2N second_n latch_n sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XS2P latch_p store_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N latch_n store_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage equalizers
* Short both stage outputs from the decision until the latch resets as storage begins. A stage
* left saturated by a large input would otherwise still carry part of it when the storage ends.
XDECIDED decide_a decide_b VSS VSS VDD VDD decided sky130_fd_sc_hd__xor2_1
XEQUAL1 first_p decided first_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEQUAL2 second_p decided second_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch clock
* Evaluate from LATCH rising until storage begins, and hold the decision in the output latch until
* LATCH falls. The latch then resets while the storage switches hold its inputs for all of p2.
XSTOREINV STORE VSS VSS VDD VDD store_bar sky130_fd_sc_hd__inv_1
XLATCHINV LATCH VSS VSS VDD VDD latch_bar sky130_fd_sc_hd__inv_2
XLATCHCLK latch_bar STORE VSS VSS VDD VDD latch_clock sky130_fd_sc_hd__nor2_2

* latch input stage
XLTAIL latch_tail latch_clock VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLINA stage_a latch_p latch_tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1.85 mV sigma
XLINB stage_b latch_n latch_tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58

* regenerative pair
XLNA decide_a decide_b stage_a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/0.15 added to the latch offset
XLNB decide_b decide_a stage_b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPA decide_a decide_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPB decide_b decide_a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller neutralization
* Cross a capacitor of about the input device's gate-drain overlap from each latch input to the
* opposite drain. The inputs float on the coupling capacitors while the drains split, and the
* overlap alone fed the split back onto the inputs and shrank their difference from 19 to 5 mV
* just as regeneration began. The upper threshold's sigma fell from 5.2 mV (8 samples) to 2.9 mV.
XNEUTA latch_p stage_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XNEUTB latch_n stage_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reset switches
XRSA decide_a latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSB decide_b latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTA stage_a latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTB stage_b latch_clock VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREGENEQ decide_a latch_clock decide_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
* OUT is low while LATCH is low, as before, and holds the decision from the latch through p2. Both
* latch nodes drive one input of the same size, and OUT comes straight from the latch gate to save
* two stages on the decision path.
XHOLD decide_a hold_bar VSS VSS VDD VDD OUT sky130_fd_sc_hd__nand2_2
XHOLDBAR decide_b OUT LATCH VSS VSS VDD VDD hold_bar sky130_fd_sc_hd__nand3_2

* wire load estimates
Cw_tail1 tail1 VSS 10f
Cw_tail2 tail2 VSS 5f
Cw_first_p first_p VSS 5f
Cw_first_n first_n VSS 5f
Cw_second_gate_p second_gate_p VSS 2f
Cw_second_gate_n second_gate_n VSS 2f
Cw_second_p second_p VSS 3f
Cw_second_n second_n VSS 3f
Cw_latch_p latch_p VSS 2f
Cw_latch_n latch_n VSS 2f
Cw_store_bar store_bar VSS 2f
Cw_latch_bar latch_bar VSS 2f
Cw_latch_clock latch_clock VSS 3f
Cw_latch_tail latch_tail VSS 3f
Cw_stage_a stage_a VSS 3f
Cw_stage_b stage_b VSS 3f
Cw_decide_a decide_a VSS 2f
Cw_decide_b decide_b VSS 2f
Cw_decided decided VSS 3f
Cw_hold_bar hold_bar VSS 2f
Cw_OUT OUT VSS 4f
.ends comparator
