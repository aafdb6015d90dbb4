Spradel decision path bench
.csparam supply={vdd}
.include $ROOT/netlist/clkgen.spice
.include $ROOT/netlist/quantizer.spice
.include $ROOT/netlist/dac.spice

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

* references and common modes
VREFP refp_source 0 0.70
RREFP refp_source refp 10
VREFN refn_source 0 0.10
RREFN refn_source refn 10
VCM cm_source 0 0.40
RCM cm_source cm 10
VCMO cmo_source 0 0.60
RCMO cmo_source cmo 10

* modulator input and integrator states, set per cycle by the control section
VUP up_source 0 pwl(0 0.40 1u 0.40)
RUP up_source up 100
VUN un_source 0 pwl(0 0.40 1u 0.40)
RUN un_source un 100
VX1P x1p_source 0 pwl(0 0.60 1u 0.60)
RX1P x1p_source x1p 300
VX1N x1n_source 0 pwl(0 0.60 1u 0.60)
RX1N x1n_source x1n 300
VX2P x2p_source 0 pwl(0 0.60 1u 0.60)
RX2P x2p_source x2p 300
VX2N x2n_source 0 pwl(0 0.60 1u 0.60)
RX2N x2n_source x2n 300

XADDH vdd 0 up un x1p x1n x2p x2n cm cmo refn refp yhp yhn p1 p1b p2 p2b p2e p2eb adder
XADDL vdd 0 up un x1p x1n x2p x2n cm cmo refp refn ylp yln p1 p1b p2 p2b p2e p2eb adder
XCLOCK vdd 0 clock p1 p1b p1e p1eb p2 p2b p2e p2eb latch store regclk clkgen
XQUANT vdd_quantizer 0 yhp yhn ylp yln latch store hi lo pos zero vbp quantizer
XDAC vdd 0 hi lo p2 rst selp selpb seln selnb selz selzb dac

* phase loads of the second integrator, the OTA switches and the wires: the loads first set for both
* integrators less the first integrator's own gates, now in XI1 (102, 109, 77, 83, 92 and 68 fF on
* p1, p1b, p1e, p1eb, p2e and p2eb, by the charge each line draws over a full swing, extracted, ss_cold)
CP1 p1 0 48f
CP1B p1b 0 41f
CP1E p1e 0 73f
CP1EB p1eb 0 67f
CP2 p2 0 140f
CP2B p2b 0 150f
CP2E p2e 0 58f
CP2EB p2eb 0 82f
CREG regclk 0 20f
CPOS pos 0 10f
CZERO zero 0 10f

* the first integrator, drawn (extracted wherever the configuration gives its layout): its DAC
* switches are the select lines' load; its inputs, summing nodes and outputs sit at their common modes
VRSTB rstb 0 {vdd}
RSUMP cm sump 10
RSUMN cm sumn 10
RX1OP cmo x1op 10
RX1ON cmo x1on 10
XI1 vdd 0 cm cm refp refn cm sump sumn x1op x1on
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb selz selzb rst rstb integ1

* start both output latches on the zero code, as a finished cycle leaves them in p2
.nodeset v(xquant.xhigh.out)=0 v(xquant.xhigh.hold_bar)=1.7 v(xquant.xlow.out)=0 v(xquant.xlow.hold_bar)=1.7

.control
set num_threads=1
option reltol=1e-4 vntol=1e-7
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(p1) v(p1e) v(p2) v(p2e) v(latch) v(hi) v(lo) v(pos) v(zero) v(yhp) v(yhn) v(ylp) v(yln)
+ v(selp) v(selpb) v(seln) v(selnb) v(selz) v(selzb) i(vquant)
let half = supply/2

* Find both thresholds at the corner by bisection, six one-cycle steps over +-48 mV of input, so
* that the 1 mV cases sit 1 mV beyond the threshold at the comparator's own input. Search one
* threshold at a time, because two comparators near their thresholds in the same cycle disturb
* each other through the shared bias.
let span = 0.048
let steps = 6
let nominal = vector(2)
let nominal[0] = 0.30
let nominal[1] = -0.30
let position = vector(2)
let attenuation = vector(2)
let trip = vector(2)
let side = 0
while side < 2
  let below = nominal[side] - span
  let above = nominal[side] + span
  let tried = vector(steps)
  let seen = vector(steps)
  let step = 0
  while step < steps
    let input = (below + above)/2
    let plus = 0.4 + input/2
    let minus = 0.4 - input/2
    alter @vup[pwl] = [ 0 $&plus 1u $&plus ]
    alter @vun[pwl] = [ 0 $&minus 1u $&minus ]
    echo "progress: decision path, threshold $&side step $&step, input $&input V"
    tran 50p 22n 0 0.2n
    if side = 0
      let difference = v(yhp) - v(yhn)
      let output = v(hi)
    else
      let difference = v(ylp) - v(yln)
      let output = v(lo)
    end
    meas tran y_latch find difference at=17.4n
    meas tran decision find output at=21.5n
    let tried[step] = input
    let seen[step] = y_latch
    if decision > half
      let above = input
    else
      let below = input
    end
    destroy all
    let step = step + 1
  end
  let attenuation[side] = (tried[1] - tried[0])/(seen[1] - seen[0])
  let position[side] = (below + above)/2
  let trip[side] = seen[0] + (position[side] - tried[0])/attenuation[side]
  let side = side + 1
end
let threshold_high = position[0]
let threshold_low = position[1]
let attenuation_high = attenuation[0]
let attenuation_low = attenuation[1]
let trip_high = trip[0]
let trip_low = trip[1]

* Set the inputs of each cycle: 1 mV beyond a threshold at the comparator, or y at +-4.8 of the
* reference (u 0.36 V, x1 0.15 V and x2 0.33 V differential). The loop reaches 3.7, and 4.8 puts
* 150 mV on the far comparator, the preamplifier's input range.
let high_above = threshold_high + 1e-3*attenuation_high
let high_below = threshold_high - 1e-3*attenuation_high
let low_above = threshold_low + 1e-3*attenuation_low
let low_below = threshold_low - 1e-3*attenuation_low
let large_positive = 0.36
let large_negative = -0.36
let u_plus_0 = 0.4 + high_above/2
let u_minus_0 = 0.4 - high_above/2
let u_plus_1 = 0.4 + large_negative/2
let u_minus_1 = 0.4 - large_negative/2
let u_plus_2 = 0.4 + high_above/2
let u_minus_2 = 0.4 - high_above/2
let u_plus_3 = 0.4 + large_positive/2
let u_minus_3 = 0.4 - large_positive/2
let u_plus_4 = 0.4 + high_below/2
let u_minus_4 = 0.4 - high_below/2
let u_plus_5 = 0.4 + large_negative/2
let u_minus_5 = 0.4 - large_negative/2
let u_plus_6 = 0.4 + low_above/2
let u_minus_6 = 0.4 - low_above/2
let u_plus_7 = 0.4 + large_positive/2
let u_minus_7 = 0.4 - large_positive/2
let u_plus_8 = 0.4 + low_below/2
let u_minus_8 = 0.4 - low_below/2
let u_plus_9 = 0.4 + high_above/2
let u_minus_9 = 0.4 - high_above/2
let u_plus_10 = 0.4 + low_below/2
let u_minus_10 = 0.4 - low_below/2
let u_plus_11 = 0.4 + high_below/2
let u_minus_11 = 0.4 - high_below/2

