* Spradel comparator
.subckt comparator VDD VSS INP INN LATCH OUT VBP

* preamplifier tail
XTAIL1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four reference units, 40 uA
XTAIL2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XTAIL4 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* preamplifier input pair
* Keep the pair at 480 um2 a side: the lvt pfet matches at 15.4 mV um, so this alone is 0.70 mV sigma.
* Bodies sit on the tail so the gate-to-well capacitance is not loaded onto the floating adder node.
XINP1 preamp_n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINP2 preamp_n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINP3 preamp_n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINP4 preamp_n INP tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINN1 preamp_p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINN2 preamp_p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINN3 preamp_p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XINN4 preamp_p INN tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* preamplifier loads
XLOADP preamp_p VSS VSS sky130_fd_pr__res_high_po w=1 l=59 $ 19.5 kOhm: gain 5.4 to 7.2, output common mode 0.32 to 0.45 V
XLOADN preamp_n VSS VSS sky130_fd_pr__res_high_po w=1 l=59

* latch clock
XLATCHINV LATCH VSS VSS VDD VDD latch_bar sky130_fd_sc_hd__inv_4

* latch input stage
* Use a pfet latch: the preamplifier output sits near 0.4 V, too low for nfet inputs.
XLTAIL latch_tail latch_bar VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1 mV resolved in 1 ns at ss_cold
XLINA stage_a preamp_p latch_tail VDD sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2.7 mV sigma, under 0.5 mV at the input
XLINB stage_b preamp_n latch_tail VDD sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58

* regenerative pair
XLPA regen_a regen_b stage_a VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ minimum length for regeneration speed
XLPB regen_b regen_a stage_b VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLNA regen_a regen_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLNB regen_b regen_a VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset switches
* Leave stage_a and stage_b without reset switches: in reset the regenerative pfets pull them down
* to one threshold above ground, which saves 0.2 ns at ss_cold.
XRSA regen_a latch_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSB regen_b latch_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* Load regen_a with an unused inverter so both latch sides see the same capacitance.
XDUMMY regen_a VSS VSS VDD VDD dummy_out sky130_fd_sc_hd__inv_1
XOUTINV regen_b VSS VSS VDD VDD out_bar sky130_fd_sc_hd__inv_1
XOUTBUF out_bar VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_4

* wire load estimates
Cw_tail tail VSS 5f
Cw_preamp_p preamp_p VSS 3f
Cw_preamp_n preamp_n VSS 3f
Cw_latch_bar latch_bar VSS 3f
Cw_latch_tail latch_tail VSS 2f
Cw_stage_a stage_a VSS 1f
Cw_stage_b stage_b VSS 1f
Cw_regen_a regen_a VSS 2f
Cw_regen_b regen_b VSS 2f
Cw_out_bar out_bar VSS 1f
Cw_OUT OUT VSS 4f
.ends comparator
