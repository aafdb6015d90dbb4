Spradel decision path bench
.csparam supply={vdd}
.param scale=1

* supplies: the quantizer on its own pin for its current
VSUP vdd_source 0 {vdd}
RSUP vdd_source vdd 1
VQUANT quantizer_source 0 {vdd}
RQUANT quantizer_source vdd_quantizer 1

* clock and bias
VCLK clock_source 0 pulse(0 {vdd} 5n 150p 150p 12.35n 25n)
RCLK clock_source clock 50
IREF vbp 0 10u
XREF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VRST rst 0 0
VCM cm 0 0.4

* adder model: sources step in p1 through 100 Ohm into 1.3 pF to the floating comparator inputs,
* which an ideal switch resets to VCM in p2; scale undoes the division by the comparator's input
* capacitance so that the comparator sees the stated differential
VHIGH high_pattern 0 pwl(0.0000n 0 8.0000n 0 8.1500n 0.001 20.0000n 0.001 20.1500n 0 33.0000n 0 33.1500n 0.001 45.0000n 0.001 45.1500n 0 58.0000n 0 58.1500n -0.001 70.0000n -0.001 70.1500n 0 83.0000n 0 83.1500n 0.1 95.0000n 0.1 95.1500n 0 108.0000n 0 108.1500n -0.1 120.0000n -0.1 120.1500n 0 133.0000n 0 133.1500n 0.001 145.0000n 0.001 145.1500n 0 158.0000n 0 158.1500n -0.001 170.0000n -0.001 170.1500n 0 183.0000n 0 183.1500n -0.1 195.0000n -0.1 195.1500n 0 208.0000n 0 208.1500n -0.001 220.0000n -0.001 220.1500n 0 233.0000n 0 233.1500n 0.1 245.0000n 0.1 245.1500n 0 258.0000n 0 258.1500n 0.001 270.0000n 0.001 270.1500n 0 283.0000n 0 283.1500n -0.1 295.0000n -0.1 295.1500n 0)
VLOW low_pattern 0 pwl(0.0000n 0 8.0000n 0 8.1500n 0.001 20.0000n 0.001 20.1500n 0 33.0000n 0 33.1500n 0.001 45.0000n 0.001 45.1500n 0 58.0000n 0 58.1500n -0.001 70.0000n -0.001 70.1500n 0 83.0000n 0 83.1500n 0.1 95.0000n 0.1 95.1500n 0 108.0000n 0 108.1500n -0.1 120.0000n -0.1 120.1500n 0 133.0000n 0 133.1500n 0.001 145.0000n 0.001 145.1500n 0 158.0000n 0 158.1500n -0.001 170.0000n -0.001 170.1500n 0 183.0000n 0 183.1500n 0.1 195.0000n 0.1 195.1500n 0 208.0000n 0 208.1500n -0.001 220.0000n -0.001 220.1500n 0 233.0000n 0 233.1500n 0.1 245.0000n 0.1 245.1500n 0 258.0000n 0 258.1500n 0.001 270.0000n 0.001 270.1500n 0 283.0000n 0 283.1500n -0.1 295.0000n -0.1 295.1500n 0)
Byhp yhp_source 0 v=0.4 + scale*v(high_pattern)/2
Ryhp yhp_source yhp_bottom 100
Cyhp yhp_bottom yhp 1.3p
Syhp yhp cm p2 0 reset_switch
Bylp ylp_source 0 v=0.4 + scale*v(low_pattern)/2
Rylp ylp_source ylp_bottom 100
Cylp ylp_bottom ylp 1.3p
Sylp ylp cm p2 0 reset_switch
Byhn yhn_source 0 v=0.4 - scale*v(high_pattern)/2
Ryhn yhn_source yhn_bottom 100
Cyhn yhn_bottom yhn 1.3p
Syhn yhn cm p2 0 reset_switch
Byln yln_source 0 v=0.4 - scale*v(low_pattern)/2
Ryln yln_source yln_bottom 100
Cyln yln_bottom yln 1.3p
Syln yln cm p2 0 reset_switch
.model reset_switch sw vt={vdd/2} vh=0.05 ron=200 roff=1e12

XCLOCK vdd 0 clock p1 p1b p1e p1eb p2 p2b p2e p2eb latch regclk clkgen
XQUANT vdd_quantizer 0 yhp yhn ylp yln latch hi lo pos zero vbp quantizer
XDAC vdd 0 hi lo p2 rst selp selpb seln selnb selz selzb dac