alter @vup[pwl] = [ 0 $&u_plus_0 22.00n $&u_plus_0 22.15n $&u_plus_1 47.00n $&u_plus_1 47.15n $&u_plus_2 72.00n $&u_plus_2 72.15n $&u_plus_3 97.00n $&u_plus_3 97.15n $&u_plus_4 122.00n $&u_plus_4 122.15n $&u_plus_5 147.00n $&u_plus_5 147.15n $&u_plus_6 172.00n $&u_plus_6 172.15n $&u_plus_7 197.00n $&u_plus_7 197.15n $&u_plus_8 222.00n $&u_plus_8 222.15n $&u_plus_9 247.00n $&u_plus_9 247.15n $&u_plus_10 272.00n $&u_plus_10 272.15n $&u_plus_11 ]
alter @vun[pwl] = [ 0 $&u_minus_0 22.00n $&u_minus_0 22.15n $&u_minus_1 47.00n $&u_minus_1 47.15n $&u_minus_2 72.00n $&u_minus_2 72.15n $&u_minus_3 97.00n $&u_minus_3 97.15n $&u_minus_4 122.00n $&u_minus_4 122.15n $&u_minus_5 147.00n $&u_minus_5 147.15n $&u_minus_6 172.00n $&u_minus_6 172.15n $&u_minus_7 197.00n $&u_minus_7 197.15n $&u_minus_8 222.00n $&u_minus_8 222.15n $&u_minus_9 247.00n $&u_minus_9 247.15n $&u_minus_10 272.00n $&u_minus_10 272.15n $&u_minus_11 ]
alter @vx1p[pwl] = [ 0 0.600 22.00n 0.600 22.15n 0.525 47.00n 0.525 47.15n 0.600 72.00n 0.600 72.15n 0.675 97.00n 0.675 97.15n 0.600 122.00n 0.600 122.15n 0.525 147.00n 0.525 147.15n 0.600 172.00n 0.600 172.15n 0.675 197.00n 0.675 197.15n 0.600 222.00n 0.600 222.15n 0.600 247.00n 0.600 247.15n 0.600 272.00n 0.600 272.15n 0.600 ]
alter @vx1n[pwl] = [ 0 0.600 22.00n 0.600 22.15n 0.675 47.00n 0.675 47.15n 0.600 72.00n 0.600 72.15n 0.525 97.00n 0.525 97.15n 0.600 122.00n 0.600 122.15n 0.675 147.00n 0.675 147.15n 0.600 172.00n 0.600 172.15n 0.525 197.00n 0.525 197.15n 0.600 222.00n 0.600 222.15n 0.600 247.00n 0.600 247.15n 0.600 272.00n 0.600 272.15n 0.600 ]
alter @vx2p[pwl] = [ 0 0.600 22.00n 0.600 22.15n 0.435 47.00n 0.435 47.15n 0.600 72.00n 0.600 72.15n 0.765 97.00n 0.765 97.15n 0.600 122.00n 0.600 122.15n 0.435 147.00n 0.435 147.15n 0.600 172.00n 0.600 172.15n 0.765 197.00n 0.765 197.15n 0.600 222.00n 0.600 222.15n 0.600 247.00n 0.600 247.15n 0.600 272.00n 0.600 272.15n 0.600 ]
alter @vx2n[pwl] = [ 0 0.600 22.00n 0.600 22.15n 0.765 47.00n 0.765 47.15n 0.600 72.00n 0.600 72.15n 0.435 97.00n 0.435 97.15n 0.600 122.00n 0.600 122.15n 0.765 147.00n 0.765 147.15n 0.600 172.00n 0.600 172.15n 0.435 197.00n 0.435 197.15n 0.600 222.00n 0.600 222.15n 0.600 247.00n 0.600 247.15n 0.600 272.00n 0.600 272.15n 0.600 ]

echo "progress: decision path, 12 cycles"
tran 50p 310n
let yhigh = v(yhp) - v(yhn)
let ylow = v(ylp) - v(yln)
let cm_high = (v(yhp) + v(yhn))/2 - 0.4
let cm_low = (v(ylp) + v(yln))/2 - 0.4
let wrong = 0
let delay_small = 0
let delay_large = 0
let comparator_small = 0
let overdrive_small = 1000
let kick = 0
let reset_kick = 0
let cm_error = 0
let large_input = 0
let slack = 1000

