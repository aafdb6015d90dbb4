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

The figures come from run L, `bash .ci/run` on a clean clone of commit 6e6843d with an empty HOME, on
2026-12-25 (the commits after it change only the README, doc/ and `signoff/pending`). It ended SIGNOFF
PASS for the drawn first integrator (`signoff/integ1.toml`) and SIGNOFF OPEN for the modulator
(`signoff/spradel.toml`), with every failure on the pending list, and exit 0. OTA1 and the first
integrator are drawn, and every row whose bench simulates them uses their extracted netlists
(capacitance only); "extracted" below means that. Every other block is its schematic: a
transistor-level netlist with junction areas and estimated wire loads. The model rows run the
error-budget model with parameters from block simulations of the extracted first integrator at each
corner.

| Row | Limit | Typical (tt) | Worst corner or sample | Source | Status |
|---|---|---|---|---|---|
| Whole modulator, -6 dBFS sine, in-band SNDR (sine_sndr) | ≥ 60 dB, tt | 64.5 dB | tt only | extracted | met |
| DC error at -3 dBFS, 200 cycles (dc_error) | ≤ 2 % | 0.28, 0.28 % | 0.28 % | extracted | met |
| First-integrator peak swing, -3 dBFS (swing_m3dbfs) | ≤ 35 % | 19.8, 20.4 % | 20.4 % (tt) | extracted | met |
| First-integrator peak swing, zero input (swing_zero) | ≤ 35 % | 24.5 % | 24.7 % (ff_cold) | extracted | met |
| Peak swing, zero input, 6 mismatch samples (swing_zero_mismatch) | ≤ 35 % | | 24.5 % | extracted | met |
| Peak swing, -3 dBFS, 6 mismatch samples of each sign (swing_m3dbfs_mismatch) | ≤ 35 % | | 20.3 % | extracted | met |
| Total power (power) | ≤ 3.5 mW, tt | 3.39 mW | tt only | extracted | met |
| In-band thermal noise at 85 C, estimate from .noise plus kT/C (noise) | ≤ 50 uVrms | 25.8 uVrms | 27.6 uVrms (ff_cold) | extracted | met |
| OTA1 DC gain over ±0.3 V (ota1_gain) | ≥ 60 dB | 65.3 dB | 64.5 dB (ss_hot) | extracted | met |
| OTA2 DC gain over ±0.3 V (ota2_gain) | ≥ 60 dB | 66.3 dB | 65.3 dB (ss_hot) | schematic | met |
| OTA1 phase margin, p2 and p1 (ota1_pm, ota1_pm_hold) | ≥ 60 deg | 71.4, 74.8 deg | 67.6 deg (ff_cold), 73.3 deg (ff_cold) | extracted | met |
| OTA2 phase margin, p2 and p1 (ota2_pm, ota2_pm_hold) | ≥ 60 deg | 72.3, 78.2 deg | 68.6 deg (ff_cold), 75.8 deg (ss_cold) | schematic | met |
| Start-up after a supply ramp (startup) | ≤ 2 us | 0.82 us | 0.98 us (ss_cold) | extracted | met |
| OTA2 gain over ±0.45 V (project row ota2_gain_wide) | ≥ 60 dB | 63.7 dB | 60.8 dB (ss_hot) | schematic | met |
| Comparator threshold sigma at the input, 30 samples (threshold_high_sigma, threshold_low_sigma) | ≤ 15 mV | 11.9, 11.6 mV | 11.9 mV (tt); 10.1, 10.2 mV at ss_cold | schematic | met |
| Comparator thresholds at the input (threshold_high, threshold_low) | 345 to 375 mV | ±357.8 mV | ±354.8 mV (ss_hot) | schematic | met |
| INT_RST after the rising p1e (reset_release_delay) | ≤ 1 ns | 0.29 ns | 0.45 ns (ss_cold) | extracted | met |
| INT_RST after p2 and p2e fall (reset_release_after_p2, _p2e) | ≥ 0 ns | 1.04, 1.26 ns | 0.79, 0.97 ns (ff_cold) | extracted | met |
| Levels within 1 mV of their running values after the release (release_step) | ≤ 1 mV | | 6.1 mV (ss_hot), 2.1 mV (ff_cold) | extracted | unmet, pending |
| Decision to DAC select, 1 mV at the comparator (decision_delay) | ≤ 2.5 ns | 1.65 ns | 2.39 ns (ss_cold) | extracted | met |
| Clock non-overlap (clock_gap) | ≥ 0.3 ns | 0.70 ns | 0.53 ns (ff_cold) | schematic | met |
| Register clock distance from either edge of p2 (register_clock_margin) | ≥ 3 ns | 4.59 ns | 3.68 ns (ff_cold) | schematic | met |
| Input and DAC switch on-resistance (switch_ron_wide) | ≤ 300 Ohm | 92 Ohm | 175 Ohm (ss_cold) | schematic | met |
| DAC reference short and select errors (dac_reference_short, dac_select_errors) | 0 | 0 | 0 | schematic | met |
| Drawn OTA1 alone, DC gain over ±0.3 V (ota1_gain_drawn, `signoff/integ1.toml`) | ≥ 60 dB | 65.3 dB | 64.5 dB (ss_hot) | extracted | met |
| Peak SNDR in 500 kHz, model (sndr_peak) | ≥ 68 dB | 65.3 dB | 65.3 dB (ff_cold) | model, extracted first integrator | unmet, pending |
| In-band NTF of the capacitor ratios against (1 - z^-1)^2 (project row ntf_inband) | ±1 dB | -0.01 dB | -0.38 dB (ff_cold), +0.34 dB (ss_hot, ss_cold) | model, netlist capacitors | met |
| Model against transistors on first-integrator swing, -3 dBFS (swing_agreement) | ≤ 10 % | 0.25, 0.17 % | 0.31 % (ss_hot) | model against extracted | met |
| Control logic testbench failures, unknowns after reset (logic_failures, logic_reset_unknowns) | 0 | 0, 0 | RTL only | Icarus | met |
| Control logic routed, DRC violations (flow_violations) | 0 | 0 | | OpenROAD | met |
| Control logic setup and hold slack, slow and fast, 5 % derate (flow_setup, flow_hold) | ≥ 0 ns | | 0.758 ns (slow), 0.103 ns (fast) | OpenROAD | met |