* phase loads other than the DAC
CP1 p1 0 150f
CP1B p1b 0 150f
CP1E p1e 0 150f
CP1EB p1eb 0 150f
CP2 p2 0 140f
CP2B p2b 0 150f
CP2E p2e 0 150f
CP2EB p2eb 0 150f
CREG regclk 0 20f
CPOS pos 0 10f
CZERO zero 0 10f

* switch gates: two NMOS 22/0.15 a select, two PMOS 44/0.15 a complement, 30 fF of wire each
XNselp1 cm selp cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselpb1 cm selpb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XNselp2 cm selp cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselpb2 cm selpb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
CWselp selp 0 30f
CWselpb selpb 0 30f
XNseln1 cm seln cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselnb1 cm selnb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XNseln2 cm seln cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselnb2 cm selnb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
CWseln seln 0 30f
CWselnb selnb 0 30f
XNselz1 cm selz cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselzb1 cm selzb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XNselz2 cm selz cm 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XPselzb2 cm selzb cm vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
CWselz selz 0 30f
CWselzb selzb 0 30f

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(p1e) v(p2) v(latch) v(hi) v(lo) v(pos) v(zero) v(yhp) v(yhn) v(ylp) v(yln)
+ v(selp) v(selpb) v(seln) v(selnb) v(selz) v(selzb) i(vquant)

* measure the input division in the first cycle
echo "progress: decision path, input division"
tran 50p 19n
let half = supply/2
meas tran calibration_latch when v(latch)=$&half rise=1
meas tran calibration_input find v(yhp) at=$&calibration_latch
meas tran calibration_reference find v(yhn) at=$&calibration_latch
let division = (calibration_input - calibration_reference)/1m
let correction = 1/division
echo "input_division = $&division"
alterparam scale = $&correction
reset

echo "progress: decision path, 12 cycles"
tran 50p 305.0000n
let half = supply/2
let ydiff = v(yhp) - v(yhn)
let wrong = 0
let delay_small = 0
let delay_large = 0
let comparator_small = 0
let kick = 0
let reset_kick = 0
let input_small = 1000

* cycle 0: 1 mV and 1 mV
meas tran p1e_fall_0 when v(p1e)=$&half fall=1 td=15.0000n
meas tran latch_rise_0 when v(latch)=$&half rise=1 td=15.0000n
meas tran p2_rise_0 when v(p2)=$&half rise=1 td=15.0000n
let check_time_0 = p2_rise_0 + 5e-9
meas tran hi_0 find v(hi) at=$&check_time_0
meas tran lo_0 find v(lo) at=$&check_time_0
meas tran pos_0 find v(pos) at=$&check_time_0
meas tran zero_0 find v(zero) at=$&check_time_0
meas tran selp_0 find v(selp) at=$&check_time_0
meas tran selpb_0 find v(selpb) at=$&check_time_0
meas tran seln_0 find v(seln) at=$&check_time_0
meas tran selnb_0 find v(selnb) at=$&check_time_0
meas tran selz_0 find v(selz) at=$&check_time_0
meas tran selzb_0 find v(selzb) at=$&check_time_0
let wrong = wrong + ((((hi_0 gt half) ne 1) + ((lo_0 gt half) ne 1) + ((pos_0 gt half) ne 1) + ((zero_0 gt half) ne 0) + ((selp_0 gt half) ne 1) + ((selpb_0 gt half) ne 0) + ((seln_0 gt half) ne 0) + ((selnb_0 gt half) ne 1) + ((selz_0 gt half) ne 0) + ((selzb_0 gt half) ne 1)) gt 0)
meas tran ydiff_latch_0 find ydiff at=$&p1e_fall_0
meas tran ydiff_reset_0 find ydiff at=$&p2_rise_0
let kick = larger(kick, abs(ydiff_reset_0 - ydiff_latch_0))