* cycle 0: high above, code +1
meas tran p1e_fall_0 when v(p1e)=$&half fall=1 td=15.0n
meas tran latch_rise_0 when v(latch)=$&half rise=1 td=15.0n
meas tran p2_rise_0 when v(p2)=$&half rise=1 td=15.0n
meas tran p2e_fall_0 when v(p2e)=$&half fall=1 td=20.0n
meas tran p1_fall_0 when v(p1)=$&half fall=1 td=15.0n
let check_time_0 = p2_rise_0 + 5e-9
let window_end_0 = p1e_fall_0 + 11e-9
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
meas tran seln_peak_0 max v(seln) from=$&p1e_fall_0 to=$&window_end_0
meas tran selz_peak_0 max v(selz) from=$&p1e_fall_0 to=$&window_end_0
let wrong = wrong + ((((hi_0 gt half) ne 1) + ((lo_0 gt half) ne 1) + ((pos_0 gt half) ne 1) + ((zero_0 gt half) ne 0) + ((selp_0 gt half) ne 1) + ((selpb_0 gt half) ne 0) + ((seln_0 gt half) ne 0) + ((selnb_0 gt half) ne 1) + ((selz_0 gt half) ne 0) + ((selzb_0 gt half) ne 1) + (seln_peak_0 gt half) + (selz_peak_0 gt half)) gt 0)
meas tran high_latch_0 find yhigh at=$&p1e_fall_0
meas tran high_kicked_0 find yhigh at=$&p1_fall_0
meas tran high_cm_0 find cm_high at=$&p1e_fall_0
let kick = larger(kick, abs(high_kicked_0 - high_latch_0))
let cm_error = larger(cm_error, abs(high_cm_0))
let high_open_time_0 = p2e_fall_0 - 0.1e-9
let high_closed_time_0 = p2e_fall_0 + 0.15e-9
meas tran high_open_0 find yhigh at=$&high_open_time_0
meas tran high_closed_0 find yhigh at=$&high_closed_time_0
let reset_kick = larger(reset_kick, abs(high_closed_0 - high_open_0))
meas tran low_latch_0 find ylow at=$&p1e_fall_0
meas tran low_kicked_0 find ylow at=$&p1_fall_0
meas tran low_cm_0 find cm_low at=$&p1e_fall_0
let kick = larger(kick, abs(low_kicked_0 - low_latch_0))
let cm_error = larger(cm_error, abs(low_cm_0))
let low_open_time_0 = p2e_fall_0 - 0.1e-9
let low_closed_time_0 = p2e_fall_0 + 0.15e-9
meas tran low_open_0 find ylow at=$&low_open_time_0
meas tran low_closed_0 find ylow at=$&low_closed_time_0
let reset_kick = larger(reset_kick, abs(low_closed_0 - low_open_0))
meas tran select_on_0 when v(selp)=$&half rise=1 td=$&p1e_fall_0
meas tran selectb_on_0 when v(selpb)=$&half fall=1 td=$&p1e_fall_0
let delay_0 = (larger(select_on_0, selectb_on_0) - p1e_fall_0)*1e9
let delay_small = larger(delay_small, delay_0)
let overdrive_small = smaller(overdrive_small, abs(high_latch_0 - trip_high)*1e3)
meas tran output_0 when v(hi)=$&half rise=1 td=$&latch_rise_0
let comparator_small = larger(comparator_small, (output_0 - latch_rise_0)*1e9)
let slack = smaller(slack, (p2_rise_0 - output_0)*1e9)

* cycle 1: large negative, code -1
meas tran p1e_fall_1 when v(p1e)=$&half fall=1 td=40.0n
meas tran latch_rise_1 when v(latch)=$&half rise=1 td=40.0n
meas tran p2_rise_1 when v(p2)=$&half rise=1 td=40.0n
meas tran p2e_fall_1 when v(p2e)=$&half fall=1 td=45.0n
meas tran p1_fall_1 when v(p1)=$&half fall=1 td=40.0n
let check_time_1 = p2_rise_1 + 5e-9
let window_end_1 = p1e_fall_1 + 11e-9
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
meas tran selp_peak_1 max v(selp) from=$&p1e_fall_1 to=$&window_end_1
meas tran selz_peak_1 max v(selz) from=$&p1e_fall_1 to=$&window_end_1
let wrong = wrong + ((((hi_1 gt half) ne 0) + ((lo_1 gt half) ne 0) + ((pos_1 gt half) ne 0) + ((zero_1 gt half) ne 0) + ((selp_1 gt half) ne 0) + ((selpb_1 gt half) ne 1) + ((seln_1 gt half) ne 1) + ((selnb_1 gt half) ne 0) + ((selz_1 gt half) ne 0) + ((selzb_1 gt half) ne 1) + (selp_peak_1 gt half) + (selz_peak_1 gt half)) gt 0)
meas tran high_latch_1 find yhigh at=$&p1e_fall_1
meas tran high_kicked_1 find yhigh at=$&p1_fall_1
meas tran high_cm_1 find cm_high at=$&p1e_fall_1
let kick = larger(kick, abs(high_kicked_1 - high_latch_1))
let cm_error = larger(cm_error, abs(high_cm_1))
let high_open_time_1 = p2e_fall_1 - 0.1e-9
let high_closed_time_1 = p2e_fall_1 + 0.15e-9
meas tran high_open_1 find yhigh at=$&high_open_time_1
meas tran high_closed_1 find yhigh at=$&high_closed_time_1
let reset_kick = larger(reset_kick, abs(high_closed_1 - high_open_1))
meas tran low_latch_1 find ylow at=$&p1e_fall_1
meas tran low_kicked_1 find ylow at=$&p1_fall_1
meas tran low_cm_1 find cm_low at=$&p1e_fall_1
let kick = larger(kick, abs(low_kicked_1 - low_latch_1))
let cm_error = larger(cm_error, abs(low_cm_1))
let low_open_time_1 = p2e_fall_1 - 0.1e-9
let low_closed_time_1 = p2e_fall_1 + 0.15e-9
meas tran low_open_1 find ylow at=$&low_open_time_1
meas tran low_closed_1 find ylow at=$&low_closed_time_1
let reset_kick = larger(reset_kick, abs(low_closed_1 - low_open_1))
meas tran select_on_1 when v(seln)=$&half rise=1 td=$&p1e_fall_1
meas tran selectb_on_1 when v(selnb)=$&half fall=1 td=$&p1e_fall_1
let delay_1 = (larger(select_on_1, selectb_on_1) - p1e_fall_1)*1e9
let delay_large = larger(delay_large, delay_1)
let large_input = larger(large_input, larger(abs(high_latch_1), abs(low_latch_1))*1e3)