The swing and DC-error rows run at dcin = 0 and ±0.4243 V, the power row at 0.4243 V. With a zero input
the schematic loop of run F stayed idle with a zero code (0 % swing). With the extracted first
integrator, x1 drifts by about 0.8 mV a microsecond at tt with a zero input, an offset that the
symmetric schematic does not have, so a lone code fires every 1.5 us or so, and each code moves x1 by
one DAC step, a quarter of full scale, as the offsets of the mismatch samples do. The noise row is an
estimate from .noise of the closed p2 loop across Cs1 plus kT/C, because ngspice has no periodic noise
analysis. The bench also prints the in-band flicker noise of OTA1 (15.5 uVrms at tt, 16.5 at ff_cold,
run L), which no row judges. Rows that are not met, and parts not built yet, stand in `signoff/pending` with
their reasons and best figures. OTA1 draws about 1.2 mA in its branches (the plan had 0.8 mA), because
each fold sink must carry more than the whole tail for a full-scale DAC step to leave its cascode on;
that raised the power from 2.66 to 3.39 mW. With its NMOS cascodes widened, OTA1 holds 64.5 dB at
ss_hot, over the repair's aim of 63 dB at the four corners, and 61.6 dB at the fast, hot, low-supply
crossing, under that aim but over the 60 dB row.

![Spectrum of the transistor-level sine at typical](doc/sine_spectrum_tt.png)

The spectrum is the output of the sine bench at typical (run L, extracted first integrator), written by
`benches/sine_post.py`: 1024 output codes after 64 settling cycles, Hann window, tone at bin 3
(117.2 kHz). The in-band floor rises with frequency, from -87 dBc at bins 5 and 6 to -69 dBc near the
band edge, as the loop shapes it. Run L reads 64.5 dB (run K, on the same netlists, 64.2 dB) against 68.7 dB in run J. Between the two, OTA1's
NMOS cascodes were widened and OTA2's input pair shortened and its tail raised; a one-corner run of the
OTA2 change on a local build read 64.5 dB, and earlier one-corner runs outside CI read 67.3 and
68.3 dB. Which change moved the reading has not been isolated. One record of 1024 codes holds only eight
in-band noise bins, so a reading moves by about 2 dB from record to record: the model with run I's
typical-corner figures, run offline on 300 such records at -6 dBFS, read 67.0 dB on average and 60.8 dB
at the lowest. Runs G, H and I, on OTA1's earlier sizes, read 60.7, 60.6 and 57.9 dB with a flat
in-band floor near -67 dBc: a full-scale DAC step cut one of OTA1's fold cascodes off, which left an
error cubic in the step at the end of p2 (doc/failures.md, "OTA1, large steps"). The model's row
(sndr_peak) averages noise seeds over records of 2^15 codes instead.
`make sine` makes the plot again.

