* Spradel clock generator
.subckt clkgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB LATCH STORE REGCLK

* clock input
XCLKINV CLK VSS VSS VDD VDD clock_bar sky130_fd_sc_hd__clkinv_2
XCLKTRUE clock_bar VSS VSS VDD VDD clock_true sky130_fd_sc_hd__clkinv_2

* non-overlap loop
* Feed each NOR from the other phase's late output itself: the gap then covers the driver edge into
* the full load, 0.47 ns at ff_cold. A delay cell here cost 0.4 ns of decision time at ss_cold.
XSTART1 clock_bar P2 VSS VSS VDD VDD start1 sky130_fd_sc_hd__nor2_2
XSTART2 clock_true P1 VSS VSS VDD VDD start2 sky130_fd_sc_hd__nor2_2

* phase 1 early drivers
XE1BUF start1 VSS VSS VDD VDD early1 sky130_fd_sc_hd__clkbuf_2
XE1INV early1 VSS VSS VDD VDD early1_bar sky130_fd_sc_hd__clkinv_2
XP1E early1_bar VSS VSS VDD VDD P1E sky130_fd_sc_hd__clkinv_4 $ top-plate gates, latch clock and reset chain, about 100 fF
XP1EB early1 VSS VSS VDD VDD P1EB sky130_fd_sc_hd__clkinv_4

* phase 1 late drivers
XL1DLY early1 VSS VSS VDD VDD late1_delay sky130_fd_sc_hd__clkbuf_1 $ early lead 0.25 ns at ff_cold
XL1BUF late1_delay VSS VSS VDD VDD late1 sky130_fd_sc_hd__clkbuf_4
XL1INV late1 VSS VSS VDD VDD late1_bar sky130_fd_sc_hd__clkinv_4
XP1 late1_bar VSS VSS VDD VDD P1 sky130_fd_sc_hd__clkinv_8 $ input, adder and CMFB gates, about 450 fF
XP1B late1 VSS VSS VDD VDD P1B sky130_fd_sc_hd__clkinv_8

* phase 2 early drivers
XE2BUF start2 VSS VSS VDD VDD early2 sky130_fd_sc_hd__clkbuf_2
XE2INV early2 VSS VSS VDD VDD early2_bar sky130_fd_sc_hd__clkinv_2
XP2E early2_bar VSS VSS VDD VDD P2E sky130_fd_sc_hd__clkinv_4 $ top-plate and adder reset gates, about 130 fF
XP2EB early2 VSS VSS VDD VDD P2EB sky130_fd_sc_hd__clkinv_4

* phase 2 late drivers
XL2DLY early2 VSS VSS VDD VDD late2_delay sky130_fd_sc_hd__clkbuf_1
XL2BUF late2_delay VSS VSS VDD VDD late2 sky130_fd_sc_hd__clkbuf_4
XL2INV late2 VSS VSS VDD VDD late2_bar sky130_fd_sc_hd__clkinv_4
XP2 late2_bar VSS VSS VDD VDD P2 sky130_fd_sc_hd__clkinv_8
XP2B late2 VSS VSS VDD VDD P2B sky130_fd_sc_hd__clkinv_8

* phase memory: high from p1 rising until p2 rises
XSET P2 phase2_seen VSS VSS VDD VDD phase1_seen sky130_fd_sc_hd__nor2_1
XRESET P1 phase1_seen VSS VSS VDD VDD phase2_seen sky130_fd_sc_hd__nor2_1

* comparator latch and offset storage clocks
* The latch evaluates from p1e falling until p2e falls, so that it holds the decision for the DAC
* through p2 and is reset while the storage switches still hold its inputs. Storage runs from p2
* rising until p1e rises. Its falling edge is taken from early1, two stages ahead of P1E, so that
* the switches open before p1 moves the adder's bottom plates at every corner.
XLATCH phase2_seen P2EB P1E VSS VSS VDD VDD LATCH sky130_fd_sc_hd__a21oi_2
XSTORE early1 phase1_seen VSS VSS VDD VDD STORE sky130_fd_sc_hd__nor2_2

* register clock delay line
* Delay P2 by an RC of about 8 ns into a buffer, so that REGCLK rises near the middle of p2, where
* a chain of the kit's delay cells would be long. P2 charges the capacitor every cycle, so it is
* small and the resistor long: 216 fF cost 28 uW.
XRREG P2 register_delay VSS sky130_fd_pr__res_high_po w=0.35 l=160   $ about 148 kOhm
XCREG register_delay VSS sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2   $ 54 fF, 0.69 RC about 5.5 ns
XREGBUF register_delay VSS VSS VDD VDD REGCLK sky130_fd_sc_hd__buf_2   $ register clock pins and wire

* wire load estimates
Cw_clock_bar clock_bar VSS 2f
Cw_clock_true clock_true VSS 2f
Cw_start1 start1 VSS 2f
Cw_start2 start2 VSS 2f
Cw_early1 early1 VSS 4f
Cw_early2 early2 VSS 4f
Cw_early1_bar early1_bar VSS 2f
Cw_early2_bar early2_bar VSS 2f
Cw_late1 late1 VSS 4f
Cw_late2 late2 VSS 4f
Cw_late1_bar late1_bar VSS 2f
Cw_late2_bar late2_bar VSS 2f
Cw_LATCH LATCH VSS 10f
Cw_STORE STORE VSS 10f
Cw_phase1_seen phase1_seen VSS 2f
Cw_phase2_seen phase2_seen VSS 2f
Cw_REGCLK REGCLK VSS 10f
Cw_register_delay register_delay VSS 3f
.ends clkgen