* cycle 1: 1 mV and 1 mV
meas tran p1e_fall_1 when v(p1e)=$&half fall=1 td=40.0000n
meas tran latch_rise_1 when v(latch)=$&half rise=1 td=40.0000n
meas tran p2_rise_1 when v(p2)=$&half rise=1 td=40.0000n
let check_time_1 = p2_rise_1 + 5e-9
meas tran hi_1 find v(hi) at=$&check_time_1
meas tran lo_1 find v(lo) at=$&check_time_1
meas tran pos_1 find v(pos) at=$&check_time_1
meas tran zero_1 find v(zero) at=$&check_time_1
meas tran selp_1 find v(selp) at=$&check_time_1
meas tran selpb_1 find v(selpb) at=$&check_time_1
meas tran seln_1 find v(seln) at=$&check_time_1
meas tran selnb_1 find v(selnb) at=$&check_time_1
meas tran selz_1 find v(selz) at=$&check_time_1
meas tran selzb_1 find v(selzb) at=$&check_time_1
let wrong = wrong + ((((hi_1 gt half) ne 1) + ((lo_1 gt half) ne 1) + ((pos_1 gt half) ne 1) + ((zero_1 gt half) ne 0) + ((selp_1 gt half) ne 1) + ((selpb_1 gt half) ne 0) + ((seln_1 gt half) ne 0) + ((selnb_1 gt half) ne 1) + ((selz_1 gt half) ne 0) + ((selzb_1 gt half) ne 1)) gt 0)
meas tran ydiff_latch_1 find ydiff at=$&p1e_fall_1
meas tran ydiff_reset_1 find ydiff at=$&p2_rise_1
let kick = larger(kick, abs(ydiff_reset_1 - ydiff_latch_1))
meas tran p2_fall_1 when v(p2)=$&half fall=1 td=25.0000n
let opened_1 = p2_fall_1 + 0.1e-9
meas tran ydiff_open_1 find ydiff at=$&opened_1
meas tran ydiff_settled_1 find ydiff at=32.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_1 - ydiff_open_1))
meas tran select_on_1 when v(selp)=$&half rise=1 td=$&p1e_fall_1
meas tran selectb_on_1 when v(selpb)=$&half fall=1 td=$&p1e_fall_1
meas tran output_1 when v(hi)=$&half rise=1 td=$&latch_rise_1
let delay_1 = (larger(select_on_1, selectb_on_1) - p1e_fall_1)*1e9
let delay_small = larger(delay_small, delay_1)
let comparator_small = larger(comparator_small, (output_1 - latch_rise_1)*1e9)
let input_small = smaller(input_small, abs(ydiff_latch_1)*1e3)

* cycle 2: -1 mV and -1 mV
meas tran p1e_fall_2 when v(p1e)=$&half fall=1 td=65.0000n
meas tran latch_rise_2 when v(latch)=$&half rise=1 td=65.0000n
meas tran p2_rise_2 when v(p2)=$&half rise=1 td=65.0000n
let check_time_2 = p2_rise_2 + 5e-9
meas tran hi_2 find v(hi) at=$&check_time_2
meas tran lo_2 find v(lo) at=$&check_time_2
meas tran pos_2 find v(pos) at=$&check_time_2
meas tran zero_2 find v(zero) at=$&check_time_2
meas tran selp_2 find v(selp) at=$&check_time_2
meas tran selpb_2 find v(selpb) at=$&check_time_2
meas tran seln_2 find v(seln) at=$&check_time_2
meas tran selnb_2 find v(selnb) at=$&check_time_2
meas tran selz_2 find v(selz) at=$&check_time_2
meas tran selzb_2 find v(selzb) at=$&check_time_2
let wrong = wrong + ((((hi_2 gt half) ne 0) + ((lo_2 gt half) ne 0) + ((pos_2 gt half) ne 0) + ((zero_2 gt half) ne 0) + ((selp_2 gt half) ne 0) + ((selpb_2 gt half) ne 1) + ((seln_2 gt half) ne 1) + ((selnb_2 gt half) ne 0) + ((selz_2 gt half) ne 0) + ((selzb_2 gt half) ne 1)) gt 0)
meas tran ydiff_latch_2 find ydiff at=$&p1e_fall_2
meas tran ydiff_reset_2 find ydiff at=$&p2_rise_2
let kick = larger(kick, abs(ydiff_reset_2 - ydiff_latch_2))
meas tran p2_fall_2 when v(p2)=$&half fall=1 td=50.0000n
let opened_2 = p2_fall_2 + 0.1e-9
meas tran ydiff_open_2 find ydiff at=$&opened_2
meas tran ydiff_settled_2 find ydiff at=57.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_2 - ydiff_open_2))
meas tran select_on_2 when v(seln)=$&half rise=1 td=$&p1e_fall_2
meas tran selectb_on_2 when v(selnb)=$&half fall=1 td=$&p1e_fall_2
meas tran output_2 when v(lo)=$&half fall=1 td=$&latch_rise_2
let delay_2 = (larger(select_on_2, selectb_on_2) - p1e_fall_2)*1e9
let delay_small = larger(delay_small, delay_2)
let comparator_small = larger(comparator_small, (output_2 - latch_rise_2)*1e9)
let input_small = smaller(input_small, abs(ydiff_latch_2)*1e3)

