* Both integrators in p1, recovery from the kick of the plates that sample x1 and x2
.include {header}
.include {netlist}
.include {quantizer_netlist}

* supply, input, references and common modes through their source impedances
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VIN_SOURCE vin_source 0 {vcm}
RINP vin_source vinp 100
RINN vin_source vinn 100
VCM_SOURCE vcm_source 0 {vcm}
RCM vcm_source vcm 10
VCMO_SOURCE vcmo_source 0 {vcmo}
RCMO vcmo_source vcmo 10
VREFP_SOURCE vrefp_source 0 PWL(0 {vcm} 10n {vcm} 10.15n {vrefp})
RREFP vrefp_source vrefp 10
VREFN_SOURCE vrefn_source 0 PWL(0 {vcm} 10n {vcm} 10.15n {vrefn})
RREFN vrefn_source vrefn 10

* static lines: OTA CMFBs held in their p2 state, reset and minus select off, comparators tracking
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RHIGH high_source high 50
RLOW low_source low 50

* phases: a plus code at 10 ns in the first p2, p1 at 30.9 ns kicks x1 (and x2, still zero, takes
* x1's kick through the adders' top plates), the second p2 passes x1 to x2 with a zero code, and p1
* at 80.9 ns kicks x2. Each phase is held for about 24 ns, so that the recovery ends; the loop gives
* a phase about 11.5 ns.
{phases}

{bias}
{integ1}
{ota1}
{integ2}
{ota2}
{adders}
{quantizer}

* wires of the top level
{wires}

* capacitor-only nodes held for DC only
* 1 MOhm on OTA1's 8 pF summing nodes, 100 MOhm on OTA2's 0.4 pF ones and on both control nodes give
* time constants of microseconds, so the nodes float through the 105 ns run as in the loop.
VHOLD_SUM hold_sum 0 {vcm}
VHOLD_CONTROL1 hold_control1 0 0.7
VHOLD_CONTROL2 hold_control2 0 0.7
RHOLD_SUM1P sum1p hold_sum 1e6
RHOLD_SUM1N sum1n hold_sum 1e6
RHOLD_SUM2P sum2p hold_sum 1e8
RHOLD_SUM2N sum2n hold_sum 1e8
RHOLD_CONTROL1 xota1.control hold_control1 1e8
RHOLD_CONTROL2 xota2.control hold_control2 1e8

.control
* set each output common mode with its held control node
* The held control node leaves the common-mode loop open, so 0.3 mV of control moves the output
* common mode by 0.3 V: each search narrows in three sweeps, about 230 points of the whole loop.
dc VHOLD_CONTROL1 0.3 1.2 10m
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control1) when vocm={vcmo}
if control < 0
  echo "model_step_error: no control voltage gives OTA1's output common mode"
  quit 1
end
let low = control - 10m
let high = control + 10m
dc VHOLD_CONTROL1 $&low $&high 0.5m
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control1) when vocm={vcmo}
if control < 0
  echo "model_step_error: second search for OTA1's control voltage failed"
  quit 1
end
let low = control - 0.5m
let high = control + 0.5m
dc VHOLD_CONTROL1 $&low $&high 10u
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control1) when vocm={vcmo}
if control < 0
  echo "model_step_error: fine search for OTA1's control voltage failed"
  quit 1
end
alter VHOLD_CONTROL1 dc = $&control

dc VHOLD_CONTROL2 0.3 1.2 10m
let vocm = (v(x2p) + v(x2n)) / 2
let control = -1
meas dc control find v(hold_control2) when vocm={vcmo}
if control < 0
  echo "model_step_error: no control voltage gives OTA2's output common mode"
  quit 1
end
let low = control - 10m
let high = control + 10m
dc VHOLD_CONTROL2 $&low $&high 0.5m
let vocm = (v(x2p) + v(x2n)) / 2
let control = -1
meas dc control find v(hold_control2) when vocm={vcmo}
if control < 0
  echo "model_step_error: second search for OTA2's control voltage failed"
  quit 1
end
let low = control - 0.5m
let high = control + 0.5m
dc VHOLD_CONTROL2 $&low $&high 10u
let vocm = (v(x2p) + v(x2n)) / 2
let control = -1
meas dc control find v(hold_control2) when vocm={vcmo}
if control < 0
  echo "model_step_error: fine search for OTA2's control voltage failed"
  quit 1
end
alter VHOLD_CONTROL2 dc = $&control

* run both p1 kicks
tran 10p 105n
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let cm1 = (v(x1p) + v(x1n)) / 2
let cm2 = (v(x2p) + v(x2n)) / 2
set wr_singlescale
set wr_vecnames
wrdata model_hold.txt x1 x2 cm1 cm2
quit 0
.endc
.end
