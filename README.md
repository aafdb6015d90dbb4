# Spradel

Spradel is the baseband ADC modulator of one Bluetooth receiver channel on SKY130. It is a second-order
switched-capacitor sigma-delta modulator with a low-distortion feedforward loop and a three-level
quantizer. It samples at 40 MHz and converts a 500 kHz band at an oversampling ratio of 40, from a 1.71 to
1.89 V supply over -40 to 85 C, with a 0.6 V differential reference. Full scale is a 0.6 V differential
peak. Every block is a hand-written transistor netlist on the SKY130 PDK, and the control logic is
SystemVerilog mapped to sky130_fd_sc_hd cells.

```
              u (weight 1)
 VINP ──┬──────────────────────────────────────────────┐
 VINN   │                                              ▼
        │   ┌──────────┐ x1 ┌──────────┐ x2    ┌──────────────┐ y  ┌───────────┐ HI, LO  ┌──────────┐
        └──►│ integ1   ├─┬─►│ integ2   ├──────►│ adder x2     ├───►│ quantizer ├───┬────►│ control  ├──► DOUT1, DOUT0
            │ OTA1     │ │  │ OTA2     │  w 4  │ ±0.5 VREF    │    │ 2 comps   │   │     │ logic    │
            └──────────┘ │  └──────────┘       └──────────────┘    └───────────┘   │     └──────────┘
                 ▲       └──────────── w 8 ────────────▲                            │
                 └──────────── SELP, SELN, SELZ ◄────── dac ◄────────────────────────┘
   clkgen: CLK ──► P1, P1E, P2, P2E (and complements), LATCH, STORE, REGCLK  bias: VBP, VBPC, VBNC, VBN
```

The input reaches the quantizer through the passive adder with unity signal transfer, so both
integrators carry only shaped quantization noise. With a1 = 1/4, a2 = 1, c1 = 8 and c2 = 4 the noise
transfer is (1 - z^-1)^2.

## Results

The figures come from run O, `bash .ci/run` on a clean clone of commit a65b5c3 with an empty HOME, on
2026-12-26. It ended SIGNOFF PASS for the drawn first integrator (`signoff/integ1.toml`) and SIGNOFF OPEN
for the modulator (`signoff/spradel.toml`), with every failure on the pending list, and exit 0. The
commits after it change the README, doc/, a comment of the threshold bench, the order of the project's
own rows in `signoff/spradel.toml` and `signoff/pending`.
OTA1 and the first integrator are drawn, and every row whose bench simulates them uses their extracted
netlists (capacitance only); "extracted" below means that. Every other block is its schematic: a
transistor-level netlist with junction areas and estimated wire loads. The sky130_fd_sc_hd cells of
the clock generator, the quantizer, the DAC selects, the control logic and the reset drivers are
simulated in every bench from their own layouts as Magic extracts them, with junction areas and
in-cell wiring. The model rows run the error-budget model with parameters from block simulations of
the extracted first integrator at each corner.