* cycle 2: high above, code +1
meas tran p1e_fall_2 when v(p1e)=$&half fall=1 td=65.0n
meas tran latch_rise_2 when v(latch)=$&half rise=1 td=65.0n
meas tran p2_rise_2 when v(p2)=$&half rise=1 td=65.0n
meas tran p2e_fall_2 when v(p2e)=$&half fall=1 td=70.0n
meas tran p1_fall_2 when v(p1)=$&half fall=1 td=65.0n
let check_time_2 = p2_rise_2 + 5e-9
let window_end_2 = p1e_fall_2 + 11e-9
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
meas tran seln_peak_2 max v(seln) from=$&p1e_fall_2 to=$&window_end_2
meas tran selz_peak_2 max v(selz) from=$&p1e_fall_2 to=$&window_end_2
let wrong = wrong + ((((hi_2 gt half) ne 1) + ((lo_2 gt half) ne 1) + ((pos_2 gt half) ne 1) + ((zero_2 gt half) ne 0) + ((selp_2 gt half) ne 1) + ((selpb_2 gt half) ne 0) + ((seln_2 gt half) ne 0) + ((selnb_2 gt half) ne 1) + ((selz_2 gt half) ne 0) + ((selzb_2 gt half) ne 1) + (seln_peak_2 gt half) + (selz_peak_2 gt half)) gt 0)
meas tran high_latch_2 find yhigh at=$&p1e_fall_2
meas tran high_kicked_2 find yhigh at=$&p1_fall_2
meas tran high_cm_2 find cm_high at=$&p1e_fall_2
let kick = larger(kick, abs(high_kicked_2 - high_latch_2))
let cm_error = larger(cm_error, abs(high_cm_2))
let high_open_time_2 = p2e_fall_2 - 0.1e-9
let high_closed_time_2 = p2e_fall_2 + 0.15e-9
meas tran high_open_2 find yhigh at=$&high_open_time_2
meas tran high_closed_2 find yhigh at=$&high_closed_time_2
let reset_kick = larger(reset_kick, abs(high_closed_2 - high_open_2))
meas tran low_latch_2 find ylow at=$&p1e_fall_2
meas tran low_kicked_2 find ylow at=$&p1_fall_2
meas tran low_cm_2 find cm_low at=$&p1e_fall_2
let kick = larger(kick, abs(low_kicked_2 - low_latch_2))
let cm_error = larger(cm_error, abs(low_cm_2))
let low_open_time_2 = p2e_fall_2 - 0.1e-9
let low_closed_time_2 = p2e_fall_2 + 0.15e-9
meas tran low_open_2 find ylow at=$&low_open_time_2
meas tran low_closed_2 find ylow at=$&low_closed_time_2
let reset_kick = larger(reset_kick, abs(low_closed_2 - low_open_2))
meas tran select_on_2 when v(selp)=$&half rise=1 td=$&p1e_fall_2
meas tran selectb_on_2 when v(selpb)=$&half fall=1 td=$&p1e_fall_2
let delay_2 = (larger(select_on_2, selectb_on_2) - p1e_fall_2)*1e9
let delay_small = larger(delay_small, delay_2)
let overdrive_small = smaller(overdrive_small, abs(high_latch_2 - trip_high)*1e3)
meas tran output_2 when v(hi)=$&half rise=1 td=$&latch_rise_2
let comparator_small = larger(comparator_small, (output_2 - latch_rise_2)*1e9)
let slack = smaller(slack, (p2_rise_2 - output_2)*1e9)

* cycle 3: large positive, code +1
meas tran p1e_fall_3 when v(p1e)=$&half fall=1 td=90.0n
meas tran latch_rise_3 when v(latch)=$&half rise=1 td=90.0n
meas tran p2_rise_3 when v(p2)=$&half rise=1 td=90.0n
meas tran p2e_fall_3 when v(p2e)=$&half fall=1 td=95.0n
meas tran p1_fall_3 when v(p1)=$&half fall=1 td=90.0n
let check_time_3 = p2_rise_3 + 5e-9
let window_end_3 = p1e_fall_3 + 11e-9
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
meas tran seln_peak_3 max v(seln) from=$&p1e_fall_3 to=$&window_end_3
meas tran selz_peak_3 max v(selz) from=$&p1e_fall_3 to=$&window_end_3
let wrong = wrong + ((((hi_3 gt half) ne 1) + ((lo_3 gt half) ne 1) + ((pos_3 gt half) ne 1) + ((zero_3 gt half) ne 0) + ((selp_3 gt half) ne 1) + ((selpb_3 gt half) ne 0) + ((seln_3 gt half) ne 0) + ((selnb_3 gt half) ne 1) + ((selz_3 gt half) ne 0) + ((selzb_3 gt half) ne 1) + (seln_peak_3 gt half) + (selz_peak_3 gt half)) gt 0)
meas tran high_latch_3 find yhigh at=$&p1e_fall_3
meas tran high_kicked_3 find yhigh at=$&p1_fall_3
meas tran high_cm_3 find cm_high at=$&p1e_fall_3
let kick = larger(kick, abs(high_kicked_3 - high_latch_3))
let cm_error = larger(cm_error, abs(high_cm_3))
let high_open_time_3 = p2e_fall_3 - 0.1e-9
let high_closed_time_3 = p2e_fall_3 + 0.15e-9
meas tran high_open_3 find yhigh at=$&high_open_time_3
meas tran high_closed_3 find yhigh at=$&high_closed_time_3
let reset_kick = larger(reset_kick, abs(high_closed_3 - high_open_3))
meas tran low_latch_3 find ylow at=$&p1e_fall_3
meas tran low_kicked_3 find ylow at=$&p1_fall_3
meas tran low_cm_3 find cm_low at=$&p1e_fall_3
let kick = larger(kick, abs(low_kicked_3 - low_latch_3))
let cm_error = larger(cm_error, abs(low_cm_3))
let low_open_time_3 = p2e_fall_3 - 0.1e-9
let low_closed_time_3 = p2e_fall_3 + 0.15e-9
meas tran low_open_3 find ylow at=$&low_open_time_3
meas tran low_closed_3 find ylow at=$&low_closed_time_3
let reset_kick = larger(reset_kick, abs(low_closed_3 - low_open_3))
meas tran select_on_3 when v(selp)=$&half rise=1 td=$&p1e_fall_3
meas tran selectb_on_3 when v(selpb)=$&half fall=1 td=$&p1e_fall_3
let delay_3 = (larger(select_on_3, selectb_on_3) - p1e_fall_3)*1e9
let delay_large = larger(delay_large, delay_3)
let large_input = larger(large_input, larger(abs(high_latch_3), abs(low_latch_3))*1e3)

* cycle 4: high below, code +0
meas tran p1e_fall_4 when v(p1e)=$&half fall=1 td=115.0n
meas tran latch_rise_4 when v(latch)=$&half rise=1 td=115.0n
meas tran p2_rise_4 when v(p2)=$&half rise=1 td=115.0n
meas tran p2e_fall_4 when v(p2e)=$&half fall=1 td=120.0n
meas tran p1_fall_4 when v(p1)=$&half fall=1 td=115.0n
let check_time_4 = p2_rise_4 + 5e-9
let window_end_4 = p1e_fall_4 + 11e-9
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
meas tran selp_peak_4 max v(selp) from=$&p1e_fall_4 to=$&window_end_4
meas tran seln_peak_4 max v(seln) from=$&p1e_fall_4 to=$&window_end_4
let wrong = wrong + ((((hi_4 gt half) ne 0) + ((lo_4 gt half) ne 1) + ((pos_4 gt half) ne 0) + ((zero_4 gt half) ne 1) + ((selp_4 gt half) ne 0) + ((selpb_4 gt half) ne 1) + ((seln_4 gt half) ne 0) + ((selnb_4 gt half) ne 1) + ((selz_4 gt half) ne 1) + ((selzb_4 gt half) ne 0) + (selp_peak_4 gt half) + (seln_peak_4 gt half)) gt 0)
meas tran high_latch_4 find yhigh at=$&p1e_fall_4
meas tran high_kicked_4 find yhigh at=$&p1_fall_4
meas tran high_cm_4 find cm_high at=$&p1e_fall_4
let kick = larger(kick, abs(high_kicked_4 - high_latch_4))
let cm_error = larger(cm_error, abs(high_cm_4))
let high_open_time_4 = p2e_fall_4 - 0.1e-9
let high_closed_time_4 = p2e_fall_4 + 0.15e-9
meas tran high_open_4 find yhigh at=$&high_open_time_4
meas tran high_closed_4 find yhigh at=$&high_closed_time_4
let reset_kick = larger(reset_kick, abs(high_closed_4 - high_open_4))
meas tran low_latch_4 find ylow at=$&p1e_fall_4
meas tran low_kicked_4 find ylow at=$&p1_fall_4
meas tran low_cm_4 find cm_low at=$&p1e_fall_4
let kick = larger(kick, abs(low_kicked_4 - low_latch_4))
let cm_error = larger(cm_error, abs(low_cm_4))
let low_open_time_4 = p2e_fall_4 - 0.1e-9
let low_closed_time_4 = p2e_fall_4 + 0.15e-9
meas tran low_open_4 find ylow at=$&low_open_time_4
meas tran low_closed_4 find ylow at=$&low_closed_time_4
let reset_kick = larger(reset_kick, abs(low_closed_4 - low_open_4))
meas tran select_on_4 when v(selz)=$&half rise=1 td=$&p1e_fall_4
meas tran selectb_on_4 when v(selzb)=$&half fall=1 td=$&p1e_fall_4
let delay_4 = (larger(select_on_4, selectb_on_4) - p1e_fall_4)*1e9
let delay_small = larger(delay_small, delay_4)
let overdrive_small = smaller(overdrive_small, abs(high_latch_4 - trip_high)*1e3)

