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

Every figure below comes from the schematic: transistor-level netlists with junction areas and
estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the model
rows are not built yet. The figures come from four runs on 2026-12-23, all with the committed
netlists:

- A: the sine bench alone, `signoff sim` at tt with a 0.1 ns step cap (the committed deck).
- B: a first CI run of `signoff run signoff/spradel.toml` with the 0.1 ns cap, stopped after its swing
  runs at every corner and the zero-input mismatch samples.
- C: a CI run of every row with the cap raised to 0.25 ns. Its OTA, noise, start-up, clock, decision,
  DAC and switch benches do not depend on that cap. Its whole-modulator figures are not used here,
  because the coarser step spoilt them (Design failures, whole modulator).
- D: the CI run of the committed benches with the 0.1 ns cap. Its swing runs repeated those of B to the
  last digit and added the -3 dBFS mismatch samples. It ran to the end; its verdict failed only on a
  pending row for the stretch SNDR figure, which gates nothing and was removed from the list after it.

`signoff run` repeats all of them, and `build/signoff/spradel/spec/table.md` holds the full table of
the last run.

| Row | Limit | Typical (tt) | Worst corner or sample | Run | Status |
|---|---|---|---|---|---|
| Whole modulator, -6 dBFS sine, in-band SNDR (sine_sndr) | ≥ 60 dB, tt | 68.6 dB | tt only | A | met |
| DC error at -3 dBFS, 200 cycles (dc_error) | ≤ 2 % | 0.22 % | 0.72 % (ff_cold) | B | met |
| First-integrator peak swing, -3 dBFS (swing_m3dbfs) | ≤ 35 % | 21.0 % | 22.5 % (ff_cold) | B | met |
| First-integrator peak swing, zero input (swing_zero) | ≤ 35 % | 0 % | 0 % | B | met |
| Peak swing, zero input, 6 mismatch samples (swing_zero_mismatch) | ≤ 35 % | | 25.0 % | B | met |
| Peak swing, -3 dBFS, 6 mismatch samples of each sign (swing_m3dbfs_mismatch) | ≤ 35 % | | 21.4 % | D | met |
| Total power (power) | ≤ 3.5 mW, tt | 2.38 mW | tt only | B | met |
| In-band thermal noise at 85 C (noise) | ≤ 50 uVrms | 38.1 uVrms | 40.1 uVrms (ff_cold) | C | met |
| OTA1 DC gain over ±0.3 V (ota1_gain) | ≥ 60 dB | 64.0 dB | 60.4 dB (ss_hot) | C | met |
| OTA2 DC gain over ±0.3 V (ota2_gain) | ≥ 60 dB | 63.9 dB | 60.4 dB (ss_hot) | C | met |
| OTA1 phase margin, p2 and p1 (ota1_pm, ota1_pm_hold) | ≥ 60 deg | 81.3, 76.4 deg | 77.2, 75.3 deg (ff_cold) | C | met |
| OTA2 phase margin, p2 and p1 (ota2_pm, ota2_pm_hold) | ≥ 60 deg | 82.9, 82.5 deg | 79.4, 81.4 deg (ss_cold) | C | met |
| Start-up: supply ramp, released zero-current state, 1 ms ramp (startup) | ≤ 2 us | 0.63 us | 1.03 us (ss_cold) | C | met |
| OTA2 gain over ±0.45 V (project row ota2_gain_wide) | ≥ 60 dB | 55.3 dB | 47.3 dB (ss_hot) | C | unmet, pending |
| Decision to DAC select, 1 mV (project row decision_delay) | ≤ 2.5 ns | 1.67 ns | 2.32 ns (ss_cold) | C | met |
| Clock non-overlap (project row clock_gap) | ≥ 0.3 ns | 0.77 ns | 0.57 ns (ff_cold) | C | met |
| Input and DAC switch on-resistance (project row switch_ron_wide) | ≤ 300 Ohm | 92 Ohm | 175 Ohm (ss_cold) | C | met |
| Peak SNDR, model (sndr_peak) | ≥ 68 dB | not built | | | pending |
| Model against transistors on swing (swing_agreement) | ≤ 10 % | not built | | | pending |

The swing and DC-error rows run at dcin = 0 and ±0.4243 V, the power row at 0.4243 V. A zero input
leaves the loop idle with a zero code, so the nominal zero-input swing is exactly 0; the mismatch
samples show the limit cycles that offsets start. Rows that are not met, and parts not built yet,
stand in `signoff/pending` with their reasons and best figures.