* cycle 3: 100 mV and 100 mV
meas tran p1e_fall_3 when v(p1e)=$&half fall=1 td=90.0000n
meas tran latch_rise_3 when v(latch)=$&half rise=1 td=90.0000n
meas tran p2_rise_3 when v(p2)=$&half rise=1 td=90.0000n
let check_time_3 = p2_rise_3 + 5e-9
meas tran hi_3 find v(hi) at=$&check_time_3
meas tran lo_3 find v(lo) at=$&check_time_3
meas tran pos_3 find v(pos) at=$&check_time_3
meas tran zero_3 find v(zero) at=$&check_time_3
meas tran selp_3 find v(selp) at=$&check_time_3
meas tran selpb_3 find v(selpb) at=$&check_time_3
meas tran seln_3 find v(seln) at=$&check_time_3
meas tran selnb_3 find v(selnb) at=$&check_time_3
meas tran selz_3 find v(selz) at=$&check_time_3
meas tran selzb_3 find v(selzb) at=$&check_time_3
let wrong = wrong + ((((hi_3 gt half) ne 1) + ((lo_3 gt half) ne 1) + ((pos_3 gt half) ne 1) + ((zero_3 gt half) ne 0) + ((selp_3 gt half) ne 1) + ((selpb_3 gt half) ne 0) + ((seln_3 gt half) ne 0) + ((selnb_3 gt half) ne 1) + ((selz_3 gt half) ne 0) + ((selzb_3 gt half) ne 1)) gt 0)
meas tran ydiff_latch_3 find ydiff at=$&p1e_fall_3
meas tran ydiff_reset_3 find ydiff at=$&p2_rise_3
let kick = larger(kick, abs(ydiff_reset_3 - ydiff_latch_3))
meas tran p2_fall_3 when v(p2)=$&half fall=1 td=75.0000n
let opened_3 = p2_fall_3 + 0.1e-9
meas tran ydiff_open_3 find ydiff at=$&opened_3
meas tran ydiff_settled_3 find ydiff at=82.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_3 - ydiff_open_3))
meas tran select_on_3 when v(selp)=$&half rise=1 td=$&p1e_fall_3
meas tran selectb_on_3 when v(selpb)=$&half fall=1 td=$&p1e_fall_3
meas tran output_3 when v(hi)=$&half rise=1 td=$&latch_rise_3
let delay_3 = (larger(select_on_3, selectb_on_3) - p1e_fall_3)*1e9
let delay_large = larger(delay_large, delay_3)

* cycle 4: -100 mV and -100 mV
meas tran p1e_fall_4 when v(p1e)=$&half fall=1 td=115.0000n
meas tran latch_rise_4 when v(latch)=$&half rise=1 td=115.0000n
meas tran p2_rise_4 when v(p2)=$&half rise=1 td=115.0000n
let check_time_4 = p2_rise_4 + 5e-9
meas tran hi_4 find v(hi) at=$&check_time_4
meas tran lo_4 find v(lo) at=$&check_time_4
meas tran pos_4 find v(pos) at=$&check_time_4
meas tran zero_4 find v(zero) at=$&check_time_4
meas tran selp_4 find v(selp) at=$&check_time_4
meas tran selpb_4 find v(selpb) at=$&check_time_4
meas tran seln_4 find v(seln) at=$&check_time_4
meas tran selnb_4 find v(selnb) at=$&check_time_4
meas tran selz_4 find v(selz) at=$&check_time_4
meas tran selzb_4 find v(selzb) at=$&check_time_4
let wrong = wrong + ((((hi_4 gt half) ne 0) + ((lo_4 gt half) ne 0) + ((pos_4 gt half) ne 0) + ((zero_4 gt half) ne 0) + ((selp_4 gt half) ne 0) + ((selpb_4 gt half) ne 1) + ((seln_4 gt half) ne 1) + ((selnb_4 gt half) ne 0) + ((selz_4 gt half) ne 0) + ((selzb_4 gt half) ne 1)) gt 0)
meas tran ydiff_latch_4 find ydiff at=$&p1e_fall_4
meas tran ydiff_reset_4 find ydiff at=$&p2_rise_4
let kick = larger(kick, abs(ydiff_reset_4 - ydiff_latch_4))
meas tran p2_fall_4 when v(p2)=$&half fall=1 td=100.0000n
let opened_4 = p2_fall_4 + 0.1e-9
meas tran ydiff_open_4 find ydiff at=$&opened_4
meas tran ydiff_settled_4 find ydiff at=107.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_4 - ydiff_open_4))
meas tran select_on_4 when v(seln)=$&half rise=1 td=$&p1e_fall_4
meas tran selectb_on_4 when v(selnb)=$&half fall=1 td=$&p1e_fall_4
meas tran output_4 when v(lo)=$&half fall=1 td=$&latch_rise_4
let delay_4 = (larger(select_on_4, selectb_on_4) - p1e_fall_4)*1e9
let delay_large = larger(delay_large, delay_4)

