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
            │ OTA1     │ │  │ OTA2     │  w 4  │ ±0.6 VREF    │    │ 2 comps   │   │     │ logic    │
            └──────────┘ │  └──────────┘       └──────────────┘    └───────────┘   │     └──────────┘
                 ▲       └──────────── w 8 ────────────▲                            │
                 └──────────── SELP, SELN, SELZ ◄────── dac ◄────────────────────────┘
   clkgen: CLK ──► P1, P1E, P2, P2E (and complements), LATCH, REGCLK        bias: VBP, VBPC, VBNC, VBN
```

The input reaches the quantizer through the passive adder with unity signal transfer, so both
integrators carry only shaped quantization noise. With a1 = 1/4, a2 = 1, c1 = 8 and c2 = 4 the noise
transfer is (1 - z^-1)^2.

## Results

The figures come from run J, `bash .ci/run` on a clean clone of commit 558d70e with an empty HOME, on
2026-12-24 (the commits after it change only the README, doc/, one note printed by
`scripts/datasheet_plots.py`, and `signoff/pending`, whose reasons they update and to which they add the
project's own item crossing_ota1_ff_hot_low).
It ended SIGNOFF PASS for the drawn first integrator (`signoff/integ1.toml`) and SIGNOFF OPEN for the
modulator (`signoff/spradel.toml`), with every failure on the pending list, and exit 0. OTA1 and the
first integrator are drawn, and every row whose bench simulates them uses their extracted netlists
(capacitance only); "extracted" below means that. Every other block is its schematic: a
transistor-level netlist with junction areas and estimated wire loads. The model rows run the
error-budget model with parameters from block simulations of the extracted first integrator at each
corner.

| Row | Limit | Typical (tt) | Worst corner or sample | Source | Status |
|---|---|---|---|---|---|
| Whole modulator, -6 dBFS sine, in-band SNDR (sine_sndr) | ≥ 60 dB, tt | 68.7 dB | tt only | extracted | met |
| DC error at -3 dBFS, 200 cycles (dc_error) | ≤ 2 % | 0.22, 0.28 % | 0.28 % | extracted | met |
| First-integrator peak swing, -3 dBFS (swing_m3dbfs) | ≤ 35 % | 15.6 % | 18.4 % (ff_cold) | extracted | met |
| First-integrator peak swing, zero input (swing_zero) | ≤ 35 % | 24.4 % | 24.7 % (ff_cold) | extracted | met |
| Peak swing, zero input, 6 mismatch samples (swing_zero_mismatch) | ≤ 35 % | | 24.4 % | extracted | met |
| Peak swing, -3 dBFS, 6 mismatch samples of each sign (swing_m3dbfs_mismatch) | ≤ 35 % | | 18.3 % | extracted | met |
| Total power (power) | ≤ 3.5 mW, tt | 3.38 mW | tt only | extracted | met |
| In-band thermal noise at 85 C, estimate from .noise plus kT/C (noise) | ≤ 50 uVrms | 25.4 uVrms | 27.1 uVrms (ff_cold) | extracted | met |
| OTA1 DC gain over ±0.3 V (ota1_gain) | ≥ 60 dB | 62.7 dB | 61.9 dB (ss_hot) | extracted | met |
| OTA2 DC gain over ±0.3 V (ota2_gain) | ≥ 60 dB | 67.7 dB | 66.9 dB (ss_hot) | schematic | met |
| OTA1 phase margin, p2 and p1 (ota1_pm, ota1_pm_hold) | ≥ 60 deg | 75.4, 78.1 deg | 71.6 deg (ff_cold), 76.7 deg (ff_cold) | extracted | met |
| OTA2 phase margin, p2 and p1 (ota2_pm, ota2_pm_hold) | ≥ 60 deg | 78.4, 83.3 deg | 76.6 deg (ff_cold), 81.8 deg (ss_cold) | schematic | met |
| Start-up after a supply ramp (startup) | ≤ 2 us | 0.78 us | 0.98 us (ss_cold) | extracted | met |
| OTA2 gain over ±0.45 V (project row ota2_gain_wide) | ≥ 60 dB | 65.2 dB | 62.8 dB (ss_hot) | schematic | met |
| Comparator threshold sigma at the input, 30 samples (threshold_high_sigma, threshold_low_sigma) | ≤ 15 mV | 11.9, 11.6 mV | tt and ss_cold | schematic | met |
| Comparator thresholds at the input (threshold_high, threshold_low) | 345 to 375 mV | ±357.8 mV | ±354.8 mV (ss_hot) | schematic | met |
| INT_RST after the rising p1e (reset_release_delay) | ≤ 1 ns | | 0.45 ns (ss_cold) | extracted | met |
| INT_RST after p2 and p2e fall (reset_release_after_p2, _p2e) | ≥ 0 ns | | 0.79, 0.97 ns (ff_cold) | extracted | met |
| Levels within 1 mV of their running values after the release (release_step) | ≤ 1 mV | | 6.6 mV (ss_hot) | extracted | unmet, pending |
| Decision to DAC select, 1 mV at the comparator (decision_delay) | ≤ 2.5 ns | 1.65 ns | 2.39 ns (ss_cold) | extracted | met |
| Clock non-overlap (clock_gap) | ≥ 0.3 ns | 0.70 ns | 0.53 ns (ff_cold) | schematic | met |
| Register clock distance from either edge of p2 (register_clock_margin) | ≥ 3 ns | 4.59 ns | 3.68 ns (ff_cold) | schematic | met |
| Input and DAC switch on-resistance (switch_ron_wide) | ≤ 300 Ohm | 92 Ohm | 175 Ohm (ss_cold) | schematic | met |
| DAC reference short and select errors (dac_reference_short, dac_select_errors) | 0 | 0 | 0 | schematic | met |
| Drawn OTA1 alone, DC gain over ±0.3 V (ota1_gain_drawn, `signoff/integ1.toml`) | ≥ 60 dB | | 61.9 dB (ss_hot) | extracted | met |
| Peak SNDR in 500 kHz, model (sndr_peak) | ≥ 68 dB | 65.2 dB | 65.2 dB (tt) | model, extracted first integrator | unmet, pending |
| Model against transistors on first-integrator swing, -3 dBFS (swing_agreement) | ≤ 10 % | 0.40, 8.15 % | 13.2 % (ff_cold), failed cycle check at ss_cold and ss_hot | model against extracted | unmet, pending |
| Control logic testbench failures, unknowns after reset (logic_failures, logic_reset_unknowns) | 0 | 0, 0 | RTL only | Icarus | met |
| Control logic routed, DRC violations (flow_violations) | 0 | 0 | | OpenROAD | met |
| Control logic setup and hold slack, slow and fast, 5 % derate (flow_setup, flow_hold) | ≥ 0 ns | | 0.758 ns (slow), 0.103 ns (fast) | OpenROAD | met |

The swing and DC-error rows run at dcin = 0 and ±0.4243 V, the power row at 0.4243 V. With a zero input
the schematic loop of run F stayed idle with a zero code (0 % swing). With the extracted first
integrator, x1 drifts by about 0.8 mV a microsecond at tt with a zero input, an offset that the
symmetric schematic does not have, so a lone code fires every 1.5 us or so, and each code moves x1 by
one DAC step, a quarter of full scale, as the offsets of the mismatch samples do. The noise row is an
estimate from .noise of the closed p2 loop across Cs1 plus kT/C, because ngspice has no periodic noise
analysis. The bench also prints the in-band flicker noise of OTA1 (15.2 uVrms at tt, 16.2 at ff_cold),
which no row judges. Rows that are not met, and parts not built yet, stand in `signoff/pending` with
their reasons and best figures. OTA1 draws 1.23 mA in its branches (the plan had 0.8 mA), because each
fold sink must carry more than the whole tail for a full-scale DAC step to leave its cascode on; that
raised the power from 2.66 to 3.38 mW and cost OTA1 5 dB of DC gain (61.9 dB at ss_hot, against the
repair's aim of 63 dB), which the loop does not notice: the model carries it as leakage.

![Spectrum of the transistor-level sine at typical](doc/sine_spectrum_tt.png)

The spectrum is the output of the sine bench at typical (run J, extracted first integrator), written by
`benches/sine_post.py`: 1024 output codes after 64 settling cycles, Hann window, tone at bin 3
(117.2 kHz). The in-band floor now rises with frequency, from -88 dBc at bin 5 to -74 dBc near the band
edge, as the loop shapes it. Runs G, H and I, on OTA1's earlier sizes, read 60.7, 60.6 and 57.9 dB with
a flat in-band floor near -67 dBc: a full-scale DAC step cut one of OTA1's fold cascodes off, which left
an error cubic in the step at the end of p2 (doc/failures.md, "OTA1, large steps"). One record of 1024
codes holds only eight in-band noise bins, so a reading still moves by about 2 dB from record to record:
the model with run I's typical-corner figures (OTA1's earlier sizes), run offline on 300 such records at
-6 dBFS, reads 67.0 dB on average and 60.8 dB at the lowest. Two one-corner runs of the sine bench outside CI read 68.3 dB (a 48-finger tail, an
intermediate size) and 67.3 dB (the committed netlists, local build). The model's row (sndr_peak)
averages noise seeds over records of 2^15 codes instead.
`make sine` makes the plot again.

## Error-budget model

`spradel/model.py` runs the loop as its difference equations: two delaying integrators, the
feedforward sum and the three-level quantizer. Each error is added where it acts: kT/C of Cs1, Cs2 and
the adder units, OTA thermal and flicker noise from the noise bench, finite gain as integrator leakage,
linear settling and slew in p2, capacitor ratios, an offset on each threshold and jitter on the input
sampling. The coefficients come from the cap_mim_m3_1 instances of the netlist that the run simulates,
with the kit's area capacitance and edge term, so a wrong capacitor in a netlist moves the figures.

The model bench (`benches/model.py`) runs at each corner on the extracted first integrator. It steps
the first integrator in p2 by a full code and by a small code (`benches/model_step.sp`), runs the noise
bench, and then sweeps the model: three tones (64.7, 159.9 and 374.8 kHz), both thresholds moved 3
sigma inward and outward, 21 amplitudes from -6 to -1 dBFS, four noise seeds a point, 2^15 codes and a
Blackman-Harris window. The peak SNDR is the worst over tones and threshold pairs of the best amplitude.
The threshold sigma is the comparator mismatch row's (11.9 mV at tt, 11.6 mV at ss_cold, and 11.9 mV at
ss_hot and ff_cold, where that row does not run). Clock jitter is taken as 5 ps rms, because no bench
measures it; its share is negligible.

| Corner | Peak SNDR | OTA1 effective gain | Settling time constant | Slew rate | Full-code step error at the end of p2 |
|---|---|---|---|---|---|
| tt | 65.2 dB | 49.0 dB | 1.50 ns | 125 V/us | 0.88 mV |
| ss_cold | 65.4 dB | 49.6 dB | 1.82 ns | 97 V/us | 3.23 mV |
| ss_hot | 65.2 dB | 49.5 dB | 2.10 ns | 102 V/us | 4.74 mV |
| ff_cold | 65.3 dB | 48.3 dB | 0.96 ns | 148 V/us | 0.03 mV |

Figures of run J. The step error is the extracted first integrator's full-code step in the model bench's
static p2 deck against its final value; at the ss corners it is mostly linear settling left at the end
of p2, which scales a1 and which the model's settling carries.

The row misses 68 dB at every corner, and the circuit is not what limits it. The worst case is the
159.9 kHz tone with both thresholds 3 sigma outward. Three attempts, each a sweep of the model with the
capacitors and block figures of run I at tt, are recorded in doc/failures.md ("model, peak SNDR"): a
smaller comparator sigma gains at most 0.8 dB (65.9 dB at zero offset); moving the nominal thresholds
from 0.6 to 0.5 of the reference gives the best of 0.40 to 0.70, 67.2 dB (67.5 dB with every error term
off), but the locked threshold rows hold them at 360 mV; and spreading the NTF zeros over the band by a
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
3 sigma plus kickback from a threshold. A failed cycle check prints the figure as 100 % or more. In
run J the agreement holds at tt (0.40 and 8.15 %) and in 8 of the 12 mismatch samples; at ff_cold the
peak swings of model and transistors differ by 13.2 % with the positive input (0.47 % with the negative). At
ss_cold and ss_hot, and in 4 mismatch samples at tt, the prediction of x2 misses by 12 to 19 mV, over 10 %
of its peak, because OTA2 is still settling at the end of p2 and the adders' x2 plates kick it by about
14 mV in p1, which the model's second stage does not carry yet.
The row stands in `signoff/pending`.

`make model-sweep` runs the model over -80 to 0 dBFS with 2^16 codes at the typical figures, outside CI.
A planted netlist slip for the model, one x2 unit missing on each side of the adder
(`tests/faults/adder_x2_unit_missing.patch`), moves the peak SNDR at tt from 65.3 to 63.3 dB (c2 from
4.0 to 3.0) in a run of the model bench. It has no [[fault]] entry yet, because a fault counts as caught
only where the clean row passes.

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
and then `make datasheet BUILD=build/signoff`. Each fails on a missing or unread input. Drawn cells are
given at their layout areas, and every other block is estimated from its netlist's devices and the kit
cells' Liberty areas and marked so. The SNDR-against-amplitude plot takes the `sndr_amplitude.txt` that
the model bench writes in each corner's folder (the worst tone and threshold pair, -60 to -1 dBFS) and
marks the transistor sine at -6 dBFS. The committed datasheet and its plots come from run K's folder
(`/tmp/ci/main/build/signoff` on the machine that ran it).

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
the transient step capped at 0.1 ns, because coarser steps spoil the output code. The decks hold RST_N
for 0.7 us, so that the CMFB loops have settled from the operating point when the loop starts. The swing
bench runs 233 cycles and the sine bench 1121.

Run J took about 6970 s (116 minutes, from its start at 19:16:53 to its log's last write at 21:13:06)
for the whole of `.ci/run` on 8 cores: the drawn-block configuration took 160 s of OTA bench (OTA1's
integrating phase only), the rows of `signoff/spradel.toml` 6614 s and its four planted faults 105 s.
Two one-corner sine runs outside CI shared the machine with it for its first 75 minutes, so its time is
longer than the 5455 s of run I, which ran alone (run G 6038 s, run H 5712 s). The rows start longest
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
| ota1 gain, margins p2 / p1 (extracted) | 61.6 dB, 72.4 / 77.2 deg | 64.6 dB, 72.5 / 77.5 deg | 64.7 dB, 70.9 / 73.5 deg |
| ota2 gain ±0.3 V / ±0.45 V | 62.6 / 54.2 dB | 65.8 / 60.0 dB | 65.7 / 64.1 dB |
| decision delay, wrong decisions (extracted first integrator) | 1.54 ns, 0 | 2.29 ns, 0 | 1.31 ns, 0 |
| thresholds | ±362.3 mV | ±362.3 mV | ±360.8 mV |
| clock gap, register margin | 0.62, 4.25 ns | 1.00, 4.60 ns | 0.53, 4.33 ns |
| switch on-resistance | 115 Ohm | 169 Ohm | 55 Ohm |

OTA2's gain over ±0.45 V misses 60 dB at ff_hot_low, where the bias current rises by 45% and lifts the
fold nodes. Its shorter input pair, which lets it recover the adders' kick within p1, took 2.5 dB of
that case (56.7 dB before). The case stands in `signoff/pending`. OTA1 holds 60 dB at every crossing
since its cascodes were widened. Each figure comes from one run of the block's own bench at the
crossing (`signoff sim scripts/crossings.toml BENCH --corner C`), outside CI. The OTA1 and OTA2 figures
are from the circuit of run K (one-corner runs on a local build), the decision figures from the circuit
of run G, the others from the circuit of run F, whose comparator, adder, clock generator, switches and
DAC logic are unchanged since.

## Layout

The first integrator is drawn: OTA1 with its switched-capacitor CMFB (`layout/ota1.tcl`) and Cs1,
Ci1 and their switches (`layout/integ1.tcl`). Each script places the kit's own device generators and
wires them by hand; `layout/draw.tcl` holds the few drawing procedures that both share. `make layout`
writes the GDS under `build/layout/`, and `make extract` extracts each cell with Magic (capacitance
only, merged parallel devices) into `build/extracted/`, in the port order of the schematic.

| Cell | Area | Drawn |
|---|---|---|
| ota1 | 18,920 um² | core rows of fingers (w per finger and m fingers as the schematic states them), each pair in a common-centroid order with end dummies and its own guard ring; CMFB switches and 10 x 10 um MIM capacitors beside the core |
| integ1 | 46,409 um² | 20 MIM units of 1 pF (4 of Cs1, 16 of Ci1) in 4 rows of 5, Cs1 in the centre column so that both share one centroid, a ring of 22 shorted dummies, and the 15 switches in one row with guard rings |

Areas are the bounding boxes that run J's sign-off reports; run G's extraction found 2.26 pF of wiring
capacitance in integ1 and 1.72 pF in ota1 (before OTA1's larger sinks, cascodes and sources), summed
over their nets. `signoff/integ1.toml` signs off the
two drawn cells alone: DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen against the
netlists, extraction, and OTA1's DC gain over ±0.3 V on the extracted netlist at the four corners (61.9
dB worst, at ss_hot, limit 60 dB), with the bias generator's schematic as the bench's fixture. It ends
SIGNOFF PASS in run J. Its planted fault, `tests/faults/integ1_reference_swapped.patch`, draws the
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
comparator outputs, and both integrators transfer their charge. Every switched-capacitor plate has a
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

While INT_RST is high, the summing nodes are held on VCM, the two outputs of each OTA are shorted
together and the DAC is held at zero, so each Ci keeps its operating common-mode voltage with no
differential charge. INT_RST falls on the fourth rising p1e after RST_N rises, at the start of p1, where
p2 and p2e are already low. The loop therefore starts with a whole p2, no code is dropped, and DOUT is
valid from the first REGCLK edge after INT_RST falls. Hold RST_N low for at least 1 us after the supply
is up, so that the bias and the common-mode loops have settled.
