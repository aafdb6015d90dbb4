* First integrator in p2, DAC step response
.include {header}
.include {netlist}

* supply, input and common modes through their source impedances
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VIN_SOURCE vin_source 0 {vcm}
RINP vin_source vinp 100
RINN vin_source vinn 100
VCM_SOURCE vcm_source 0 {vcm}
RCM vcm_source vcm 10
VCMO_SOURCE vcmo_source 0 {vcmo}
RCMO vcmo_source vcmo 10

* references start on VCM, step to a full DAC code at 40 ns and back by 10 mV at 100 ns
VREFP_SOURCE vrefp_source 0 PWL(0 {vcm} 40n {vcm} 40.15n {vrefp} 100n {vrefp} 100.15n {vrefp_small})
RREFP vrefp_source vrefp 10
VREFN_SOURCE vrefn_source 0 PWL(0 {vcm} 40n {vcm} 40.15n {vrefn} 100n {vrefn} 100.15n {vrefn_small})
RREFN vrefn_source vrefn 10

* static p2 levels of the clock, DAC and reset lines
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
{levels}

{bias}
{integ1}
{ota1}

* x1 loads of the top level in p2: wires and the open samplers of integ2 and both adders
{wires}
{samplers}

* capacitor-only nodes held for DC only
* Resistive holds replace the noise bench's 1 TH inductors, which stop the transient on a time step
* too small. 1 MOhm on the 8 pF summing nodes and 100 MOhm on the control node give time constants
* of microseconds, so the nodes float through the step as in p2, and keep the junction leakage at
* 85 C from moving x1 by more than millivolts.
VHOLD_SUM hold_sum 0 {vcm}
VHOLD_CONTROL hold_control 0 0.7
RHOLD_SUMP sump hold_sum 1e6
RHOLD_SUMN sumn hold_sum 1e6
RHOLD_CONTROL xota.control hold_control 1e8

.control
* set the output common mode with the held control node
dc VHOLD_CONTROL 0.3 1.2 5m
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control) when vocm={vcmo}
if control < 0
  echo "model_step_error: no control voltage gives the output common mode"
  quit 1
end
let low = control - 5m
let high = control + 5m
dc VHOLD_CONTROL $&low $&high 20u
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control) when vocm={vcmo}
if control < 0
  echo "model_step_error: fine search for the control voltage failed"
  quit 1
end
alter VHOLD_CONTROL dc = $&control

* step the DAC
tran 10p 160n
let x1 = v(x1p) - v(x1n)
set wr_singlescale
set wr_vecnames
wrdata model_step.txt x1
quit 0
.endc
.end