| Row | Limit | Typical (tt) | Worst corner or sample | Source | Status |
|---|---|---|---|---|---|
| Whole modulator, -6 dBFS sine, in-band SNDR (sine_sndr) | ≥ 60 dB, tt | 65.68 dB | tt only | extracted | met |
| DC error at -3 dBFS, 200 cycles (dc_error) | ≤ 2 % | 0.28, 0.28 % | 0.28 % | extracted | met |
| First-integrator peak swing, -3 dBFS (swing_m3dbfs) | ≤ 35 % | 19.3, 19.0 % | 20.8 % (ff_cold) | extracted | met |
| First-integrator peak swing, zero input (swing_zero) | ≤ 35 % | 24.7 % | 25.1 % (ff_cold) | extracted | met |
| Peak swing, zero input, 6 mismatch samples (swing_zero_mismatch) | ≤ 35 % | | 24.3 % | extracted | met |
| Peak swing, -3 dBFS, 6 mismatch samples of each sign (swing_m3dbfs_mismatch) | ≤ 35 % | | 20.1 % | extracted | met |
| Total power, -3 dBFS input of either sign (power) | ≤ 3.5 mW, tt | 3.437, 3.433 mW | tt only | extracted | met |
| In-band thermal noise at 85 C, estimate from .noise plus kT/C (noise) | ≤ 50 uVrms | 24.0 uVrms | 25.5 uVrms (ff_cold) | extracted | met |
| OTA1 DC gain over ±0.3 V (ota1_gain) | ≥ 60 dB | 63.7 dB | 62.8 dB (ss_hot) | extracted | met |
| OTA2 DC gain over ±0.3 V (ota2_gain) | ≥ 60 dB | 66.3 dB | 65.4 dB (ss_hot) | schematic | met |
| OTA1 phase margin, p2 and p1 (ota1_pm, ota1_pm_hold) | ≥ 60 deg | 67.7, 71.2 deg | 62.6 deg (ff_cold), 68.9 deg (ff_cold) | extracted | met |
| OTA2 phase margin, p2 and p1 (ota2_pm, ota2_pm_hold) | ≥ 60 deg | 72.2, 78.2 deg | 68.6 deg (ff_cold), 75.8 deg (ss_cold) | schematic | met |
| Start-up after a supply ramp (startup) | ≤ 2 us | 0.83 us | 1.00 us (ss_hot) | extracted | met |
| OTA2 gain over ±0.45 V (project row ota2_gain_wide) | ≥ 60 dB | 63.8 dB | 60.9 dB (ss_hot) | schematic | met |
| Comparator threshold sigma at the input, 30 samples, offsets stored (threshold_high_sigma, threshold_low_sigma) | ≤ 3 mV | 2.65, 2.56 mV | 2.65 mV (tt); 2.13, 1.93 mV at ss_cold | schematic | met |
| Comparator thresholds at the input (threshold_high, threshold_low) | 285 to 315 mV | ±302.3 mV | ±303.8 mV (ff_cold) | schematic | met |
| INT_RST after the rising p1e (reset_release_delay) | ≤ 1 ns | 0.45 ns | 0.67 ns (ss_cold) | extracted | met |
| INT_RST after p2 and p2e fall (reset_release_after_p2, _p2e) | ≥ 0 ns | 1.02, 1.24 ns | 0.80, 1.00 ns (ff_cold) | extracted | met |
| Levels within 1 mV of their running values after the release (release_step) | ≤ 1 mV | | 4.1 mV (ss_hot), 3.9 mV (ff_cold) | extracted | unmet, pending |
| Decision to DAC select, 1 mV at the comparator (decision_delay) | ≤ 2.5 ns | 1.64 ns | 2.34 ns (ss_cold) | extracted | met |
| Clock non-overlap (clock_gap) | ≥ 0.3 ns | 0.61 ns | 0.47 ns (ff_cold) | schematic | met |
| Register clock distance from either edge of p2 (register_clock_margin) | ≥ 3 ns | 4.93 ns | 3.69 ns (ss_cold) | schematic | met |
| Input and DAC switch on-resistance (switch_ron_wide) | ≤ 300 Ohm | 92 Ohm | 175 Ohm (ss_cold) | schematic | met |
| DAC reference short and select errors (dac_reference_short, dac_select_errors) | 0 | 0 | 0 | schematic | met |
| Drawn OTA1 alone, DC gain over ±0.3 V (ota1_gain_drawn, `signoff/integ1.toml`) | ≥ 60 dB | 63.7 dB | 62.8 dB (ss_hot) | extracted | met |
| Peak SNDR in 500 kHz, model (sndr_peak) | ≥ 68 dB | 68.00 dB | 67.26 dB (ss_hot); 67.69 (ss_cold), 68.06 (ff_cold) | model, extracted first integrator | unmet, pending |
| In-band NTF of the capacitor ratios against (1 - z^-1)^2 (project row ntf_inband) | ±1 dB | -0.003 dB | -0.31 dB (ff_cold), +0.30 dB (ss_hot, ss_cold) | model, netlist capacitors | met |
| Model against transistors on first-integrator swing, -3 dBFS (swing_agreement) | ≤ 10 % | 0.14, 0.15 % | 0.47 % (ss_hot) | model against extracted | met |
| Control logic testbench failures, unknowns after reset (logic_failures, logic_reset_unknowns) | 0 | 0, 0 | RTL only | Icarus | met |
| Control logic routed, DRC violations (flow_violations) | 0 | 0 | | OpenROAD | met |
| Control logic setup and hold slack, slow and fast, 5 % derate (flow_setup, flow_hold) | ≥ 0 ns | | 0.737 ns (slow), 0.106 ns (fast) | OpenROAD | met |

