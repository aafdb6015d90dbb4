* Spradel modulator top level

* blocks of kit cells, not listed to signoff
.include clkgen.spice
.include quantizer.spice
.include dac.spice
.include ../build/netlist/spradel_ctrl.spice

.subckt spradel VDD VSS VINP VINN VREFP VREFN CLK RST_N DOUT1 DOUT0

* divider taps: VCMO at 5/6, VCM at 1/2 of the reference, 38 uA
* Keep the taps near 4 kOhm: every switched-capacitor node returns to its own common mode, so the
* switched load is a kick each phase and no net charge, and the tap recovers in a few cycles.
XRD1 VREFP VCMO VSS sky130_fd_pr__res_high_po w=2 l=15
XRD2 VCMO VD2 VSS sky130_fd_pr__res_high_po w=2 l=15
XRD3 VD2 VCM VSS sky130_fd_pr__res_high_po w=2 l=15
XRD4 VCM VD4 VSS sky130_fd_pr__res_high_po w=2 l=15
XRD5 VD4 VD5 VSS sky130_fd_pr__res_high_po w=2 l=15
XRD6 VD5 VREFN VSS sky130_fd_pr__res_high_po w=2 l=15

* tap decoupling, 4 pF each
XCCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCCO1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCCO2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* bias and clocks
XBIAS VDD VSS VBP VBPC VBNC VBN bias
XCLK VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB LATCH STORE REGCLK clkgen

* first integrator
XI1 VDD VSS VINP VINN VREFP VREFN VCM SUM1P SUM1N X1P X1N
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SELP SELPB SELN SELNB SELZ SELZB RST RSTB integ1
XOTA1 VDD VSS SUM1N SUM1P X1P X1N VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN ota1

* second integrator
XI2 VDD VSS X1P X1N VCM VCMO SUM2P SUM2N X2P X2N
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB integ2
XOTA2 VDD VSS SUM2N SUM2P X2P X2N VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN ota2

* adders, thresholds at +0.5 and -0.5 of the reference
XADDH VDD VSS VINP VINN X1P X1N X2P X2N VCM VCMO VREFN VREFP YHP YHN P1 P1B P2 P2B P2E P2EB adder
XADDL VDD VSS VINP VINN X1P X1N X2P X2N VCM VCMO VREFP VREFN YLP YLN P1 P1B P2 P2B P2E P2EB adder

* quantizer and DAC selects
XQ VDD VSS YHP YHN YLP YLN LATCH STORE HI LO POS ZERO VBP quantizer
XDAC VDD VSS HI LO P2 RST SELP SELPB SELN SELNB SELZ SELZB dac

* output register and reset sequencing
XCTRL VDD VSS REGCLK P1E RST_N POS ZERO DOUT1 DOUT0 INT_RST spradel_ctrl

* reset drivers for the integrators and the DAC
XRSTB INT_RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_2
XRST RSTB VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_4

* estimated wire loads
Cw_vcm VCM VSS 20f
Cw_vcmo VCMO VSS 20f
Cw_x1p X1P VSS 20f
Cw_x1n X1N VSS 20f
Cw_x2p X2P VSS 20f
Cw_x2n X2N VSS 20f
Cw_sum1p SUM1P VSS 5f
Cw_sum1n SUM1N VSS 5f
Cw_sum2p SUM2P VSS 5f
Cw_sum2n SUM2N VSS 5f
Cw_rst RST VSS 10f
Cw_rstb RSTB VSS 10f
Cw_hi HI VSS 5f
Cw_lo LO VSS 5f
Cw_pos POS VSS 3f
Cw_zero ZERO VSS 3f
Cw_regclk REGCLK VSS 5f
Cw_latch LATCH VSS 10f
Cw_store STORE VSS 10f
.ends spradel