![Spectrum of the transistor-level sine at typical](doc/sine_spectrum_tt.png)

The spectrum is the output of the sine bench at typical (run A, schematic), written by
`benches/sine_post.py`: 1024 output codes after 64 settling cycles, Hann window, tone at bin 3
(117.2 kHz). `make sine` makes it again.

## Set-up

The project needs ngspice, Yosys, Python 3 with the packages in `requirements.txt`, the SKY130 PDK under
`$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the transistor-level sine conversion at typical, which writes its spectrum to
`doc/sine_spectrum_tt.png`:

    make sine

Run the tests of the measurement code, the loop and the control-logic mapping:

    make test

`bash .ci/run` installs the Python packages in a virtual environment, builds the control logic, runs the
tests and then `signoff run` on every configuration in `signoff/`.

## Run time

A whole-modulator transient costs about 2.4 s of CPU per clock cycle at typical on one core, so 200
cycles take about 8 minutes (the swing bench at dcin = 0.4243 V wrote 65,000 time points for 220 cycles
in 8.7 minutes, with three other simulations on the machine). The transient step is capped at 0.1 ns,
because a 0.25 ns cap spoilt the output code. The sine bench runs 1096 cycles, about 45 minutes.

CI takes longer than the 30 minutes it aims at. Run C, with the cheaper 0.25 ns step, took 66 minutes
for the simulations of its rows on 8 cores, with the sine run starting after 29 minutes, because the
row order submits it after the swing and OTA runs. Run D, with the 0.1 ns step, took 5873 s (98
minutes) in CI: 4536 s for the rows, with the sine run starting 34 minutes in, and 1314 s for the three
planted faults. Run E, `.ci/run` on a clean clone of the commit that shares the OTA loop bench,
took 5484 s (91 minutes): 4356 s for the rows and 1107 s for the faults, with the verdict SIGNOFF OPEN
(every failure on the pending list) and the sine at 68.64 dB from the schematic. Starting every run
at once does not fit: each whole-modulator ngspice run holds about 650 MB, and 30 of them filled the
machine's 23 GB.

## Corner crossings

`make crossings` runs the short block benches once, outside CI, at the crossings that the supply and
temperature ranges allow beyond the four sign-off corners: fast and hot at low supply (ff, 1.71 V,
85 C) and the passives against the transistors (ss with low resistors and capacitors, ff with high
ones). So far only the fast, hot, low-supply crossing has been run, for the OTA, comparator, decision
and clock benches. The clock and decision paths pass there (gap 0.50 ns, decision 1.52 ns), and the
OTAs fall to 51 dB of gain with their output common mode 24 to 29 mV off VCMO, where the bias current
rises by 45%. That case stands in `signoff/pending`. The passive crossings have not been run.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: bias, OTAs, integrators, adder, comparator, quantizer, DAC, clock generator, transmission gates and the top level `spradel.spice` |
| `rtl/` | `spradel_ctrl.sv`, the output register and reset sequencing |
| `scripts/` | Yosys mapping of the control logic and its conversion to a SPICE netlist, the corner-crossing configuration |
| `benches/` | ngspice decks and their post scripts, one per bench of `signoff/spradel.toml`; the ota1 and ota2 decks share the circuit and analyses of `ota_loop.inc` |
| `spradel/` | Python measurement code: bitstream reading, SNDR, swing and DC error, the ideal loop |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |

## Operation

The clock generator makes two non-overlapping phases from CLK. In p1 (CLK high) the first integrator
samples the input on Cs1 (2 pF), the second samples x1, and the adders track u, x1 and x2 with their
comparator-side plates floating. The comparators latch when the early phase p1e falls. In p2 the
shared Cs1 bottom plates go to VREFP, VREFN or to each other (zero), selected straight from the
comparator outputs, and both integrators transfer their charge. The output register samples the code
in the middle of p2 (REGCLK), so DOUT changes once per cycle and is stable in the middle of p1.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VINP, VINN | input | 0.40 V common mode, ±0.3 V each at full scale |
| VREFP, VREFN | input | 0.70 V and 0.10 V |
| CLK | input | 40 MHz |
| RST_N | input | asynchronous reset, active low |
| DOUT1, DOUT0 | output | two's complement code: 01 = +1, 00 = 0, 11 = -1 |

After RST_N rises, INT_RST holds both integrating capacitors shorted and the DAC at zero for four
cycles. The first code after INT_RST falls is dropped, so the output is valid from the second REGCLK
edge after the release.