The swing and DC-error rows run at dcin = 0 and ±0.4243 V, the power row at ±0.4243 V with the supply
taken on the VDD pin. With the
extracted first integrator, x1 drifts by about 0.8 mV a microsecond at tt with a zero input, an offset
that the symmetric schematic does not have, so a lone code fires every 1.5 us or so, and each code
moves x1 by one DAC step, a quarter of full scale, as the offsets of the mismatch samples do. The noise
row is an estimate from .noise of the closed p2 loop across Cs1 plus kT/C, because ngspice has no
periodic noise analysis. The bench also prints the in-band flicker noise of OTA1 (11.3 uVrms at tt,
11.5 at ff_cold, run O), which no row judges and the model carries. Rows that are not met, and parts
not built yet, stand in `signoff/pending` with their reasons and best figures. OTA1 draws about 1.2 mA
in its branches (the plan had 0.8 mA), because each fold sink must carry more than the whole tail for a
full-scale DAC step to leave its cascode on, and the two stored-offset comparators draw about 98 uA
each, so the power row has 0.06 mW left. Of the 3.437 mW that run N read at tt and +0.4243 V, before the
reset hold chain lost two flip-flops (4 uW), OTA1 takes 2.19 mW,
OTA2 0.49 mW, the quantizer 0.36 mW, the clock generator with the switch gates that it drives
0.22 mW, the bias 0.10 mW, the DAC selects and the control logic 0.05 mW and the references 0.03 mW
(the supply split by block on the swing deck and averaged from 1.5 to 3.5 us, one run outside CI). With its input pair at half its length, OTA1 holds 62.8 dB at ss_hot, under the
stack repair's aim of 63 dB (listed in `signoff/pending`) and over the 60 dB row.

![Spectrum of the transistor-level sine at typical](doc/sine_spectrum_tt.png)

The spectrum is the output of the sine bench at typical (run O, extracted first integrator), written by
`benches/sine_post.py`: 1024 output codes after 64 settling cycles, Hann window, tone at bin 3
(117.2 kHz). Run O reads 65.68 dB. One record of 1024 codes holds only eight in-band noise bins, so a
reading moves by a few dB from record to record. The post script therefore replays the run through the
model cycle by cycle (see the error-budget model below). In run O every one of the 909 codes that lie
clear of the thresholds equals the model quantizer's decision, x1, x2 and the quantizer input follow
the model within 1.1, 2.1 and 2.2 mV, taking those residuals out of the codes gives 65.81 dB, the model
alone reads 64.65 dB on the run's own input, and 32 dithered model repeats of that input read 68.5 dB
on average with a spread of 2.7 dB (64.6 to 75.5 dB). Run N, on the circuit with four hold stages,
read 69.12 dB. The model's row (sndr_peak) averages noise seeds over records of 2^15 codes instead.
`make sine` makes the plot again.

## Error-budget model

`spradel/model.py` runs the loop as its difference equations: two delaying integrators, the
feedforward sum and the three-level quantizer. Each error is added where it acts: kT/C of Cs1, Cs2 and
the adder units, OTA thermal and flicker noise from the noise bench, finite gain as integrator leakage,
linear settling and slew of each stage in p2, the kick of the plates that sample x1 and x2 in p1 and
each OTA's recovery from it, the kick that x1's plates pass to x2 through the adders' top plates,
capacitor ratios, an offset on each threshold and jitter on the input sampling. The coefficients come
from the cap_mim_m3_1 instances of the netlist that the run simulates, with the kit's area capacitance
and edge term, so a wrong capacitor in a netlist moves the figures.

The model bench (`benches/model.py`) runs at each corner on the extracted first integrator. It steps
the first integrator in p2 by a full code and by a small code (`benches/model_step.sp`), and the second
integrator by a 150 mV and a 10 mV x1 sample (`benches/model_step2.sp`), each loaded as the top level
loads it in p2. From each pair of steps it takes the stage's effective gain, its slew rate and the
time constant of the small step's tail. A third deck (`benches/model_hold.sp`) runs both integrators,
both adders and the quantizer through two cycles with held phases. It takes each output's kick when p1
connects the sampling plates, as a fraction of the held output, with the slew rate and time constant
of its recovery, and the kick that x2 takes from x1's plates while x2 holds zero. The model applies
each kick and the part left at the end of p1 to the x1 and x2 that the adder and the second
integrator sample. The bench then runs the noise bench and sweeps the model: three tones (64.7, 159.9
and 374.8 kHz), both thresholds moved 3 sigma inward and outward, 21 amplitudes from -6 to -1 dBFS,
four noise seeds a point, 2^15 codes and a Blackman-Harris window. The peak SNDR is the worst over
tones and threshold pairs of the best amplitude. The threshold sigma is the larger of the two
comparator mismatch rows at each corner that they run (2.64 mV at tt, 2.13 mV at ss_cold), and
2.64 mV at ss_hot and ff_cold, where they do not run. Clock jitter is taken as 5 ps rms, because no
bench measures it.

