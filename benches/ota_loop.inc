* Loop-gain, phase-margin and DC-gain bench around a folded-cascode OTA, shared by the ota1 and ota2
* decks. The deck sets ci, cs, cm_load and vdac, places Xota, and sets bench (and, for a second gain
* span besides +-0.3 V, wide and wide_figure; for one configuration only, configs) in a .control
* block before this file.

* configuration, 1 for the integrating phase p2, 0 for the hold phase p1
.param phase2=1
.param g2={phase2*vdd} g2b={(1-phase2)*vdd} g1={(1-phase2)*vdd} g1b={phase2*vdd}

* supplies and levels
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 1
Vota VDD VDDOTA 0
Vbiasmeter VDD VDDBIAS 0
Vcmo_source CMOSOURCE 0 0.6
Rcmo CMOSOURCE VCMO 10k
Ccmo VCMO 0 2p
Vcm_source CMSOURCE 0 0.4
Rcm CMSOURCE VCM 10
Vdac_source DACSOURCE 0 {vdac}
Rdac DACSOURCE DAC 10
Vpark_source PARKSOURCE 0 0.6
Rpark PARKSOURCE PARK 10

* CMFB clocks, 40 MHz, 150 ps edges
* The phase of the configuration rests at t=0 and after the last pulse, so the operating point and
* the end of the transient both see the configuration's clock levels.
Vp1 P1SOURCE 0 PULSE({g1} {g1b} 0.3n 150p 150p 11.9n 25n 40)
Vp1b P1BSOURCE 0 PULSE({g1b} {g1} 0.3n 150p 150p 11.9n 25n 40)
Vp2 P2SOURCE 0 PULSE({g2} {g2b} 0n 150p 150p 12.5n 25n 40)
Vp2b P2BSOURCE 0 PULSE({g2b} {g2} 0n 150p 150p 12.5n 25n 40)
Rp1 P1SOURCE P1 50
Rp1b P1BSOURCE P1B 50
Rp2 P2SOURCE P2 50
Rp2b P2BSOURCE P2B 50

* static switch gates of the configuration
Vs2 S2SOURCE 0 {g2}
Vs2b S2BSOURCE 0 {g2b}
Vs1 S1SOURCE 0 {g1}
Vs1b S1BSOURCE 0 {g1b}
Rs2 S2SOURCE S2 50
Rs2b S2BSOURCE S2B 50
Rs1 S1SOURCE S1 50
Rs1b S1BSOURCE S1B 50

* device under test
Xbias VDDBIAS 0 VBP VBPC VBNC VBN bias

* loop break at the gates, differential
* Voltage and current are injected in turn and combined after Middlebrook, since the gate
* capacitance is not small against the summing-node capacitance.
Vbreak GATEP SUMB DC 0 AC 0.5
Ebreak GATEN SUMA GATEP SUMB -1
Iinject_b 0 GATEP DC 0 AC 0
Iinject_a 0 GATEN DC 0 AC 0

* integrator network, one side each
.subckt side SUM OUT VCM DAC PARK S2 S2B S1 S1B VDD ci=8p cs=2p cm_load=1.6p
XCi SUM OUT sky130_fd_pr__cap_mim_m3_1 w={sqrt(ci*5e14)} l={sqrt(ci*5e14)}
Cbottom_ci OUT 0 {ci*0.02}
XMtopN SUM S2 TOP 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtopP SUM S2B TOP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMresetN TOP S1 VCM 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMresetP TOP S1B VCM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCs TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w={sqrt(cs*5e14)} l={sqrt(cs*5e14)}
Cbottom_cs BOTTOM 0 {cs*0.02}
XMdacN BOTTOM VDD DAC 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMdacP BOTTOM 0 DAC VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
* adder capacitance, on the output in p1 only
XMadderN OUT S1 ADDER 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMadderP OUT S1B ADDER VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMadderparkN ADDER S2 PARK 0 sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMadderparkP ADDER S2B PARK VDD sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
Cadder ADDER PARK {cm_load}
Cw_out OUT 0 20f
.ends side
Xsidea SUMA OUTP VCM DAC PARK S2 S2B S1 S1B VDD side ci={ci} cs={cs} cm_load={cm_load}
Xsideb SUMB OUTN VCM DAC PARK S2 S2B S1 S1B VDD side ci={ci} cs={cs} cm_load={cm_load}