* cycle 5: large negative, code -1
meas tran p1e_fall_5 when v(p1e)=$&half fall=1 td=140.0n
meas tran latch_rise_5 when v(latch)=$&half rise=1 td=140.0n
meas tran p2_rise_5 when v(p2)=$&half rise=1 td=140.0n
meas tran p2e_fall_5 when v(p2e)=$&half fall=1 td=145.0n
meas tran p1_fall_5 when v(p1)=$&half fall=1 td=140.0n
let check_time_5 = p2_rise_5 + 5e-9
let window_end_5 = p1e_fall_5 + 11e-9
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
meas tran selp_peak_5 max v(selp) from=$&p1e_fall_5 to=$&window_end_5
meas tran selz_peak_5 max v(selz) from=$&p1e_fall_5 to=$&window_end_5
let wrong = wrong + ((((hi_5 gt half) ne 0) + ((lo_5 gt half) ne 0) + ((pos_5 gt half) ne 0) + ((zero_5 gt half) ne 0) + ((selp_5 gt half) ne 0) + ((selpb_5 gt half) ne 1) + ((seln_5 gt half) ne 1) + ((selnb_5 gt half) ne 0) + ((selz_5 gt half) ne 0) + ((selzb_5 gt half) ne 1) + (selp_peak_5 gt half) + (selz_peak_5 gt half)) gt 0)
meas tran high_latch_5 find yhigh at=$&p1e_fall_5
meas tran high_kicked_5 find yhigh at=$&p1_fall_5
meas tran high_cm_5 find cm_high at=$&p1e_fall_5
let kick = larger(kick, abs(high_kicked_5 - high_latch_5))
let cm_error = larger(cm_error, abs(high_cm_5))
let high_open_time_5 = p2e_fall_5 - 0.1e-9
let high_closed_time_5 = p2e_fall_5 + 0.15e-9
meas tran high_open_5 find yhigh at=$&high_open_time_5
meas tran high_closed_5 find yhigh at=$&high_closed_time_5
let reset_kick = larger(reset_kick, abs(high_closed_5 - high_open_5))
meas tran low_latch_5 find ylow at=$&p1e_fall_5
meas tran low_kicked_5 find ylow at=$&p1_fall_5
meas tran low_cm_5 find cm_low at=$&p1e_fall_5
let kick = larger(kick, abs(low_kicked_5 - low_latch_5))
let cm_error = larger(cm_error, abs(low_cm_5))
let low_open_time_5 = p2e_fall_5 - 0.1e-9
let low_closed_time_5 = p2e_fall_5 + 0.15e-9
meas tran low_open_5 find ylow at=$&low_open_time_5
meas tran low_closed_5 find ylow at=$&low_closed_time_5
let reset_kick = larger(reset_kick, abs(low_closed_5 - low_open_5))
meas tran select_on_5 when v(seln)=$&half rise=1 td=$&p1e_fall_5
meas tran selectb_on_5 when v(selnb)=$&half fall=1 td=$&p1e_fall_5
let delay_5 = (larger(select_on_5, selectb_on_5) - p1e_fall_5)*1e9
let delay_large = larger(delay_large, delay_5)
let large_input = larger(large_input, larger(abs(high_latch_5), abs(low_latch_5))*1e3)

* cycle 6: low above, code +0
meas tran p1e_fall_6 when v(p1e)=$&half fall=1 td=165.0n
meas tran latch_rise_6 when v(latch)=$&half rise=1 td=165.0n
meas tran p2_rise_6 when v(p2)=$&half rise=1 td=165.0n
meas tran p2e_fall_6 when v(p2e)=$&half fall=1 td=170.0n
meas tran p1_fall_6 when v(p1)=$&half fall=1 td=165.0n
let check_time_6 = p2_rise_6 + 5e-9
let window_end_6 = p1e_fall_6 + 11e-9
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
meas tran selp_peak_6 max v(selp) from=$&p1e_fall_6 to=$&window_end_6
meas tran seln_peak_6 max v(seln) from=$&p1e_fall_6 to=$&window_end_6
let wrong = wrong + ((((hi_6 gt half) ne 0) + ((lo_6 gt half) ne 1) + ((pos_6 gt half) ne 0) + ((zero_6 gt half) ne 1) + ((selp_6 gt half) ne 0) + ((selpb_6 gt half) ne 1) + ((seln_6 gt half) ne 0) + ((selnb_6 gt half) ne 1) + ((selz_6 gt half) ne 1) + ((selzb_6 gt half) ne 0) + (selp_peak_6 gt half) + (seln_peak_6 gt half)) gt 0)
meas tran high_latch_6 find yhigh at=$&p1e_fall_6
meas tran high_kicked_6 find yhigh at=$&p1_fall_6
meas tran high_cm_6 find cm_high at=$&p1e_fall_6
let kick = larger(kick, abs(high_kicked_6 - high_latch_6))
let cm_error = larger(cm_error, abs(high_cm_6))
let high_open_time_6 = p2e_fall_6 - 0.1e-9
let high_closed_time_6 = p2e_fall_6 + 0.15e-9
meas tran high_open_6 find yhigh at=$&high_open_time_6
meas tran high_closed_6 find yhigh at=$&high_closed_time_6
let reset_kick = larger(reset_kick, abs(high_closed_6 - high_open_6))
meas tran low_latch_6 find ylow at=$&p1e_fall_6
meas tran low_kicked_6 find ylow at=$&p1_fall_6
meas tran low_cm_6 find cm_low at=$&p1e_fall_6
let kick = larger(kick, abs(low_kicked_6 - low_latch_6))
let cm_error = larger(cm_error, abs(low_cm_6))
let low_open_time_6 = p2e_fall_6 - 0.1e-9
let low_closed_time_6 = p2e_fall_6 + 0.15e-9
meas tran low_open_6 find ylow at=$&low_open_time_6
meas tran low_closed_6 find ylow at=$&low_closed_time_6
let reset_kick = larger(reset_kick, abs(low_closed_6 - low_open_6))
meas tran select_on_6 when v(selz)=$&half rise=1 td=$&p1e_fall_6
meas tran selectb_on_6 when v(selzb)=$&half fall=1 td=$&p1e_fall_6
let delay_6 = (larger(select_on_6, selectb_on_6) - p1e_fall_6)*1e9
let delay_small = larger(delay_small, delay_6)
let overdrive_small = smaller(overdrive_small, abs(low_latch_6 - trip_low)*1e3)