## Error-budget model

`spradel/model.py` runs the loop as its difference equations: two delaying integrators, the
feedforward sum and the three-level quantizer. Each error is added where it acts: kT/C of Cs1, Cs2 and
the adder units, OTA thermal and flicker noise from the noise bench, finite gain as integrator leakage,
linear settling and slew of each stage in p2, the kick of the plates that sample x1 and x2 in p1
and each OTA's recovery from it, capacitor ratios, an offset on each threshold and jitter on the input
sampling. The coefficients come from the cap_mim_m3_1 instances of the netlist that the run simulates,
with the kit's area capacitance and edge term, so a wrong capacitor in a netlist moves the figures.

The model bench (`benches/model.py`) runs at each corner on the extracted first integrator. It steps
the first integrator in p2 by a full code and by a small code (`benches/model_step.sp`), and the second
integrator by a 150 mV and a 10 mV x1 sample (`benches/model_step2.sp`), each loaded as the top level
loads it in p2. From each pair of steps it takes the stage's effective gain, its slew rate and the
time constant of the small step's tail. A third deck (`benches/model_hold.sp`) runs both integrators,
both adders and the quantizer through two cycles with held phases, and takes each output's kick when
p1 connects the sampling plates, as a fraction of the held output, with the slew rate and time
constant of its recovery. The model applies the kick and the part left at the end of p1 to the x1 and
x2 that the adder and the second integrator sample. It then runs the noise bench and sweeps the model: three tones (64.7, 159.9 and 374.8 kHz), both thresholds moved 3
sigma inward and outward, 21 amplitudes from -6 to -1 dBFS, four noise seeds a point, 2^15 codes and a
Blackman-Harris window. The peak SNDR is the worst over tones and threshold pairs of the best amplitude.
The threshold sigma is the larger of the two comparator mismatch rows at each corner that they run
(11.9 mV at tt, 10.2 mV at ss_cold), and 11.9 mV at ss_hot and ff_cold, where they do not run. Clock jitter is taken as 5 ps rms, because no bench
measures it; its share is negligible.

| Corner | Peak SNDR | Stage | Effective gain | p2 time constant | p2 slew | p2 step error | p1 kick | p1 time constant | p1 slew | Left after p1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.34 dB | 1 | 49.5 dB | 1.30 ns | 112 V/us | 0.48 mV | 0.47 | 2.03 ns | 29 V/us | 0.50 mV |
| | | 2 | 58.1 dB | 1.02 ns | 65 V/us | 0.03 mV | 0.56 | 2.16 ns | 42 V/us | 0.79 mV |
| ss_cold | 65.42 dB | 1 | 50.1 dB | 1.61 ns | 87 V/us | 2.07 mV | 0.50 | 2.21 ns | 29 V/us | 0.77 mV |
| | | 2 | 58.4 dB | 1.44 ns | 58 V/us | 0.10 mV | 0.58 | 1.91 ns | 29 V/us | 0.60 mV |
| ss_hot | 65.36 dB | 1 | 50.1 dB | 1.97 ns | 93 V/us | 3.91 mV | 0.47 | 2.50 ns | 24 V/us | 1.13 mV |
| | | 2 | 59.2 dB | 1.68 ns | 56 V/us | 0.76 mV | 0.55 | 2.48 ns | 26 V/us | 1.35 mV |
| ff_cold | 65.34 dB | 1 | 48.8 dB | 0.59 ns | 131 V/us | 0.03 mV | 0.48 | 1.55 ns | 32 V/us | 0.11 mV |
| | | 2 | 57.8 dB | 1.05 ns | 79 V/us | 0.01 mV | 0.58 | 1.66 ns | 84 V/us | 0.21 mV |