* capacitor-only nodes held
* Off-switch and junction leakage reaches a nanoampere, which would drag a node held only through
* 1 TOhm by volts in DC. Each node therefore also has a bench switch that is closed at t=0, so in
* the operating point, DC and AC runs, and opens 1 ns into the settling transient.
* Each hold is a coarse source plus a trim source, so the settled value passes as a small
* difference and keeps its digits.
Vhold_suma COARSESUMA 0 0.4
Vhold_sumb COARSESUMB 0 0.4
Vhold_control COARSECONTROL 0 0.7
Vtrim_suma HOLDSUMA COARSESUMA 0
Vtrim_sumb HOLDSUMB COARSESUMB 0
Vtrim_control TRIMCONTROL COARSECONTROL 0
* The operating point, AC and DC runs keep the output CM on VCMO by closing this bench loop on the
* held control node, since the output CM moves by volts for a millivolt of control and the held
* transient value alone would leave it tens of millivolts off. Its gain is zero in the searches and
* the transient.
Ecm_sense OUTCM 0 VOL='(V(OUTP) + V(OUTN)) / 2 - 0.6'
Ecm_loop HOLDCONTROL TRIMCONTROL OUTCM 0 0
Rhold_suma SUMA HOLDSUMA 1T
Rhold_sumb SUMB HOLDSUMB 1T
Rhold_control xota.CONTROL HOLDCONTROL 1T
Vrelease RELEASE 0 PWL(0 1 1n 1 1.1n 0)
Shold_suma SUMA HOLDSUMA RELEASE 0 holdsum
Shold_sumb SUMB HOLDSUMB RELEASE 0 holdsum
Shold_control xota.CONTROL HOLDCONTROL RELEASE 0 holdcontrol
.model holdsum sw vt=0.5 vh=0.1 ron=1meg roff=1e16
.model holdcontrol sw vt=0.5 vh=0.1 ron=10k roff=1e16

.control
set num_threads=1
set errors = 0

* gain spans, the DC sweep reaching 60 mV past the widest
set spans = 0.3
let sweep_limit = 0.36
if $?wide
  set spans = ( 0.3 $wide )
  let sweep_limit = $wide + 0.06
end
set limit = "$&sweep_limit"

* report zero gain and margin from a broken operating point, so that its rows fail
echo "bench_error = 1" > bench_error.txt
echo "dc_gain_db = 0" >> bench_error.txt
echo "pm_deg = 0" >> bench_error.txt
echo "pm_hold_deg = 0" >> bench_error.txt
if $?wide_figure
  echo "$wide_figure = 0" >> bench_error.txt
end
echo "* figures" > figures.txt

* configurations, the integrating phase p2 (1) and the hold phase p1 (0)
if $?configs = 0
  set configs = ( 1 0 )
