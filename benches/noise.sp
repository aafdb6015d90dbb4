* First integrator in p2, noise across Cs1
.include {header}
.include {netlist}

* supply, references, input and common modes through their source impedances
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VREFP_SOURCE vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 10
VREFN_SOURCE vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn 10
VIN_SOURCE vin_source 0 DC {vcm} AC 1
RINP vin_source vinp 100
RINN vin_source vinn 100
VCM_SOURCE vcm_source 0 {vcm}
RCM vcm_source vcm 10
VCMO_SOURCE vcmo_source 0 {vcmo}
RCMO vcmo_source vcmo 10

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
* A 1 TH inductor is a DC short and an open circuit above a millihertz, and it makes no noise, where
* a resistive hold would add noise or let junction leakage move the node.
VHOLD_SUM hold_sum 0 {vcm}
VHOLD_CONTROL hold_control 0 0.7
LHOLD_SUMP sump hold_sum 1e12
LHOLD_SUMN sumn hold_sum 1e12
LHOLD_CONTROL xota.control hold_control 1e12
{bottom_hold}

* differential voltage across Cs1, sensed without load or noise
ESENSEP csp 0 xi1.topp xi1.botp 1
ESENSEN csn 0 xi1.topn xi1.botn 1

* copies of the sampling and integrating capacitors for their values
{probes}

.control
* set the output common mode with the held control node
dc VHOLD_CONTROL 0.3 1.2 5m
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control) when vocm={vcmo}
if control < 0
  echo "noise_error: no control voltage gives the output common mode"
  quit 1
end
let low = control - 5m
let high = control + 5m
dc VHOLD_CONTROL $&low $&high 20u
let vocm = (v(x1p) + v(x1n)) / 2
let control = -1
meas dc control find v(hold_control) when vocm={vcmo}
if control < 0
  echo "noise_error: fine search for the control voltage failed"
  quit 1
end
alter VHOLD_CONTROL dc = $&control
op

* check the operating point
let vocm_op = (v(x1p) + v(x1n)) / 2
let vod_op = v(x1p) - v(x1n)
let vcs_op = v(csp) - v(csn)
echo "operating_point: vocm $&vocm_op vod $&vod_op vcs $&vcs_op"
if abs(vocm_op - {vcmo}) > 0.02
  echo "noise_error: output common mode off VCMO"
  quit 1
end
if abs(vod_op) > 0.01
  echo "noise_error: differential output off zero"
  quit 1
end

* capacitor values
ac lin 1 1meg 1meg
let cs1 = mag(i(VPROBE_CS1)) / (2 * pi * 1e6)
let ci1 = mag(i(VPROBE_CI1)) / (2 * pi * 1e6)
let cs2 = mag(i(VPROBE_CS2)) / (2 * pi * 1e6)
echo "capacitors: $&cs1 $&ci1 $&cs2"

* noise across Cs1
noise v(csp,csn) VIN_SOURCE dec 40 1k 100g
print onoise_total
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_{code}.txt onoise_spectrum
quit 0
.endc
.end
