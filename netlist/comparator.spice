* Spradel comparator
.subckt comparator VDD VSS INP INN LATCH OUT VBP

* preamplifier tail
XTAIL1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ six reference units, 60 uA
XTAIL2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL4 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL5 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL6 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* preamplifier input pair
* Use the standard pfet, not the lvt one: it matches at 8.3 mV um against 15.4, which is 1.5 times
* less offset for the same gate capacitance on the adder node. 400 um2 a side gives 0.41 mV sigma
* and an adder attenuation of 23 at tt. The tail keeps 0.18 V at ss_cold, about its saturation
* voltage, and 89% of its current.
* Bodies sit on the tail so the gate-to-well capacitance is not loaded onto the floating adder node.
XINP1 preamp_n INP tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ short for gm/I, gain 6.8 at tt
XINP2 preamp_n INP tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XINP3 preamp_n INP tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XINP4 preamp_n INP tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XINN1 preamp_p INN tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XINN2 preamp_p INN tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XINN3 preamp_p INN tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XINN4 preamp_p INN tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* preamplifier loads
XLOADP preamp_p VSS VSS sky130_fd_pr__res_high_po w=1 l=39.3 $ 13 kOhm, 30 uA a side, output near 0.39 V
XLOADN preamp_n VSS VSS sky130_fd_pr__res_high_po w=1 l=39.3

* latch clock
XLATCHINV LATCH VSS VSS VDD VDD latch_bar sky130_fd_sc_hd__inv_4

* latch input stage
* Use a pfet latch: the preamplifier output sits near 0.4 V, too low for nfet inputs.
XLTAIL latch_tail latch_bar VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLINA stage_a preamp_p latch_tail VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 1.5 mV sigma, 0.86 ns for 1 mV at ss_cold
XLINB stage_b preamp_n latch_tail VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 ad=27.84 as=27.84 pd=192.58 ps=192.58

* regenerative pair
XLPA regen_a regen_b stage_a VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length for regeneration speed
XLPB regen_b regen_a stage_b VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLNA regen_a regen_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNB regen_b regen_a VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset switches
* Leave stage_a and stage_b without reset switches: in reset the regenerative pfets pull them down
* to one threshold above ground, which saves 0.2 ns at ss_cold. Short the latch nodes together as
* they reset, so that both sides fall alike. Otherwise the side that held VDD kicks the
* preamplifier through the input pair and the previous decision moves the threshold by 8 mV at
* the modulator input.
XREGENEQ regen_a latch_bar regen_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSA regen_a latch_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSB regen_b latch_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* Load regen_a with the same inverter as regen_b, so both latch sides see the same capacitance.
XDUMMY regen_a VSS VSS VDD VDD dummy_out sky130_fd_sc_hd__inv_1
XOUTINV regen_b VSS VSS VDD VDD out_bar sky130_fd_sc_hd__inv_1
XOUTBUF out_bar VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_4

* preamplifier equalizer
* Short the preamplifier outputs once the latch has resolved, until it resets. A saturated output
* otherwise recovers too slowly in p2 and couples the previous decision onto the floating adder node
* through the input pair's drain capacitance (0.9 mV after a large input). The XOR stays low in
* reset and while both latch nodes rise together before they split, and its inputs come from
* matched inverters so that it releases alike after either decision.
XDECIDED dummy_out out_bar VSS VSS VDD VDD decided sky130_fd_sc_hd__xor2_1
XEQUAL preamp_p decided preamp_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
Cw_tail tail VSS 15f
Cw_preamp_p preamp_p VSS 8f
Cw_preamp_n preamp_n VSS 8f
Cw_latch_bar latch_bar VSS 3f
Cw_latch_tail latch_tail VSS 5f
Cw_stage_a stage_a VSS 3f
Cw_stage_b stage_b VSS 3f
Cw_regen_a regen_a VSS 2f
Cw_regen_b regen_b VSS 2f
Cw_out_bar out_bar VSS 1f
Cw_OUT OUT VSS 4f
Cw_dummy_out dummy_out VSS 1f
Cw_decided decided VSS 2f
.ends comparator