| Corner | Peak SNDR | Stage | Effective gain | p2 time constant | p2 slew | p2 step error | p1 kick | p1 time constant | p1 slew | Left after p1 | Cross kick, left after p1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.00 dB | 1 | 49.4 dB | 0.61 ns | 128 V/us | 0.01 mV | 0.45 | 3.79 ns | 42 V/us | 0.26 mV | |
| | | 2 | 58.0 dB | 1.01 ns | 64 V/us | 0.03 mV | 0.43 | 2.58 ns | 41 V/us | 0.43 mV | 0.262, 1.87 mV |
| ss_cold | 67.69 dB | 1 | 49.9 dB | 1.27 ns | 89 V/us | 0.49 mV | 0.48 | 3.91 ns | 38 V/us | 0.57 mV | |
| | | 2 | 58.5 dB | 1.44 ns | 57 V/us | 0.08 mV | 0.44 | 3.06 ns | 27 V/us | 0.42 mV | 0.271, 2.95 mV |
| ss_hot | 67.26 dB | 1 | 49.9 dB | 1.48 ns | 105 V/us | 0.78 mV | 0.44 | 4.04 ns | 34 V/us | 0.64 mV | |
| | | 2 | 59.2 dB | 1.68 ns | 56 V/us | 0.77 mV | 0.44 | 3.02 ns | 23 V/us | 0.82 mV | 0.260, 4.16 mV |
| ff_cold | 68.06 dB | 1 | 48.7 dB | 1.25 ns | 150 V/us | 0.00 mV | 0.46 | 2.50 ns | 49 V/us | 0.05 mV | |
| | | 2 | 57.8 dB | 1.07 ns | 78 V/us | 0.01 mV | 0.43 | 1.88 ns | 106 V/us | 0.09 mV | 0.265, 0.36 mV |

Figures of run O. Stage 1 is the extracted first integrator, stage 2 the second integrator's
schematic. The effective gain lumps the OTA's gain with the capacitor ratio. The p2 step error is the
large step (a full code into the first integrator, a 150 mV x1 sample into the second) against its
final value at the end of p2. The p1 kick is the fraction of the held output that the sampling plates
take when p1 rises, and the part left after p1 is the recovery's error 10.1 ns later for an output of
about 150 mV. The cross kick is the peak that x2 takes from x1's plates, as a fraction of x1, and what
is left of it at the end of p1 for 149 mV of x1.

The row is met at tt (68.00 dB) and ff_cold (68.06 dB) and missed by 0.31 dB at ss_cold and by
0.74 dB at ss_hot, the worst (run O). The worst case is always the 159.9 kHz tone. At that tone the
three-level quantizer's error carries the tone's third harmonic, which lands at 479.7 kHz, near the
band edge where the NTF shapes least, so the ideal loop with the netlist's capacitors peaks there at
only 68.70 dB at tt and 68.93 dB at ss_hot, against 70 to 71 dB at the other two tones.
`scripts/sndr_budget.py` reruns the model from a bench log with each error term alone and with the
terms added in turn. On the ss_hot figures of run O it gives:

| Added in turn | Peak SNDR | Step |
|---|---|---|
| ideal loop | 68.93 dB | |
| jitter | 68.35 dB | -0.58 dB |
| threshold offsets, ±3 sigma | 68.22 dB | -0.13 dB |
| thermal noise | 67.84 dB | -0.37 dB |
| flicker noise | 67.92 dB | +0.08 dB |
| gain, settling and kicks | 67.56 dB | -0.37 dB |

Jitter alone is far below every other term, but any noise breaks the noiseless loop's idle patterns,
which are worth a few tenths of a dB at this tone. The four seeds of one point spread by about 1 dB,
so the four-seed figure itself moves by a few tenths of a dB: on the same figures the script's own
seeds give 67.56 dB where the bench's gave 67.26 dB. No term can be bought with OTA current, because
the power row leaves 0.06 mW. The thermal term is mostly OTA1's own noise across Cs1 in p2, whose largest
sources are its folding sinks (about 60 % of that noise power at tt, 85 C), and the flicker term is
OTA1's too. Halving OTA1's input pair length at the same gate area cut them from 21.2 to 19.3 uV and
from 15.5 to 11.3 uV (noise bench, tt at 85 C, extracted); longer or degenerated sinks cost OTA1's phase
margin or OTA2's gain over ±0.45 V, whose bias they share, and were kept out (doc/failures.md, "OTA1,
p2 noise"). The row stands in `signoff/pending` with these figures.