* cycle 5: 1 mV and 1 mV
meas tran p1e_fall_5 when v(p1e)=$&half fall=1 td=140.0000n
meas tran latch_rise_5 when v(latch)=$&half rise=1 td=140.0000n
meas tran p2_rise_5 when v(p2)=$&half rise=1 td=140.0000n
let check_time_5 = p2_rise_5 + 5e-9
meas tran hi_5 find v(hi) at=$&check_time_5
meas tran lo_5 find v(lo) at=$&check_time_5
meas tran pos_5 find v(pos) at=$&check_time_5
meas tran zero_5 find v(zero) at=$&check_time_5
meas tran selp_5 find v(selp) at=$&check_time_5
meas tran selpb_5 find v(selpb) at=$&check_time_5
meas tran seln_5 find v(seln) at=$&check_time_5
meas tran selnb_5 find v(selnb) at=$&check_time_5
meas tran selz_5 find v(selz) at=$&check_time_5
meas tran selzb_5 find v(selzb) at=$&check_time_5
let wrong = wrong + ((((hi_5 gt half) ne 1) + ((lo_5 gt half) ne 1) + ((pos_5 gt half) ne 1) + ((zero_5 gt half) ne 0) + ((selp_5 gt half) ne 1) + ((selpb_5 gt half) ne 0) + ((seln_5 gt half) ne 0) + ((selnb_5 gt half) ne 1) + ((selz_5 gt half) ne 0) + ((selzb_5 gt half) ne 1)) gt 0)
meas tran ydiff_latch_5 find ydiff at=$&p1e_fall_5
meas tran ydiff_reset_5 find ydiff at=$&p2_rise_5
let kick = larger(kick, abs(ydiff_reset_5 - ydiff_latch_5))
meas tran p2_fall_5 when v(p2)=$&half fall=1 td=125.0000n
let opened_5 = p2_fall_5 + 0.1e-9
meas tran ydiff_open_5 find ydiff at=$&opened_5
meas tran ydiff_settled_5 find ydiff at=132.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_5 - ydiff_open_5))
meas tran select_on_5 when v(selp)=$&half rise=1 td=$&p1e_fall_5
meas tran selectb_on_5 when v(selpb)=$&half fall=1 td=$&p1e_fall_5
meas tran output_5 when v(hi)=$&half rise=1 td=$&latch_rise_5
let delay_5 = (larger(select_on_5, selectb_on_5) - p1e_fall_5)*1e9
let delay_small = larger(delay_small, delay_5)
let comparator_small = larger(comparator_small, (output_5 - latch_rise_5)*1e9)
let input_small = smaller(input_small, abs(ydiff_latch_5)*1e3)

* cycle 6: -1 mV and -1 mV
meas tran p1e_fall_6 when v(p1e)=$&half fall=1 td=165.0000n
meas tran latch_rise_6 when v(latch)=$&half rise=1 td=165.0000n
meas tran p2_rise_6 when v(p2)=$&half rise=1 td=165.0000n
let check_time_6 = p2_rise_6 + 5e-9
meas tran hi_6 find v(hi) at=$&check_time_6
meas tran lo_6 find v(lo) at=$&check_time_6
meas tran pos_6 find v(pos) at=$&check_time_6
meas tran zero_6 find v(zero) at=$&check_time_6
meas tran selp_6 find v(selp) at=$&check_time_6
meas tran selpb_6 find v(selpb) at=$&check_time_6
meas tran seln_6 find v(seln) at=$&check_time_6
meas tran selnb_6 find v(selnb) at=$&check_time_6
meas tran selz_6 find v(selz) at=$&check_time_6
meas tran selzb_6 find v(selzb) at=$&check_time_6
let wrong = wrong + ((((hi_6 gt half) ne 0) + ((lo_6 gt half) ne 0) + ((pos_6 gt half) ne 0) + ((zero_6 gt half) ne 0) + ((selp_6 gt half) ne 0) + ((selpb_6 gt half) ne 1) + ((seln_6 gt half) ne 1) + ((selnb_6 gt half) ne 0) + ((selz_6 gt half) ne 0) + ((selzb_6 gt half) ne 1)) gt 0)
meas tran ydiff_latch_6 find ydiff at=$&p1e_fall_6
meas tran ydiff_reset_6 find ydiff at=$&p2_rise_6
let kick = larger(kick, abs(ydiff_reset_6 - ydiff_latch_6))
meas tran p2_fall_6 when v(p2)=$&half fall=1 td=150.0000n
let opened_6 = p2_fall_6 + 0.1e-9
meas tran ydiff_open_6 find ydiff at=$&opened_6
meas tran ydiff_settled_6 find ydiff at=157.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_6 - ydiff_open_6))
meas tran select_on_6 when v(seln)=$&half rise=1 td=$&p1e_fall_6
meas tran selectb_on_6 when v(selnb)=$&half fall=1 td=$&p1e_fall_6
meas tran output_6 when v(lo)=$&half fall=1 td=$&latch_rise_6
let delay_6 = (larger(select_on_6, selectb_on_6) - p1e_fall_6)*1e9
let delay_small = larger(delay_small, delay_6)
let comparator_small = larger(comparator_small, (output_6 - latch_rise_6)*1e9)
let input_small = smaller(input_small, abs(ydiff_latch_6)*1e3)