Figures of run L. Stage 1 is the extracted first integrator, stage 2 the second integrator's
schematic. The effective gain lumps the OTA's gain with the capacitor ratio. The p2 step error is the
large step (a full code into the first integrator, a 150 mV x1 sample into the second) against its
final value at the end of p2; at the ss corners it is mostly linear settling, which scales a1 and which
the model's settling carries. The p1 kick is the fraction of the held output that the sampling plates
take when p1 rises, and the part left after p1 is the recovery's error 10.1 ns later for an output of
about 150 mV. The model carries the kick that each output takes from its own plates; the kick that x1's
plates pass to x2 through the adders' top plates (up to 27 mV on a zero x2 for 149 mV of x1 at tt,
recovered to about 3 mV by the end of p1, in the same deck on a local build) is not carried. The worst case is at ff_cold, with tt
0.004 dB above it.

The row misses 68 dB at every corner, and the circuit is not what limits it. The worst case is the
159.9 kHz tone with both thresholds 3 sigma outward. At that tone the ideal loop itself, with exact
thresholds and no error term, peaks at 67.1 dB (-4 dBFS, 2^15 codes, an offline run of `spradel/model.py`
with one seed): the three-level quantizer's error carries the tone's third harmonic, which lands at
479.7 kHz, near the band edge where the NTF shapes least, at -69 dBc at -4 dBFS and -67 dBc at -3 dBFS.
The 64.7 and 374.8 kHz tones reach 70.4 and 71.2 dB there. Three attempts, each a sweep of the model with the
capacitors and block figures of run I at tt, are recorded in doc/failures.md ("model, peak SNDR"): a
smaller comparator sigma gains at most 0.8 dB (65.9 dB at zero offset); moving the nominal thresholds
from 0.6 to 0.5 of the reference gives the best of 0.40 to 0.70, 67.2 dB (67.5 dB with every error term
off), but the project's threshold rows (threshold_high, threshold_low) hold them at 360 mV; and spreading the NTF zeros over the band by a
small feedback from x2 into the first integrator reaches 69.5 dB, but the specification fixes the NTF
at (1 - z^-1)^2. Within those, three levels at OSR 40 do not reach 68 dB. More quantizer levels, the
dual-quantizer range extension or a higher OSR would change the architecture. The row stands in
`signoff/pending` with these figures.

The swing bench's post script checks the model against the transistors on every -3 dBFS run. It
replays the recorded input and codes through the model's first integrator, with the coefficients of
that run's netlist and the effective reference and input offset fitted to the run, and compares the
peak swing. It also predicts each cycle's x1, x2 and quantizer input from the recorded states (x1 and
x2 within 10 % of their peaks, the quantizer input within 0.05 of the reference after one fitted scale),
and checks each recorded code against the model's decision wherever the quantizer input lies more than
3 sigma plus kickback from a threshold. A failed cycle check prints the figure as 100 % or more. The
effective reference and offset are fitted over whole cycles, from one end of p1 to the next, because
switch charge and the hold phase move x1 by about 0.1 mV each cycle, which over the 200-cycle replay
adds up as an input offset does; fitted to the p2 steps alone they left the replay 13.2 % off at
ff_cold in run J. In run L the model agrees within 0.31 % at every corner and both signs (0.25 and
0.17 % at tt, 0.31 % at ss_hot with the negative input), and every cycle check passes, the one-cycle
prediction of x2 too, since OTA2 recovers the adders' kick within p1.