`make threshold-sweep` reruns the model's peak rule over the nominal threshold, from 0.45 to 0.60 of
the reference, with a threshold sigma of 3 mV and the stage figures of a model bench run at tt
(`scripts/threshold_sweep.py`). Run on the tt figures of the circuit before the offset storage (the
stage figures of run L with the cross kick), it read:

| Threshold | Worst peak SNDR | Worst case | Ideal loop at 159.9 kHz |
|---|---|---|---|
| 0.450 | 66.67 dB | 159.9 kHz, narrowed, -5.50 dBFS | 68.02 dB |
| 0.475 | 67.71 dB | 64.7 kHz, narrowed, -1.75 dBFS | 68.73 dB |
| 0.500 | 67.89 dB | 159.9 kHz, narrowed, -2.75 dBFS | 68.74 dB |
| 0.525 | 67.91 dB | 159.9 kHz, widened, -4.25 dBFS | 68.54 dB |
| 0.550 | 67.18 dB | 159.9 kHz, widened, -4.75 dBFS | 68.44 dB |
| 0.575 | 66.30 dB | 159.9 kHz, widened, -4.75 dBFS | 67.24 dB |
| 0.600 | 65.50 dB | 159.9 kHz, widened, -4.00 dBFS | 67.10 dB |

The thresholds are built at 0.5, the nearest value that whole 25 fF pieces give (threshold = 2 Ct/Cu,
with Ct two pieces and Cu eight); 0.5 and 0.525 differ by less than the seeds' spread.

The swing bench's post script checks the model against the transistors on every -3 dBFS run. It
replays the recorded input and codes through the model's first integrator, with the coefficients of
that run's netlist and the effective reference and input offset fitted to the run, and compares the
peak swing. It also predicts each cycle's x1, x2 and quantizer input from the recorded states (x1 and
x2 within 10 % of their peaks, the quantizer input within 0.05 of the reference after one fitted scale),
and checks each recorded code against the model's decision wherever the quantizer input lies more than
3 sigma plus kickback from a threshold. A failed cycle check prints the figure as 100 % or more. The
effective reference and offset are fitted over whole cycles, from one end of p1 to the next, because
switch charge and the hold phase move x1 by about 0.1 mV each cycle, which over the 200-cycle replay
adds up as an input offset does. In run O the model agrees within 0.47 % at every corner and both
signs (0.14 and 0.16 % at tt), and every cycle check passes.

The sine bench's post script replays its run through the model the same way, cycle by cycle, and prints
the worst misses beside the SNDR: x1, x2 and the quantizer input against the model's prediction from
the recorded states, the codes that differ from the model quantizer away from the thresholds, the SNDR
with the integrators' residuals taken out, and the noiseless model's SNDR of the run's own input with
the mean and spread of 32 dithered repeats. Run O's figures are given beside its spectrum above.

`make model-sweep` runs the model over -80 to 0 dBFS in 1 dB steps with 2^16 codes, four seeds a point
and a 160.5 kHz tone (bin 263), at the typical figures, outside CI (`scripts/model_sweep.py`). Run on
the tt figures of run O (its model bench log at tt), without threshold offsets, it peaks at 67.6 dB at
-4 dBFS, reads 64.4 dB at -10 dBFS and 58.7 dB at -1 dBFS, and crosses 0 dB near -68.5 dBFS, a dynamic
range of about 68 dB. At 0 dBFS the loop overloads (37.3 dB, x2 peaking at 4.0 of the reference).
The model bench, and the ntf bench (`benches/ntf.py`), which reads the same capacitors without
simulating, print the in-band gain of the NTF that the netlist's capacitor ratios give, against
(1 - z^-1)^2, at the frequency where the two differ most (ntf_deviation_db). The project row ntf_inband
holds the ntf bench's figure within ±1 dB. The adder's x2 and x1 weights are square 200 fF units while the u
weight is built of 25 fF pieces, so c1 and c2 move with the kit's edge term by -3.3 to +3.6 % over the
cap corners, and the NTF by -0.31 to +0.30 dB. The planted netlist slip for the model, one x2 unit
missing on each side of the adder (`tests/faults/adder_x2_unit_missing.patch`), sets c2 to 3.0 and the
NTF 2.2 to 2.8 dB high. Its [[fault]] entry is judged on ntf_inband, because a fault counts as caught
only where the clean row passes and sndr_peak is not met at every corner.

## Control logic