* cycle 7: -100 mV and 100 mV
meas tran p1e_fall_7 when v(p1e)=$&half fall=1 td=190.0000n
meas tran latch_rise_7 when v(latch)=$&half rise=1 td=190.0000n
meas tran p2_rise_7 when v(p2)=$&half rise=1 td=190.0000n
let check_time_7 = p2_rise_7 + 5e-9
meas tran hi_7 find v(hi) at=$&check_time_7
meas tran lo_7 find v(lo) at=$&check_time_7
meas tran pos_7 find v(pos) at=$&check_time_7
meas tran zero_7 find v(zero) at=$&check_time_7
meas tran selp_7 find v(selp) at=$&check_time_7
meas tran selpb_7 find v(selpb) at=$&check_time_7
meas tran seln_7 find v(seln) at=$&check_time_7
meas tran selnb_7 find v(selnb) at=$&check_time_7
meas tran selz_7 find v(selz) at=$&check_time_7
meas tran selzb_7 find v(selzb) at=$&check_time_7
let wrong = wrong + ((((hi_7 gt half) ne 0) + ((lo_7 gt half) ne 1) + ((pos_7 gt half) ne 0) + ((zero_7 gt half) ne 1) + ((selp_7 gt half) ne 0) + ((selpb_7 gt half) ne 1) + ((seln_7 gt half) ne 0) + ((selnb_7 gt half) ne 1) + ((selz_7 gt half) ne 1) + ((selzb_7 gt half) ne 0)) gt 0)
meas tran ydiff_latch_7 find ydiff at=$&p1e_fall_7
meas tran ydiff_reset_7 find ydiff at=$&p2_rise_7
let kick = larger(kick, abs(ydiff_reset_7 - ydiff_latch_7))
meas tran p2_fall_7 when v(p2)=$&half fall=1 td=175.0000n
let opened_7 = p2_fall_7 + 0.1e-9
meas tran ydiff_open_7 find ydiff at=$&opened_7
meas tran ydiff_settled_7 find ydiff at=182.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_7 - ydiff_open_7))

* cycle 8: -1 mV and -1 mV
meas tran p1e_fall_8 when v(p1e)=$&half fall=1 td=215.0000n
meas tran latch_rise_8 when v(latch)=$&half rise=1 td=215.0000n
meas tran p2_rise_8 when v(p2)=$&half rise=1 td=215.0000n
let check_time_8 = p2_rise_8 + 5e-9
meas tran hi_8 find v(hi) at=$&check_time_8
meas tran lo_8 find v(lo) at=$&check_time_8
meas tran pos_8 find v(pos) at=$&check_time_8
meas tran zero_8 find v(zero) at=$&check_time_8
meas tran selp_8 find v(selp) at=$&check_time_8
meas tran selpb_8 find v(selpb) at=$&check_time_8
meas tran seln_8 find v(seln) at=$&check_time_8
meas tran selnb_8 find v(selnb) at=$&check_time_8
meas tran selz_8 find v(selz) at=$&check_time_8
meas tran selzb_8 find v(selzb) at=$&check_time_8
let wrong = wrong + ((((hi_8 gt half) ne 0) + ((lo_8 gt half) ne 0) + ((pos_8 gt half) ne 0) + ((zero_8 gt half) ne 0) + ((selp_8 gt half) ne 0) + ((selpb_8 gt half) ne 1) + ((seln_8 gt half) ne 1) + ((selnb_8 gt half) ne 0) + ((selz_8 gt half) ne 0) + ((selzb_8 gt half) ne 1)) gt 0)
meas tran ydiff_latch_8 find ydiff at=$&p1e_fall_8
meas tran ydiff_reset_8 find ydiff at=$&p2_rise_8
let kick = larger(kick, abs(ydiff_reset_8 - ydiff_latch_8))
meas tran p2_fall_8 when v(p2)=$&half fall=1 td=200.0000n
let opened_8 = p2_fall_8 + 0.1e-9
meas tran ydiff_open_8 find ydiff at=$&opened_8
meas tran ydiff_settled_8 find ydiff at=207.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_8 - ydiff_open_8))
meas tran select_on_8 when v(seln)=$&half rise=1 td=$&p1e_fall_8
meas tran selectb_on_8 when v(selnb)=$&half fall=1 td=$&p1e_fall_8
meas tran output_8 when v(lo)=$&half fall=1 td=$&latch_rise_8
let delay_8 = (larger(select_on_8, selectb_on_8) - p1e_fall_8)*1e9
let delay_small = larger(delay_small, delay_8)
let comparator_small = larger(comparator_small, (output_8 - latch_rise_8)*1e9)
let input_small = smaller(input_small, abs(ydiff_latch_8)*1e3)