* cycle 7: large positive, code +1
meas tran p1e_fall_7 when v(p1e)=$&half fall=1 td=190.0n
meas tran latch_rise_7 when v(latch)=$&half rise=1 td=190.0n
meas tran p2_rise_7 when v(p2)=$&half rise=1 td=190.0n
meas tran p2e_fall_7 when v(p2e)=$&half fall=1 td=195.0n
meas tran p1_fall_7 when v(p1)=$&half fall=1 td=190.0n
let check_time_7 = p2_rise_7 + 5e-9
let window_end_7 = p1e_fall_7 + 11e-9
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
meas tran seln_peak_7 max v(seln) from=$&p1e_fall_7 to=$&window_end_7
meas tran selz_peak_7 max v(selz) from=$&p1e_fall_7 to=$&window_end_7
let wrong = wrong + ((((hi_7 gt half) ne 1) + ((lo_7 gt half) ne 1) + ((pos_7 gt half) ne 1) + ((zero_7 gt half) ne 0) + ((selp_7 gt half) ne 1) + ((selpb_7 gt half) ne 0) + ((seln_7 gt half) ne 0) + ((selnb_7 gt half) ne 1) + ((selz_7 gt half) ne 0) + ((selzb_7 gt half) ne 1) + (seln_peak_7 gt half) + (selz_peak_7 gt half)) gt 0)
meas tran high_latch_7 find yhigh at=$&p1e_fall_7
meas tran high_kicked_7 find yhigh at=$&p1_fall_7
meas tran high_cm_7 find cm_high at=$&p1e_fall_7
let kick = larger(kick, abs(high_kicked_7 - high_latch_7))
let cm_error = larger(cm_error, abs(high_cm_7))
let high_open_time_7 = p2e_fall_7 - 0.1e-9
let high_closed_time_7 = p2e_fall_7 + 0.15e-9
meas tran high_open_7 find yhigh at=$&high_open_time_7
meas tran high_closed_7 find yhigh at=$&high_closed_time_7
let reset_kick = larger(reset_kick, abs(high_closed_7 - high_open_7))
meas tran low_latch_7 find ylow at=$&p1e_fall_7
meas tran low_kicked_7 find ylow at=$&p1_fall_7
meas tran low_cm_7 find cm_low at=$&p1e_fall_7
let kick = larger(kick, abs(low_kicked_7 - low_latch_7))
let cm_error = larger(cm_error, abs(low_cm_7))
let low_open_time_7 = p2e_fall_7 - 0.1e-9
let low_closed_time_7 = p2e_fall_7 + 0.15e-9
meas tran low_open_7 find ylow at=$&low_open_time_7
meas tran low_closed_7 find ylow at=$&low_closed_time_7
let reset_kick = larger(reset_kick, abs(low_closed_7 - low_open_7))
meas tran select_on_7 when v(selp)=$&half rise=1 td=$&p1e_fall_7
meas tran selectb_on_7 when v(selpb)=$&half fall=1 td=$&p1e_fall_7
let delay_7 = (larger(select_on_7, selectb_on_7) - p1e_fall_7)*1e9
let delay_large = larger(delay_large, delay_7)
let large_input = larger(large_input, larger(abs(high_latch_7), abs(low_latch_7))*1e3)

* cycle 8: low below, code -1
meas tran p1e_fall_8 when v(p1e)=$&half fall=1 td=215.0n
meas tran latch_rise_8 when v(latch)=$&half rise=1 td=215.0n
meas tran p2_rise_8 when v(p2)=$&half rise=1 td=215.0n
meas tran p2e_fall_8 when v(p2e)=$&half fall=1 td=220.0n
meas tran p1_fall_8 when v(p1)=$&half fall=1 td=215.0n
let check_time_8 = p2_rise_8 + 5e-9
let window_end_8 = p1e_fall_8 + 11e-9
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
meas tran selp_peak_8 max v(selp) from=$&p1e_fall_8 to=$&window_end_8
meas tran selz_peak_8 max v(selz) from=$&p1e_fall_8 to=$&window_end_8
let wrong = wrong + ((((hi_8 gt half) ne 0) + ((lo_8 gt half) ne 0) + ((pos_8 gt half) ne 0) + ((zero_8 gt half) ne 0) + ((selp_8 gt half) ne 0) + ((selpb_8 gt half) ne 1) + ((seln_8 gt half) ne 1) + ((selnb_8 gt half) ne 0) + ((selz_8 gt half) ne 0) + ((selzb_8 gt half) ne 1) + (selp_peak_8 gt half) + (selz_peak_8 gt half)) gt 0)
meas tran high_latch_8 find yhigh at=$&p1e_fall_8
meas tran high_kicked_8 find yhigh at=$&p1_fall_8
meas tran high_cm_8 find cm_high at=$&p1e_fall_8
let kick = larger(kick, abs(high_kicked_8 - high_latch_8))
let cm_error = larger(cm_error, abs(high_cm_8))
let high_open_time_8 = p2e_fall_8 - 0.1e-9
let high_closed_time_8 = p2e_fall_8 + 0.15e-9
meas tran high_open_8 find yhigh at=$&high_open_time_8
meas tran high_closed_8 find yhigh at=$&high_closed_time_8
let reset_kick = larger(reset_kick, abs(high_closed_8 - high_open_8))
meas tran low_latch_8 find ylow at=$&p1e_fall_8
meas tran low_kicked_8 find ylow at=$&p1_fall_8
meas tran low_cm_8 find cm_low at=$&p1e_fall_8
let kick = larger(kick, abs(low_kicked_8 - low_latch_8))
let cm_error = larger(cm_error, abs(low_cm_8))
let low_open_time_8 = p2e_fall_8 - 0.1e-9
let low_closed_time_8 = p2e_fall_8 + 0.15e-9
meas tran low_open_8 find ylow at=$&low_open_time_8
meas tran low_closed_8 find ylow at=$&low_closed_time_8
let reset_kick = larger(reset_kick, abs(low_closed_8 - low_open_8))
meas tran select_on_8 when v(seln)=$&half rise=1 td=$&p1e_fall_8
meas tran selectb_on_8 when v(selnb)=$&half fall=1 td=$&p1e_fall_8
let delay_8 = (larger(select_on_8, selectb_on_8) - p1e_fall_8)*1e9
let delay_small = larger(delay_small, delay_8)
let overdrive_small = smaller(overdrive_small, abs(low_latch_8 - trip_low)*1e3)
meas tran output_8 when v(lo)=$&half fall=1 td=$&latch_rise_8
let comparator_small = larger(comparator_small, (output_8 - latch_rise_8)*1e9)
let slack = smaller(slack, (p2_rise_8 - output_8)*1e9)