`make logic` runs the control logic's testbench and reset test in Icarus (`tb/`, run by
`benches/logic.sh`). The testbench compares DOUT and INT_RST with its own reference model 1 ps after
every p1e, REGCLK and RST_N edge, 4,315 checks, with the reset released at 49 points of the cycle and
within 2 to 50 ps of each clock edge, and random decisions from a fixed seed. The reset test holds the
decisions unknown while RST_N is low and counts unknown outputs after reset, on the RTL and on the
mapped netlist with the kit's cell models. Its planted fault (`tests/faults/logic_hold_short.patch`)
releases INT_RST one p1e early, and the testbench counts 365 failures.

`make flow` places and routes the logic with the PDK's stock OpenROAD flow (platform sky130hd, in
`build/flow/`) from the same Yosys netlist that the transistor benches simulate, and times the routed
design at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with its
extracted parasitics and a 5 % derate. It takes about a minute. The constraints (`flow/spradel_ctrl.sdc`)
place REGCLK's rise 4.0 ns after p1e falls, let the decisions arrive up to 2.5 ns after p1e falls, and
ask INT_RST to settle before p2 rises. The 1 ns release after p1e is judged on transistors
(reset_release_delay), because the flip-flop alone takes 1.2 ns at the slow Liberty corner, which lies
outside the specified supply and temperature range. Note that the flow adds input, output and clock
buffers, so the routed netlist is not exactly the simulated one.

## Datasheet

`doc/datasheet.md` is generated from a sign-off run by `scripts/datasheet.py`, with its plots from
`scripts/datasheet_plots.py` and the area from `scripts/area.py`. Run `make plots BUILD=build/signoff`
and then `make datasheet BUILD=build/signoff RUN=O COMMIT=a65b5c3 DATE=2026-12-26`, naming the run, its
commit and its date, which the datasheet states in place of any folder. Each fails on a missing or
unread input, and the generator fails without the run's name, commit or date. Drawn cells are given at
their layout areas, and every other block is estimated from its netlist's devices and the kit cells'
Liberty areas and marked so. The SNDR-against-amplitude plot takes the `sndr_amplitude.txt` that the
model bench writes in each corner's folder (the worst tone and threshold pair, -60 to -1 dBFS) and marks
the transistor sine at -6 dBFS. The committed datasheet and its plots come from run O.

## Set-up