* cycle 9: 100 mV and 100 mV
meas tran p1e_fall_9 when v(p1e)=$&half fall=1 td=240.0000n
meas tran latch_rise_9 when v(latch)=$&half rise=1 td=240.0000n
meas tran p2_rise_9 when v(p2)=$&half rise=1 td=240.0000n
let check_time_9 = p2_rise_9 + 5e-9
meas tran hi_9 find v(hi) at=$&check_time_9
meas tran lo_9 find v(lo) at=$&check_time_9
meas tran pos_9 find v(pos) at=$&check_time_9
meas tran zero_9 find v(zero) at=$&check_time_9
meas tran selp_9 find v(selp) at=$&check_time_9
meas tran selpb_9 find v(selpb) at=$&check_time_9
meas tran seln_9 find v(seln) at=$&check_time_9
meas tran selnb_9 find v(selnb) at=$&check_time_9
meas tran selz_9 find v(selz) at=$&check_time_9
meas tran selzb_9 find v(selzb) at=$&check_time_9
let wrong = wrong + ((((hi_9 gt half) ne 1) + ((lo_9 gt half) ne 1) + ((pos_9 gt half) ne 1) + ((zero_9 gt half) ne 0) + ((selp_9 gt half) ne 1) + ((selpb_9 gt half) ne 0) + ((seln_9 gt half) ne 0) + ((selnb_9 gt half) ne 1) + ((selz_9 gt half) ne 0) + ((selzb_9 gt half) ne 1)) gt 0)
meas tran ydiff_latch_9 find ydiff at=$&p1e_fall_9
meas tran ydiff_reset_9 find ydiff at=$&p2_rise_9
let kick = larger(kick, abs(ydiff_reset_9 - ydiff_latch_9))
meas tran p2_fall_9 when v(p2)=$&half fall=1 td=225.0000n
let opened_9 = p2_fall_9 + 0.1e-9
meas tran ydiff_open_9 find ydiff at=$&opened_9
meas tran ydiff_settled_9 find ydiff at=232.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_9 - ydiff_open_9))
meas tran select_on_9 when v(selp)=$&half rise=1 td=$&p1e_fall_9
meas tran selectb_on_9 when v(selpb)=$&half fall=1 td=$&p1e_fall_9
meas tran output_9 when v(hi)=$&half rise=1 td=$&latch_rise_9
let delay_9 = (larger(select_on_9, selectb_on_9) - p1e_fall_9)*1e9
let delay_large = larger(delay_large, delay_9)