end
foreach config $configs
  alterparam phase2=$config
  reset
  echo "$bench: configuration phase2=$config, checking the held nodes"

  * check that the holds set the operating point
  * A capacitor-only node without its hold sends every operating point through gmin and source
  * stepping into a transient, which kept a broken bench running for many minutes, so stop at once.
  op
  let hold_error = abs(v(SUMA) - v(HOLDSUMA)) + abs(v(SUMB) - v(HOLDSUMB))
  let hold_error = hold_error + abs(v(xota.CONTROL) - v(HOLDCONTROL))
  if hold_error > 0.01
    echo "$bench: the operating point leaves the held nodes $&hold_error V off their holds"
    shell cat bench_error.txt
    quit
  end

  * search the control voltage for the output CM, coarse to fine
  * Start the transient near the settled CM, or the CM step at the output moves the summing nodes
  * through Ci. Take the last crossing: a low control voltage can also give 0.6 V with the OTA off.
  set search_low = 0.4
  set search_high = 1.0
  foreach search_step 0.01 2e-4 4e-6
    dc Vhold_control $search_low $search_high $search_step
    let vocm_start = (v(OUTP) + v(OUTN)) / 2
    let start_control = -1
    meas dc start_control find v(COARSECONTROL) when vocm_start=0.6 cross=last
    if start_control < 0
      echo "$bench: no control voltage from $search_low to $search_high V gives the output CM"
      shell cat bench_error.txt
      quit
    end
    let window_low = start_control - 2 * $search_step
    let window_high = start_control + 2 * $search_step
    set search_low = "$&window_low"
    set search_high = "$&window_high"
  end
  set start = "$&start_control"
  alter Vhold_control dc = $start
  echo "$bench: starting control voltage $start, settling the CMFB"

  * settle the CMFB, 40 clock cycles and then 150 ns at rest in the phase
  tran 50p 1150n 0 50p
  let t_end = length(time) - 1
  let settled_suma = v(SUMA)[t_end]
  let settled_sumb = v(SUMB)[t_end]
  let settled_control = v(xota.CONTROL)[t_end]
  let cmfb_vocm = (v(OUTP)[t_end] + v(OUTN)[t_end]) / 2
  let trim_suma = settled_suma - 0.4
  let trim_sumb = settled_sumb - 0.4
  let trim_control = settled_control - $start
  set trim_suma = "$&trim_suma"
  set trim_sumb = "$&trim_sumb"
  set trim_control = "$&trim_control"
  set cmfb_vocm = "$&cmfb_vocm"
  echo "$bench: settled summing nodes $&settled_suma $&settled_sumb, control $&settled_control"
  echo "$bench: output CM from the SC CMFB $cmfb_vocm"
  if abs(cmfb_vocm - 0.6) > 0.02
    echo "$bench: SC CMFB output CM off VCMO"
    let e = $errors + 1
    set errors = "$&e"
  end

  * hold the settled values for DC and AC
  alter Vtrim_suma dc = $trim_suma
  alter Vtrim_sumb dc = $trim_sumb
  alter Vtrim_control dc = $trim_control
  alter @Ecm_loop[gain] = 1
  op
  let vocm_op = (v(OUTP) + v(OUTN)) / 2
  let vod_op = v(OUTP) - v(OUTN)
  let idd_ota = -i(Vota) * 1e6
  let idd_bias = -i(Vbiasmeter) * 1e6
  set vocm = "$&vocm_op"
  set idd = "$&idd_ota"
  set idd_bias = "$&idd_bias"
  echo "$bench: operating point output CM $vocm, differential $&vod_op, OTA $idd uA, bias $idd_bias uA"
  if abs(vocm_op - 0.6) > 0.02
    echo "$bench: output CM off VCMO"
    let e = $errors + 1
    set errors = "$&e"
  end

  * loop gain, voltage injection
  ac dec 40 1k 10G
  let loop_voltage = -(v(SUMB) - v(SUMA)) / (v(GATEP) - v(GATEN))
  set voltage_plot = $curplot

  * loop gain, current injection
  alter @Vbreak[acmag] = 0
  alter @Iinject_b[acmag] = 0.5
  alter @Iinject_a[acmag] = -0.5
  ac dec 40 1k 10G
  let returned = i(Vbreak) - i(Ebreak)
  let loop_current = returned / (1 - returned)
  let loop_voltage = {$voltage_plot}.loop_voltage
  let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
  alter @Vbreak[acmag] = 0.5
  alter @Iinject_b[acmag] = 0
  alter @Iinject_a[acmag] = 0
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * write the loop curve, loop_phase2_1.txt or loop_phase2_0.txt
  * The braces keep ngspice from reading ".txt" as part of the variable name.
  set wr_singlescale
  set wr_vecnames
  wrdata loop_phase2_{$config}.txt loop_db loop_phase
  unset wr_singlescale
  unset wr_vecnames

  let ugf = -1
  let phase_at_ugf = -1000
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
  if ugf < 0 or phase_at_ugf < -999
    echo "$bench: no unity-gain crossing"
    let e = $errors + 1
    set errors = "$&e"
  end
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  set pm = "$&pm"
  set ugf = "$&ugf_mhz"
  echo "$bench: loop crosses at $ugf MHz with $pm degrees"

  * DC transfer through the broken loop, coarse and then over the span
  * Tighten the tolerances for the sweep: at the default reltol the point-to-point error is as large
  * as the output step, and the derivative turns to noise.
  option reltol=1e-6 vntol=1e-9 abstol=1e-15
  dc Vbreak -5m 5m 10u
  let vod = v(OUTP) - v(OUTN)
  let low = 1
  let high = -1
  meas dc low find v(GATEP) when vod=-$limit
  meas dc high find v(GATEP) when vod=$limit
  if low > 0.5 or high < -0.5
    echo "$bench: output does not span the range"
    let e = $errors + 1
    set errors = "$&e"
    let low = -1m
    let high = 1m
  end
  let low = low - v(SUMB)[0]
  let high = high - v(SUMB)[0]
  let step = (high - low) / 200
  set low = "$&low"
  set high = "$&high"
  set step = "$&step"
  dc Vbreak $low $high $step
  let vod = v(OUTP) - v(OUTN)
  let vid = v(GATEP) - v(GATEN)
  let gain = deriv(vod) / deriv(vid)
  let vocm_error = abs((v(OUTP) + v(OUTN)) / 2 - 0.6)
  foreach span $spans
    let from_break = 1
    let to_break = -1
    meas dc from_break find v(v-sweep) when vod=-$span
    meas dc to_break find v(v-sweep) when vod=$span
    let gain_min = -1
    let cm_drift = -1
    if from_break < 0.5 and to_break > -0.5
      set from_break = "$&from_break"
      set to_break = "$&to_break"
      meas dc gain_min min gain from=$from_break to=$to_break
      meas dc cm_drift max vocm_error from=$from_break to=$to_break
    end
    if gain_min <= 0
      echo "$bench: no DC gain over +-$span V"
      let e = $errors + 1
      set errors = "$&e"
      let gain_min = 1
    end
    let gain_db = db(gain_min)
    let cm_drift_mv = cm_drift * 1000
    if $span = 0.3
      set gain_narrow = "$&gain_db"
    else
      set gain_wide = "$&gain_db"
    end
    echo "$bench: minimum gain over +-$span V $&gain_db dB, output CM within $&cm_drift_mv mV of VCMO"
  end

  option reltol=1e-3 vntol=1e-6 abstol=1e-12

  * record the figures of the configuration
  if $config = 1
    echo "dc_gain_db = $gain_narrow" >> figures.txt
    if $?wide_figure
      echo "$wide_figure = $gain_wide" >> figures.txt
    end
    echo "pm_deg = $pm" >> figures.txt
    echo "ugf_mhz = $ugf" >> figures.txt
    echo "vocm = $vocm" >> figures.txt
    echo "cmfb_vocm = $cmfb_vocm" >> figures.txt
    echo "ota_idd_ua = $idd" >> figures.txt
    echo "bias_idd_ua = $idd_bias" >> figures.txt
  else
    echo "pm_hold_deg = $pm" >> figures.txt
    echo "dc_gain_hold_db = $gain_narrow" >> figures.txt
    echo "ugf_hold_mhz = $ugf" >> figures.txt
    echo "vocm_hold = $vocm" >> figures.txt
    echo "cmfb_vocm_hold = $cmfb_vocm" >> figures.txt
  end
end

* print the figures only from a clean run
* The log check reads run.log in the run folder, where signoff writes ngspice's output.
if $errors > 0
  shell cat bench_error.txt
else
  shell sh -c "grep -q -e 'singular matrix' -e 'Transient op' run.log && cat bench_error.txt || cat figures.txt"
end
.endc