* cycle 9: high above, code +1
meas tran p1e_fall_9 when v(p1e)=$&half fall=1 td=240.0n
meas tran latch_rise_9 when v(latch)=$&half rise=1 td=240.0n
meas tran p2_rise_9 when v(p2)=$&half rise=1 td=240.0n
meas tran p2e_fall_9 when v(p2e)=$&half fall=1 td=245.0n
meas tran p1_fall_9 when v(p1)=$&half fall=1 td=240.0n
let check_time_9 = p2_rise_9 + 5e-9
let window_end_9 = p1e_fall_9 + 11e-9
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
meas tran seln_peak_9 max v(seln) from=$&p1e_fall_9 to=$&window_end_9
meas tran selz_peak_9 max v(selz) from=$&p1e_fall_9 to=$&window_end_9
let wrong = wrong + ((((hi_9 gt half) ne 1) + ((lo_9 gt half) ne 1) + ((pos_9 gt half) ne 1) + ((zero_9 gt half) ne 0) + ((selp_9 gt half) ne 1) + ((selpb_9 gt half) ne 0) + ((seln_9 gt half) ne 0) + ((selnb_9 gt half) ne 1) + ((selz_9 gt half) ne 0) + ((selzb_9 gt half) ne 1) + (seln_peak_9 gt half) + (selz_peak_9 gt half)) gt 0)
meas tran high_latch_9 find yhigh at=$&p1e_fall_9
meas tran high_kicked_9 find yhigh at=$&p1_fall_9
meas tran high_cm_9 find cm_high at=$&p1e_fall_9
let kick = larger(kick, abs(high_kicked_9 - high_latch_9))
let cm_error = larger(cm_error, abs(high_cm_9))
let high_open_time_9 = p2e_fall_9 - 0.1e-9
let high_closed_time_9 = p2e_fall_9 + 0.15e-9
meas tran high_open_9 find yhigh at=$&high_open_time_9
meas tran high_closed_9 find yhigh at=$&high_closed_time_9
let reset_kick = larger(reset_kick, abs(high_closed_9 - high_open_9))
meas tran low_latch_9 find ylow at=$&p1e_fall_9
meas tran low_kicked_9 find ylow at=$&p1_fall_9
meas tran low_cm_9 find cm_low at=$&p1e_fall_9
let kick = larger(kick, abs(low_kicked_9 - low_latch_9))
let cm_error = larger(cm_error, abs(low_cm_9))
let low_open_time_9 = p2e_fall_9 - 0.1e-9
let low_closed_time_9 = p2e_fall_9 + 0.15e-9
meas tran low_open_9 find ylow at=$&low_open_time_9
meas tran low_closed_9 find ylow at=$&low_closed_time_9
let reset_kick = larger(reset_kick, abs(low_closed_9 - low_open_9))
meas tran select_on_9 when v(selp)=$&half rise=1 td=$&p1e_fall_9
meas tran selectb_on_9 when v(selpb)=$&half fall=1 td=$&p1e_fall_9
let delay_9 = (larger(select_on_9, selectb_on_9) - p1e_fall_9)*1e9
let delay_small = larger(delay_small, delay_9)
let overdrive_small = smaller(overdrive_small, abs(high_latch_9 - trip_high)*1e3)
meas tran output_9 when v(hi)=$&half rise=1 td=$&latch_rise_9
let comparator_small = larger(comparator_small, (output_9 - latch_rise_9)*1e9)
let slack = smaller(slack, (p2_rise_9 - output_9)*1e9)

* cycle 10: low below, code -1
meas tran p1e_fall_10 when v(p1e)=$&half fall=1 td=265.0n
meas tran latch_rise_10 when v(latch)=$&half rise=1 td=265.0n
meas tran p2_rise_10 when v(p2)=$&half rise=1 td=265.0n
meas tran p2e_fall_10 when v(p2e)=$&half fall=1 td=270.0n
meas tran p1_fall_10 when v(p1)=$&half fall=1 td=265.0n
let check_time_10 = p2_rise_10 + 5e-9
let window_end_10 = p1e_fall_10 + 11e-9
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
meas tran selp_peak_10 max v(selp) from=$&p1e_fall_10 to=$&window_end_10
meas tran selz_peak_10 max v(selz) from=$&p1e_fall_10 to=$&window_end_10
let wrong = wrong + ((((hi_10 gt half) ne 0) + ((lo_10 gt half) ne 0) + ((pos_10 gt half) ne 0) + ((zero_10 gt half) ne 0) + ((selp_10 gt half) ne 0) + ((selpb_10 gt half) ne 1) + ((seln_10 gt half) ne 1) + ((selnb_10 gt half) ne 0) + ((selz_10 gt half) ne 0) + ((selzb_10 gt half) ne 1) + (selp_peak_10 gt half) + (selz_peak_10 gt half)) gt 0)
meas tran high_latch_10 find yhigh at=$&p1e_fall_10
meas tran high_kicked_10 find yhigh at=$&p1_fall_10
meas tran high_cm_10 find cm_high at=$&p1e_fall_10
let kick = larger(kick, abs(high_kicked_10 - high_latch_10))
let cm_error = larger(cm_error, abs(high_cm_10))
let high_open_time_10 = p2e_fall_10 - 0.1e-9
let high_closed_time_10 = p2e_fall_10 + 0.15e-9
meas tran high_open_10 find yhigh at=$&high_open_time_10
meas tran high_closed_10 find yhigh at=$&high_closed_time_10
let reset_kick = larger(reset_kick, abs(high_closed_10 - high_open_10))
meas tran low_latch_10 find ylow at=$&p1e_fall_10
meas tran low_kicked_10 find ylow at=$&p1_fall_10
meas tran low_cm_10 find cm_low at=$&p1e_fall_10
let kick = larger(kick, abs(low_kicked_10 - low_latch_10))
let cm_error = larger(cm_error, abs(low_cm_10))
let low_open_time_10 = p2e_fall_10 - 0.1e-9
let low_closed_time_10 = p2e_fall_10 + 0.15e-9
meas tran low_open_10 find ylow at=$&low_open_time_10
meas tran low_closed_10 find ylow at=$&low_closed_time_10
let reset_kick = larger(reset_kick, abs(low_closed_10 - low_open_10))
meas tran select_on_10 when v(seln)=$&half rise=1 td=$&p1e_fall_10
meas tran selectb_on_10 when v(selnb)=$&half fall=1 td=$&p1e_fall_10
let delay_10 = (larger(select_on_10, selectb_on_10) - p1e_fall_10)*1e9
let delay_small = larger(delay_small, delay_10)
let overdrive_small = smaller(overdrive_small, abs(low_latch_10 - trip_low)*1e3)
meas tran output_10 when v(lo)=$&half fall=1 td=$&latch_rise_10
let comparator_small = larger(comparator_small, (output_10 - latch_rise_10)*1e9)
let slack = smaller(slack, (p2_rise_10 - output_10)*1e9)