* cycle 10: 1 mV and 1 mV
meas tran p1e_fall_10 when v(p1e)=$&half fall=1 td=265.0000n
meas tran latch_rise_10 when v(latch)=$&half rise=1 td=265.0000n
meas tran p2_rise_10 when v(p2)=$&half rise=1 td=265.0000n
let check_time_10 = p2_rise_10 + 5e-9
meas tran hi_10 find v(hi) at=$&check_time_10
meas tran lo_10 find v(lo) at=$&check_time_10
meas tran pos_10 find v(pos) at=$&check_time_10
meas tran zero_10 find v(zero) at=$&check_time_10
meas tran selp_10 find v(selp) at=$&check_time_10
meas tran selpb_10 find v(selpb) at=$&check_time_10
meas tran seln_10 find v(seln) at=$&check_time_10
meas tran selnb_10 find v(selnb) at=$&check_time_10
meas tran selz_10 find v(selz) at=$&check_time_10
meas tran selzb_10 find v(selzb) at=$&check_time_10
let wrong = wrong + ((((hi_10 gt half) ne 1) + ((lo_10 gt half) ne 1) + ((pos_10 gt half) ne 1) + ((zero_10 gt half) ne 0) + ((selp_10 gt half) ne 1) + ((selpb_10 gt half) ne 0) + ((seln_10 gt half) ne 0) + ((selnb_10 gt half) ne 1) + ((selz_10 gt half) ne 0) + ((selzb_10 gt half) ne 1)) gt 0)
meas tran ydiff_latch_10 find ydiff at=$&p1e_fall_10
meas tran ydiff_reset_10 find ydiff at=$&p2_rise_10
let kick = larger(kick, abs(ydiff_reset_10 - ydiff_latch_10))
meas tran p2_fall_10 when v(p2)=$&half fall=1 td=250.0000n
let opened_10 = p2_fall_10 + 0.1e-9
meas tran ydiff_open_10 find ydiff at=$&opened_10
meas tran ydiff_settled_10 find ydiff at=257.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_10 - ydiff_open_10))
meas tran select_on_10 when v(selp)=$&half rise=1 td=$&p1e_fall_10
meas tran selectb_on_10 when v(selpb)=$&half fall=1 td=$&p1e_fall_10
meas tran output_10 when v(hi)=$&half rise=1 td=$&latch_rise_10
let delay_10 = (larger(select_on_10, selectb_on_10) - p1e_fall_10)*1e9
let delay_small = larger(delay_small, delay_10)
let comparator_small = larger(comparator_small, (output_10 - latch_rise_10)*1e9)
let input_small = smaller(input_small, abs(ydiff_latch_10)*1e3)

* cycle 11: -100 mV and -100 mV
meas tran p1e_fall_11 when v(p1e)=$&half fall=1 td=290.0000n
meas tran latch_rise_11 when v(latch)=$&half rise=1 td=290.0000n
meas tran p2_rise_11 when v(p2)=$&half rise=1 td=290.0000n
let check_time_11 = p2_rise_11 + 5e-9
meas tran hi_11 find v(hi) at=$&check_time_11
meas tran lo_11 find v(lo) at=$&check_time_11
meas tran pos_11 find v(pos) at=$&check_time_11
meas tran zero_11 find v(zero) at=$&check_time_11
meas tran selp_11 find v(selp) at=$&check_time_11
meas tran selpb_11 find v(selpb) at=$&check_time_11
meas tran seln_11 find v(seln) at=$&check_time_11
meas tran selnb_11 find v(selnb) at=$&check_time_11
meas tran selz_11 find v(selz) at=$&check_time_11
meas tran selzb_11 find v(selzb) at=$&check_time_11
let wrong = wrong + ((((hi_11 gt half) ne 0) + ((lo_11 gt half) ne 0) + ((pos_11 gt half) ne 0) + ((zero_11 gt half) ne 0) + ((selp_11 gt half) ne 0) + ((selpb_11 gt half) ne 1) + ((seln_11 gt half) ne 1) + ((selnb_11 gt half) ne 0) + ((selz_11 gt half) ne 0) + ((selzb_11 gt half) ne 1)) gt 0)
meas tran ydiff_latch_11 find ydiff at=$&p1e_fall_11
meas tran ydiff_reset_11 find ydiff at=$&p2_rise_11
let kick = larger(kick, abs(ydiff_reset_11 - ydiff_latch_11))
meas tran p2_fall_11 when v(p2)=$&half fall=1 td=275.0000n
let opened_11 = p2_fall_11 + 0.1e-9
meas tran ydiff_open_11 find ydiff at=$&opened_11
meas tran ydiff_settled_11 find ydiff at=282.9000n
let reset_kick = larger(reset_kick, abs(ydiff_settled_11 - ydiff_open_11))
meas tran select_on_11 when v(seln)=$&half rise=1 td=$&p1e_fall_11
meas tran selectb_on_11 when v(selnb)=$&half fall=1 td=$&p1e_fall_11
meas tran output_11 when v(lo)=$&half fall=1 td=$&latch_rise_11
let delay_11 = (larger(select_on_11, selectb_on_11) - p1e_fall_11)*1e9
let delay_large = larger(delay_large, delay_11)

* quantizer supply current over the last eight cycles
meas tran quantizer_current avg i(vquant) from=105.0000n to=305.0000n
let quantizer_ua = -quantizer_current*1e6
let kick = kick*1e3
let reset_kick = reset_kick*1e3
echo "delay_1mv_ns = $&delay_small"
echo "delay_100mv_ns = $&delay_large"
echo "comparator_1mv_ns = $&comparator_small"
echo "input_1mv_mv = $&input_small"
echo "kickback_mv = $&kick"
echo "reset_kick_mv = $&reset_kick"
echo "quantizer_ua = $&quantizer_ua"
echo "wrong_decisions = $&wrong"
.endc
.end