`make model-sweep` runs the model over -80 to 0 dBFS in 1 dB steps with 2^16 codes, four seeds a point
and a 160.5 kHz tone (bin 263), at the typical figures, outside CI (`scripts/model_sweep.py`). Run on the
figures of run L's model bench at tt, without threshold offsets, it peaks at 65.8 dB at -5 dBFS, reads
62.1 dB at -10 dBFS and 58.2 dB at -1 dBFS, and crosses 0 dB at -70 dBFS, a dynamic range of about
70 dB. At 0 dBFS the loop overloads (37.2 dB, x2 peaking at 3.9 of the reference).
The model bench also prints the in-band gain of the NTF that the netlist's capacitor ratios give,
against (1 - z^-1)^2, at the frequency where the two differ most (ntf_deviation_db). The project row
ntf_inband holds it within ±1 dB. The adder's x2 and x1 weights are square 200 fF units while the u
weight is built of 20 fF pieces, so c1 and c2 move with the kit's edge term by -3.9 to +4.3 % over the
cap corners, and the NTF by -0.38 to +0.34 dB (run L). The planted netlist slip for the model, one x2
unit missing on each side of the adder (`tests/faults/adder_x2_unit_missing.patch`), sets c2 to 3.0 and
the NTF 2.1 dB high at ff_cold (a one-corner run of the model bench on a local build), and lowered the
peak SNDR at tt from 65.3 to 63.3 dB in a run of the model bench before it stepped the second
integrator. Its [[fault]] entry is judged on ntf_inband, because a
fault counts as caught only where the clean row passes and sndr_peak is not met.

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
and then `make datasheet BUILD=build/signoff RUN=M COMMIT=7746882 DATE=2026-12-25`, naming the run, its
commit and its date, which the datasheet states in place of any folder. Each fails on a missing or
unread input, and the generator fails without the run's name, commit or date. Drawn cells are given at
their layout areas, and every other block is estimated from its netlist's devices and the kit cells'
Liberty areas and marked so. The SNDR-against-amplitude plot takes the `sndr_amplitude.txt` that the
model bench writes in each corner's folder (the worst tone and threshold pair, -60 to -1 dBFS) and marks
the transistor sine at -6 dBFS. The committed datasheet and its plots come from run M.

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
configuration in `signoff/`.

## Run time

A whole-modulator transient costs about 2.5 to 3 s of CPU per clock cycle at typical on one core, with
the transient step capped at 0.1 ns, because coarser steps spoil the output code. Over 60 cycles at tt
this setting gives the codes of a 0.05 ns run at a ten times tighter relative tolerance, with x1 within
0.066 mV (doc/failures.md, "whole modulator, step cap"). The decks hold RST_N
for 0.7 us, so that the CMFB loops have settled from the operating point when the loop starts. The swing
bench runs 233 cycles and the sine bench 1121.

