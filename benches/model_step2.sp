* Second integrator, transfer of a sampled x1 step in p2
.include {header}
.include {netlist}

* supply, x1 and common modes through their source impedances
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VX1P_SOURCE x1p_source 0 PWL(0 {vcmo} 5n {vcmo} 5.15n {x1p_large} 55n {x1p_large} 55.15n {x1p_small})
RX1P x1p_source x1p 100
VX1N_SOURCE x1n_source 0 PWL(0 {vcmo} 5n {vcmo} 5.15n {x1n_large} 55n {x1n_large} 55.15n {x1n_small})
RX1N x1n_source x1n 100
VCM_SOURCE vcm_source 0 {vcm}
RCM vcm_source vcm 10
VCMO_SOURCE vcmo_source 0 {vcmo}
RCMO vcmo_source vcmo 10

* static p2 levels of OTA2's CMFB and the reset
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
RHIGH high_source high 50
RLOW low_source low 50

* integ2's phases: sample in p1, transfer at 10.9 ns, sample again, transfer the small step at 60.9 ns
* Each p2 is held for 39 ns, so that the step settles fully; the loop gives p2 about 11.5 ns.
VP1 p1_source 0 PWL(0 {vdd} 10.2n {vdd} 10.3n 0 50.9n 0 51n {vdd} 60.2n {vdd} 60.3n 0)
RP1 p1_source p1 50
VP1B p1b_source 0 PWL(0 0 10.2n 0 10.3n {vdd} 50.9n {vdd} 51n 0 60.2n 0 60.3n {vdd})
RP1B p1b_source p1b 50
VP1E p1e_source 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 50.7n 0 50.8n {vdd} 60n {vdd} 60.1n 0)
RP1E p1e_source p1e 50
VP1EB p1eb_source 0 PWL(0 0 10n 0 10.1n {vdd} 50.7n {vdd} 50.8n 0 60n 0 60.1n {vdd})
RP1EB p1eb_source p1eb 50
VP2 p2_source 0 PWL(0 0 10.9n 0 11n {vdd} 50.2n {vdd} 50.3n 0 60.9n 0 61n {vdd})
RP2 p2_source p2 50
VP2B p2b_source 0 PWL(0 {vdd} 10.9n {vdd} 11n 0 50.2n 0 50.3n {vdd} 60.9n {vdd} 61n 0)
RP2B p2b_source p2b 50
VP2E p2e_source 0 PWL(0 0 10.7n 0 10.8n {vdd} 50n {vdd} 50.1n 0 60.7n 0 60.8n {vdd})
RP2E p2e_source p2e 50
VP2EB p2eb_source 0 PWL(0 {vdd} 10.7n {vdd} 10.8n 0 50n 0 50.1n {vdd} 60.7n {vdd} 60.8n 0)
RP2EB p2eb_source p2eb 50

{bias}
{integ2}
{ota2}

* x2 loads of the top level in p2: wires and the open x2 samplers of both adders
{wires}
{samplers}

* capacitor-only nodes held for DC only
* 100 MOhm on the 0.4 pF summing nodes and on the control node give time constants of tens of
* microseconds, so the nodes float through the 100 ns run as in the loop.
VHOLD_SUM hold_sum 0 {vcm}
VHOLD_CONTROL hold_control 0 0.7
RHOLD_SUMP sump hold_sum 1e8
RHOLD_SUMN sumn hold_sum 1e8
RHOLD_CONTROL xota.control hold_control 1e8

.control
* set the output common mode with the held control node
dc VHOLD_CONTROL 0.3 1.2 5m
let vocm = (v(x2p) + v(x2n)) / 2
let control = -1
meas dc control find v(hold_control) when vocm={vcmo}
if control < 0
  echo "model_step_error: no control voltage gives the output common mode"
  quit 1
end
let low = control - 5m
let high = control + 5m
dc VHOLD_CONTROL $&low $&high 20u
let vocm = (v(x2p) + v(x2n)) / 2
let control = -1
meas dc control find v(hold_control) when vocm={vcmo}
if control < 0
  echo "model_step_error: fine search for the control voltage failed"
  quit 1
end
alter VHOLD_CONTROL dc = $&control

* transfer the two x1 samples
tran 10p 100n
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata model_step2.txt x2
quit 0
.endc
.end