* cycle 11: high below, code +0
meas tran p1e_fall_11 when v(p1e)=$&half fall=1 td=290.0n
meas tran latch_rise_11 when v(latch)=$&half rise=1 td=290.0n
meas tran p2_rise_11 when v(p2)=$&half rise=1 td=290.0n
meas tran p2e_fall_11 when v(p2e)=$&half fall=1 td=295.0n
meas tran p1_fall_11 when v(p1)=$&half fall=1 td=290.0n
let check_time_11 = p2_rise_11 + 5e-9
let window_end_11 = p1e_fall_11 + 11e-9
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
meas tran selp_peak_11 max v(selp) from=$&p1e_fall_11 to=$&window_end_11
meas tran seln_peak_11 max v(seln) from=$&p1e_fall_11 to=$&window_end_11
let wrong = wrong + ((((hi_11 gt half) ne 0) + ((lo_11 gt half) ne 1) + ((pos_11 gt half) ne 0) + ((zero_11 gt half) ne 1) + ((selp_11 gt half) ne 0) + ((selpb_11 gt half) ne 1) + ((seln_11 gt half) ne 0) + ((selnb_11 gt half) ne 1) + ((selz_11 gt half) ne 1) + ((selzb_11 gt half) ne 0) + (selp_peak_11 gt half) + (seln_peak_11 gt half)) gt 0)
meas tran high_latch_11 find yhigh at=$&p1e_fall_11
meas tran high_kicked_11 find yhigh at=$&p1_fall_11
meas tran high_cm_11 find cm_high at=$&p1e_fall_11
let kick = larger(kick, abs(high_kicked_11 - high_latch_11))
let cm_error = larger(cm_error, abs(high_cm_11))
let high_open_time_11 = p2e_fall_11 - 0.1e-9
let high_closed_time_11 = p2e_fall_11 + 0.15e-9
meas tran high_open_11 find yhigh at=$&high_open_time_11
meas tran high_closed_11 find yhigh at=$&high_closed_time_11
let reset_kick = larger(reset_kick, abs(high_closed_11 - high_open_11))
meas tran low_latch_11 find ylow at=$&p1e_fall_11
meas tran low_kicked_11 find ylow at=$&p1_fall_11
meas tran low_cm_11 find cm_low at=$&p1e_fall_11
let kick = larger(kick, abs(low_kicked_11 - low_latch_11))
let cm_error = larger(cm_error, abs(low_cm_11))
let low_open_time_11 = p2e_fall_11 - 0.1e-9
let low_closed_time_11 = p2e_fall_11 + 0.15e-9
meas tran low_open_11 find ylow at=$&low_open_time_11
meas tran low_closed_11 find ylow at=$&low_closed_time_11
let reset_kick = larger(reset_kick, abs(low_closed_11 - low_open_11))
meas tran select_on_11 when v(selz)=$&half rise=1 td=$&p1e_fall_11
meas tran selectb_on_11 when v(selzb)=$&half fall=1 td=$&p1e_fall_11
let delay_11 = (larger(select_on_11, selectb_on_11) - p1e_fall_11)*1e9
let delay_small = larger(delay_small, delay_11)
let overdrive_small = smaller(overdrive_small, abs(high_latch_11 - trip_high)*1e3)

* The selects wait for p2, so delay_1mv_ns is set by the non-overlap gap and the DAC gates once
* the comparators are ahead of p2. decision_slack_ns is how far ahead they are.

* quantizer supply current over the last eight cycles
meas tran quantizer_current avg i(vquant) from=110n to=310n
let quantizer_ua = -quantizer_current*1e6
let kick = kick*1e3

* Take the kick of the comparator that decides 1 mV from its threshold on its own. At a large input
* the adder's own p1 switch charge dominates the kick, and the code check needs it only near a
* threshold.
let near = larger(abs(high_kicked_0 - high_latch_0), abs(high_kicked_2 - high_latch_2))
let near = larger(near, larger(abs(high_kicked_4 - high_latch_4), abs(low_kicked_6 - low_latch_6)))
let near = larger(near, larger(abs(low_kicked_8 - low_latch_8), abs(high_kicked_9 - high_latch_9)))
let near = larger(near, larger(abs(low_kicked_10 - low_latch_10), abs(high_kicked_11 - high_latch_11)))
let kick_near = near*1e3
let reset_kick = reset_kick*1e3
let cm_error = cm_error*1e3
let threshold_high_mv = threshold_high*1e3
let threshold_low_mv = threshold_low*1e3
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "attenuation_high = $&attenuation_high"
echo "attenuation_low = $&attenuation_low"
echo "delay_1mv_ns = $&delay_small"
echo "delay_large_ns = $&delay_large"
echo "comparator_1mv_ns = $&comparator_small"
echo "decision_slack_ns = $&slack"
echo "large_input_mv = $&large_input"
echo "overdrive_1mv_mv = $&overdrive_small"
echo "kickback_mv = $&kick"
echo "kickback_threshold_mv = $&kick_near"
echo "reset_kick_mv = $&reset_kick"
echo "input_cm_error_mv = $&cm_error"
echo "quantizer_ua = $&quantizer_ua"
echo "wrong_decisions = $&wrong"
.endc
.end