The project needs ngspice, Yosys, Magic and netgen, Python 3 with the packages in `requirements.txt`
(and KLayout's Python module for `make layout-png`), the SKY130 PDK under `$PDK_ROOT`, and the `signoff`
command, which is the project's sign-off tool. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the transistor-level sine conversion at typical, which writes its spectrum to
`doc/sine_spectrum_tt.png`:

    make sine

Run the tests of the measurement code, the loop and the control-logic mapping:

    make test

`bash .ci/run` installs the Python packages in a virtual environment, builds the control logic, draws
and extracts the drawn cells (`make ctrl layout extract`), runs the tests and then `signoff run` on every
configuration in `signoff/`. The drawn block's configuration runs beside the modulator's, and its
output is printed after the modulator's.

## Run time

A whole-modulator transient costs about 5.3 s of CPU per clock cycle with eight runs at once (run O),
about a third more than on an idle core, with the transient step capped at 0.1 ns, because coarser
steps spoil the output code. Device evaluation takes about 78 % of it, and the kit cells hold 640 of the 904
transistors. Over 60 cycles at tt
this setting gives the codes of a 0.05 ns run at a ten times tighter relative tolerance, with x1 within
0.066 mV (doc/failures.md, "whole modulator, step cap"). The decks hold RST_N
for 0.75 us, so that the CMFB loops have settled from the operating point when the loop starts. The swing
bench runs 233 cycles and the sine bench 1121.

Run O took 7234 s (121 minutes, from 07:40:56 to 09:41:30) for the whole of `.ci/run` on 8 cores,
over the 100-minute aim and at the 120-minute limit of CI. The rows of
`signoff/spradel.toml` took 6900 s and its five planted faults 176 s, and the drawn-block
configuration ran beside them (205 s of OTA bench). The rows are bound by CPU: their runs add up to
903 minutes on eight workers, of which the 30 swing runs take 618 (about 20 minutes each), the sine
run 100, the start-up bench 60, the 64 threshold runs 60, the model bench 23, the OTA benches 25 and the
decision bench 10. The sine run alone is the longest, so it starts first, and the rows cannot end before
it. Run N, on the commit before the hold chain and the threshold bench were cut, took 6437 s for the
rows and 83 minutes for the sine run, whose circuit differs only by two flip-flops, so the machine ran
about a fifth slower in run O and the cuts do not show in its total. The sine run's time-out is
150 minutes and the swing runs' 60 minutes. Starting every run at once does not fit: each whole-modulator ngspice run holds about
900 MB. The whole-modulator runs alone cost about 13 CPU-hours with eight at once, so CI cannot reach
30 minutes on 8 cores with these rows.

## Corner crossings

`make crossings` runs the short block benches once, outside CI, at the crossings that the supply and
temperature ranges allow beyond the four sign-off corners: fast and hot at low supply (ff_hot_low, ff,
1.71 V, 85 C) and the passives against the transistors (ss_passives_low with low resistors and
capacitors, ff_passives_high with high ones). Slow and cold is a sign-off corner. Every case runs, and
the target names the failed ones at the end.

| Bench | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|
| ota1 gain, margins p2 / p1 (extracted) | 60.1 dB, 68.1 / 73.7 deg | 63.3 dB, 68.2 / 74.5 deg | 63.1 dB, 67.4 / 69.8 deg |
| ota2 gain ±0.3 V / ±0.45 V | 62.8 / 54.8 dB | 65.8 / 60.3 dB | 65.7 / 64.1 dB |
| decision delay, wrong decisions (extracted first integrator) | 1.56 ns, 0 | 2.31 ns, 0 | 1.28 ns, 0 |
| thresholds | ±306.8 mV | ±302.3 mV | ±302.3 mV |
| clock gap, register margin | 0.54, 4.45 ns | 0.89, 5.30 ns | 0.46, 4.29 ns |
| latch reset before STORE falls, STORE fall before p1 rises | 0.64, 0.37 ns | 1.06, 0.61 ns | 0.56, 0.32 ns |
| switch on-resistance | 115 Ohm | 169 Ohm | 55 Ohm |

OTA2's gain over ±0.45 V misses 60 dB at ff_hot_low, where the bias current rises by 45% and lifts the
fold nodes. Its shorter input pair, which lets it recover the adders' kick within p1, took about 2 dB
of that case. The case stands in `signoff/pending`. OTA1 holds 60 dB at every crossing, with 0.1 dB to
spare at ff_hot_low since its input pair was shortened, and at ff_hot_low OTA1 and OTA2 over ±0.3 V
(62.8 dB) miss the stack repair's 63 dB aim, which is listed too (ota_gain_aim_ff_hot_low). Each
figure comes from one run of the block's own bench at the crossing (`signoff sim scripts/crossings.toml
BENCH --corner C`), outside CI, on a local build of commit c0883f5.

## Layout

The first integrator is drawn: OTA1 with its switched-capacitor CMFB (`layout/ota1.tcl`) and Cs1,
Ci1 and their switches (`layout/integ1.tcl`). Each script places the kit's own device generators and
wires them by hand; `layout/draw.tcl` holds the few drawing procedures that both share. `make layout`
writes the GDS under `build/layout/`, and `make extract` extracts each cell with Magic (capacitance
only, merged parallel devices) into `build/extracted/`, in the port order of the schematic.

| Cell | Area | Drawn |
|---|---|---|
| ota1 | 19,503 um² | core rows of fingers (w per finger and m fingers as the schematic states them), each pair in a common-centroid order with end dummies and its own guard ring; CMFB switches and 10 x 10 um MIM capacitors beside the core |
| integ1 | 46,409 um² | 20 MIM units of 1 pF (4 of Cs1, 16 of Ci1) in 4 rows of 5, Cs1 in the centre column so that both share one centroid, a ring of 22 shorted dummies, and the 15 switches in one row with guard rings |

Areas are the bounding boxes that run O's sign-off reports, in which the extraction found 2.26 pF of
wiring capacitance in integ1 and 2.63 pF in ota1, summed over their nets. The input pair's row holds
48 fingers of 18.75/0.5 um a side. `signoff/integ1.toml` signs off the two drawn cells alone: DRC in the
kit's KLayout deck and Magic's full rules, LVS with netgen against the netlists, extraction, and OTA1's
DC gain over ±0.3 V on the extracted netlist at the four corners (62.8 dB worst, at ss_hot, limit
60 dB), with the bias generator's schematic as the bench's fixture. It ends SIGNOFF PASS in run O. Its
planted fault, `tests/faults/integ1_reference_swapped.patch`, draws the P-side minus-one DAC switch to
VREFP instead of VREFN in the layout script, and LVS catches it. In `signoff/spradel.toml` both cells
have their layouts, so every row that simulates them uses the extracted netlists, with no estimated
wire loads.

![First integrator layout](doc/layout_integ1.png)

![OTA1 layout](doc/layout_ota1.png)

`make layout-png` draws these pictures from the GDS with KLayout.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: bias, OTAs, integrators, adder, comparator, quantizer, DAC, clock generator, transmission gates and the top level `spradel.spice`, which includes the blocks made of kit cells so that signoff gives those cells their extracted views |
| `rtl/` | `spradel_ctrl.sv`, the output register and reset sequencing |
| `layout/` | Magic scripts of the drawn cells (ota1, integ1), their shared drawing procedures and the extraction script |
| `scripts/` | Yosys mapping of the control logic and its conversion to a SPICE netlist, the extracted-netlist port order, the layout pictures, the corner-crossing configuration, the datasheet, its plots and the area estimate, the model sweeps against amplitude and threshold, the peak SNDR budget |
| `benches/` | ngspice decks and their post scripts, one per bench of `signoff/spradel.toml`; the ota1 and ota2 decks share the circuit and analyses of `ota_loop.inc`, and `logic.sh` runs the logic testbenches |
| `spradel/` | Python measurement code and model: bitstream reading, SNDR, swing and DC error, the ideal loop, the error-budget model and its agreement with the transistors |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `tb/` | the control logic's testbench and reset test |
| `flow/` | settings, constraints and timing script of the control logic's place and route; `make flow` runs it in `build/flow/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |

## Operation

The clock generator makes two non-overlapping phases from CLK. In p1 (CLK high) the first integrator
samples the input on Cs1 (2 pF), the second samples x1, and the adders track u, x1 and x2 with their
comparator-side plates floating. The comparators latch when the early phase p1e falls. In p2 the
shared Cs1 bottom plates go to VREFP, VREFN or both to VCM (zero), selected straight from the
comparator outputs, and both integrators transfer their charge, while the adders hold the comparator
inputs on VCM and the comparators store their own offsets. Every switched-capacitor plate has a
driven common mode in each phase: the adder plates return to VCM (u) or VCMO (x1, x2) in p2, and the
Cs2 bottom plates to VCMO. The output register samples the code
in the middle of p2 (REGCLK), so DOUT changes once per cycle and is stable in the middle of p1.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VINP, VINN | input | 0.40 V common mode, ±0.3 V each at full scale |
| VREFP, VREFN | input | 0.70 V and 0.10 V |
| CLK | input | 40 MHz |
| RST_N | input | asynchronous reset, active low |
| DOUT1, DOUT0 | output | two's complement code: 01 = +1, 00 = 0, 11 = -1 |

### Quantizer

Each threshold has its own adder and comparator. The adder's threshold plates (two 25 fF pieces against
the eight pieces of u) swing by the reference between the phases, so the thresholds sit at ±0.5 of the
reference, ±300 mV at the modulator input, by capacitor count at every corner. The comparator is two
resistor-loaded preamplifier stages (gain 12.5 to 13.7 together) and an nfet latch, each stage coupled
to the next through MIM capacitors. While STORE is high, from p2 rising until just before p1e rises,
the far plates of those capacitors are held on their bias with both comparator inputs on VCM, so each
stage's offset is stored every cycle. What remains is the latch offset over the preamplifier gain and
the mismatch of the storage switches' charge: 2.6 mV sigma at the input at tt and 2.1 mV at ss_cold,
untrimmed. The storage is part of every cycle and is not a trim.

| Clock | High | Use |
|---|---|---|
| LATCH | p1e falling to p2e falling | latch evaluates; an output latch holds the decision for the DAC until LATCH falls |
| STORE | p2 rising to just before p1e rising | offset storage; the latch resets as it rises |

The clock generator makes both from P1E, P2E and a phase memory of two NOR gates. The latch resets
while the storage switches are still on, so its reset edge cannot kick the stored levels, and the
adder's own top-plate switch charge, taken when p2e falls, is stored with the offsets. Each comparator
draws about 98 uA at tt (decision bench, run O).

While INT_RST is high, the summing nodes are held on VCM, the two outputs of each OTA are shorted
together and the DAC is held at zero, so each Ci keeps its operating common-mode voltage with no
differential charge. INT_RST falls on the second rising p1e after RST_N rises, at the start of p1, where
p2 and p2e are already low. The loop therefore starts with a whole p2, no code is dropped, and DOUT is
valid from the first REGCLK edge after INT_RST falls. Hold RST_N low for at least 1 us after the supply
is up, so that the bias and the common-mode loops have settled.