Run L took 5856 s (97.6 minutes, from its start at 04:02:19 to its log's last write at 05:39:55) for
the whole of `.ci/run` on 8 cores, alone on the machine: the drawn-block configuration took 190 s, the rows of `signoff/spradel.toml` 4632 s and its five planted
faults 975 s, most of it the model fault, which reruns the model bench at the four corners. Run K, on
the commit before the model bench kicked both integrators in p1 (a 2 minute shorter bench), took 5571 s
(rows 4976 s, faults 388 s) with one-corner model runs beside it for about 40 minutes, and run I 5455 s. The whole run stays under 100 minutes with a margin of
only about 2 minutes, so a longer bench must come out of another. The rows start longest
run first: the sine run and the 30 swing runs fill the eight workers, and the short benches, the model
bench, the logic bench, the flow and the 60 threshold samples follow. The sine run's time-out is 150
minutes and the swing runs' 60 minutes, because a slower machine took more than 90 minutes for the sine
run. Starting every run at once does not fit: each whole-modulator ngspice run holds about 650 MB. The
whole-modulator runs alone cost about 9 CPU-hours, so CI cannot reach 30 minutes on 8 cores with these
rows.

## Corner crossings

`make crossings` runs the short block benches once, outside CI, at the crossings that the supply and
temperature ranges allow beyond the four sign-off corners: fast and hot at low supply (ff_hot_low, ff,
1.71 V, 85 C) and the passives against the transistors (ss_passives_low with low resistors and
capacitors, ff_passives_high with high ones). Slow and cold is a sign-off corner. Every case runs, and
the target names the failed ones at the end.

| Bench | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|
| ota1 gain, margins p2 / p1 (extracted) | 60.1 dB, 68.1 / 73.8 deg | 63.3 dB, 68.3 / 74.5 deg | 63.1 dB, 67.4 / 69.8 deg |
| ota2 gain ±0.3 V / ±0.45 V | 62.6 / 54.2 dB | 65.8 / 60.0 dB | 65.7 / 64.1 dB |
| decision delay, wrong decisions (extracted first integrator) | 1.54 ns, 0 | 2.30 ns, 0 | 1.32 ns, 0 |
| thresholds | ±309.8 mV | ±303.8 mV | ±302.3 mV |
| clock gap, register margin | 0.65, 4.25 ns | 1.04, 4.60 ns | 0.55, 4.33 ns |
| latch reset before STORE falls, STORE fall before p1 rises | 0.77, 0.36 ns | 1.25, 0.59 ns | 0.66, 0.31 ns |
| switch on-resistance | 115 Ohm | 169 Ohm | 55 Ohm |

OTA2's gain over ±0.45 V misses 60 dB at ff_hot_low, where the bias current rises by 45% and lifts the
fold nodes. Its shorter input pair, which lets it recover the adders' kick within p1, took 2.5 dB of
that case (56.7 dB before). The case stands in `signoff/pending`. OTA1 holds 60 dB at every crossing,
with 0.1 dB to spare at ff_hot_low since its input pair was shortened (61.6 dB before), and at
ff_hot_low OTA1 and OTA2 over ±0.3 V (62.6 dB) miss the stack repair's 63 dB aim, which is listed too
(ota_gain_aim_ff_hot_low). Each figure comes from one run of the block's own bench at the crossing
(`signoff sim scripts/crossings.toml BENCH --corner C`), outside CI. The OTA1, decision, threshold and
clock figures are from the circuit of run M (one-corner runs on a local build), the OTA2 figures from
the circuit of run L, and the switch figures from the circuit of run F, whose OTA2 and switches are
unchanged since.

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

Areas are the bounding boxes that run L's sign-off reports; run G's extraction found 2.26 pF of wiring
capacitance in integ1 and 1.72 pF in ota1 (before OTA1's larger sinks, cascodes and sources), summed
over their nets. `signoff/integ1.toml` signs off the
two drawn cells alone: DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen against the
netlists, extraction, and OTA1's DC gain over ±0.3 V on the extracted netlist at the four corners (64.5
dB worst, at ss_hot, limit 60 dB), with the bias generator's schematic as the bench's fixture. It ends
SIGNOFF PASS in run L. Its planted fault, `tests/faults/integ1_reference_swapped.patch`, draws the
P-side minus-one DAC switch to VREFP instead of VREFN in the layout script, and LVS catches it. In
`signoff/spradel.toml` both cells have their layouts, so every row that simulates them uses the
extracted netlists, with no estimated wire loads.

![First integrator layout](doc/layout_integ1.png)

![OTA1 layout](doc/layout_ota1.png)

`make layout-png` draws these pictures from the GDS with KLayout.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: bias, OTAs, integrators, adder, comparator, quantizer, DAC, clock generator, transmission gates and the top level `spradel.spice` |
| `rtl/` | `spradel_ctrl.sv`, the output register and reset sequencing |
| `layout/` | Magic scripts of the drawn cells (ota1, integ1), their shared drawing procedures and the extraction script |
| `scripts/` | Yosys mapping of the control logic and its conversion to a SPICE netlist, the extracted-netlist port order, the layout pictures, the corner-crossing configuration, the datasheet, its plots and the area estimate, the long model sweep |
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
the mismatch of the storage switches' charge: 2.9 mV sigma at the input at tt and 2.6 mV at ss_cold,
untrimmed. The storage is part of every cycle and is not a trim.

| Clock | High | Use |
|---|---|---|
| LATCH | p1e falling to p2e falling | latch evaluates; an output latch holds the decision for the DAC until LATCH falls |
| STORE | p2 rising to just before p1e rising | offset storage; the latch resets as it rises |

The clock generator makes both from P1E, P2E and a phase memory of two NOR gates. The latch resets
while the storage switches are still on, so its reset edge cannot kick the stored levels, and the
adder's own top-plate switch charge, taken when p2e falls, is stored with the offsets. Each comparator
draws 97 uA at tt.

While INT_RST is high, the summing nodes are held on VCM, the two outputs of each OTA are shorted
together and the DAC is held at zero, so each Ci keeps its operating common-mode voltage with no
differential charge. INT_RST falls on the fourth rising p1e after RST_N rises, at the start of p1, where
p2 and p2e are already low. The loop therefore starts with a whole p2, no code is dropped, and DOUT is
valid from the first REGCLK edge after INT_RST falls. Hold RST_N low for at least 1 us after the supply
is up, so that the bias and the common-mode loops have settled.
