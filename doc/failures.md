# Design failures

Each entry is a failure met while building Spradel, with its cause and the fix that was kept.

| Where | Failure | Cause | Fix |
|---|---|---|---|
| control logic synthesis | Yosys `check -assert` stopped on the mapped netlist. | The kit cells' port directions were unknown to Yosys. | The Liberty file is read with `read_liberty -lib` before elaboration. |
| control logic | The first stage of the reset chain needed a constant 0, which maps to a tie cell. | A tie cell (conb_1) is a resistor in the kit netlist and awkward in the transistor-level run. | The chain shifts in `!rst_n`, which is 0 whenever the clock acts. |
| control logic check | ngspice stopped with "Timestep too small" at a clock edge. | A 20 ps print step on kit-cell edges. | A 100 ps step; ngspice still places its own points on the edges. |
| sine measurement | With a rectangular window the ideal loop read 38 to 67 dB over eight start phases at 1024 samples. | The integrator end states differ, so the record is not periodic and leaks into the low bins. | A Hann window, with DC's and the tone's leakage bins filled from their nearest counted neighbours. |
| bias | The bias stayed at 0.3 uA at ss_cold. | The start-up device fed VBP into CORE, so VBP stayed too high to turn the PMOS mirror on. | The start-up device pulls VBP to ground until VBN carries current. |
| bias | A second zero-current state. | VBPC was drawn from VBN, which needs VBPC to start. | The VBPC pull-down mirrors CORE. |
| bias | Slow drift of VBN and 0.6 V of OTA output common-mode error. | A miswired replica left VBN floating. | The replica drain was reconnected. |
| OTA benches | A node held only through 1 TOhm drifted by volts at DC. | Switch and junction leakage of about 1 nA. | A bench switch also holds each node for the operating point, DC and AC runs and opens 1 ns into the settling transient. |
| OTA benches | Summing nodes rose to 1.25 V at the start of the settling transient. | The output common-mode step coupled through Ci. | The transient starts from a DC-searched CMFB control voltage. |
| OTA benches | Phase margins near 110 degrees for OTA2. | Voltage injection alone at the break gave a false gain floor at GHz. | Combined voltage and current injection. |
| OTA benches | The DC-gain derivative was noise. | Default reltol on a high-gain sweep. | reltol 1e-6 for the sweep, and a bench loop that keeps the output common mode on VCMO. |
| OTA2 | Gain over ±0.45 V differential output is 47 dB at ss_hot (ota2 bench). | At 0.375 V output the NMOS cascode leaves saturation; its source sits at 0.24 to 0.27 V. At 85 C each saturated NMOS needs at least about 4kT/q = 0.12 V and the sinks and cascode stack into the 0.375 V that the 0.60 V VCMO of the plan leaves at that output. | Three attempts, each run with the ota2 bench at ss_hot and kept out: (1) the cascode-gate diode at the cascodes' 1 uA/um, which drops the fold nodes to 0.22 V: 51.9 dB over ±0.45 V, but the locked ±0.3 V gain fell to 60.0 dB (OTA1 60.15 dB); (2) sinks and NMOS cascodes twice as long and wide, with their replica: 53.6 dB and 61.6 dB, but the output common mode sat 23 mV off VCMO and the margin fell to 68 degrees; (3) the fold nodes raised to 0.30 V: 42.7 dB and 57.3 dB. The built sizes stay; the row ota2_gain_wide stays pending with its best figure. |
| comparator | 1.95 ns decision at ss_cold. | Latch devices too small and slow, with stage nodes reset to ground. | Shorter, wider latch devices, a larger latch tail and no stage reset (0.80 ns at 1 mV). |
| comparator | Preamplifier gain 3.8. | The input pair ran in strong inversion. | Same area at four times the width-to-length ratio. |
| comparator | Offset sigma seemed to jump from 0.80 to 1.14 mV after a cell change. | The kit draws mismatch in netlist order, so a changed device count redraws the latch devices. | Judged on 30 samples; the latch input pair was enlarged. |
| clock generator | REGCLK only 2.4 ns after P2 rose with 9 delay cells. | The kit's delay cells run at a third of their Liberty delay in the transistor netlist. | REGCLK is delayed by an RC of res_high_po and MIM into a buffer. |
| whole modulator | The 1088-cycle sine would run over its time limit at 3.3 s per cycle. | 630 transistors in the clock generator (fourteen delay cells, 16x drivers) among 1400 in all. | The RC register-clock delay, clkinv_8 phase drivers and 4x DAC drivers. |
| whole modulator | dc_error read 11% at -3 dBFS while the integrator followed the DAC exactly. | The output register missed about one capture in twenty. With the fourteen-cell delay line, REGCLK moved by 1 ns from cycle to cycle at a 0.25 ns time-step cap, and the flip-flops' captures were stepped over. | REGCLK now comes from the RC delay, and the whole-modulator decks cap the time step at 0.1 ns. |
| swing bench | ngspice rejected the vector name `yl`. | `yl` is a plot option in ngspice. | The adder outputs are written as adder_high and adder_low. |
| startup bench | The OTA common mode never stayed within 20 mV. | The continuous waveform carries switching kicks at every phase edge. | The bias and common modes are sampled at the end of each clock phase. |
| noise bench | The summing node moved by volts when its hold was raised to 1 TOhm, even with a leakage offset. | The solver's current tolerance of 1 pA times 1 TOhm. | The capacitor-only nodes are held by a 1 TH inductor, a noiseless DC short. |
| whole modulator | With the step cap raised to 0.25 ns the -6 dBFS sine read 57.3 dB against 68.6 dB at 0.1 ns, with a flat in-band floor near -67 dBc, one ff_cold swing run wrote the impossible code 10, and INT_RST pulsed high for a cycle in two of the six -3 dBFS mismatch runs. | A 0.25 ns step still steps over flip-flop transitions now and then (60 cycles had shown none), and it leaves an unshaped error of about 2 mV at the input. | Both whole-modulator decks keep the 0.1 ns cap. |
| CI | Starting every simulation at once, so that the sine run would not wait behind the swing runs, filled the machine's 23 GB. | Each whole-modulator ngspice run holds about 650 MB with the kit's models. | CI runs one simulation a core, and the README gives the longer wall time. |
| OTA faults | With the hold removed, the OTA rows went unmeasured instead of failing, which a planted fault does not count as a catch. | The bench's own measures failed, and a failed measure that other lines use voids the run. | The benches list those measures as may_fail, handle each failure themselves, and report zero gain and margin from a broken operating point. |
| whole modulator, reset | In reset VCM sat at 0.36 V and VCMO at 0.50 V, and VCM overshot to 0.60 V as the loop was released (swing bench, tt). | The CMFB control nodes are capacitor-only nodes, so the operating point starts both OTAs with their outputs near 0.07 V. As the output common modes settle, each Ci1 pushes about 4 pC through the held summing nodes into VCM. | The divider runs at 38 uA (taps near 4 kOhm), and the whole-modulator decks hold RST_N for 0.7 us, so the levels have settled when INT_RST falls. |
| second integrator | With the Cs2 bottom plates shorted together in p2, the OTA2 summing node walked 70 mV above VCM after the release (startup bench, tt). | The shorted pair floats in common mode together with the summing node, so nothing sets their common mode in p2. | The bottom plates return to VCMO in p2. The summing node then carries only OTA1's output common-mode error. |
| startup bench | The levels after the release differed from those in reset by 3 to 11 mV, so a check against the reset levels read a step that never settles. | Switch charge and the output common-mode error of the stage before settle each summing node at a slightly different level in operation. | The release is judged against the levels that the running loop settles to. The summing node of OTA2 still moves by 5 to 12 mV (row release_step, pending). |
| whole modulator, step cap | 60 cycles at -3 dBFS with 0.1 and 0.05 ns step caps parted at cycle 51. | x1 agreed within 0.02 mV after the release, against 0.26 mV with the release inside p2, but the two runs drift apart by about 4 uV a cycle in the lossless integrator, and the DC pattern is chaotic. | The release now falls at the start of p1. The drift belongs to the default relative tolerance (reltol = 1e-3), which lets the 0.05 ns run wander as far as the 0.1 ns one. Against a reference at 0.05 ns with reltol = 1e-4, the sign-off setting (0.1 ns, default reltol) gives identical codes over 60 cycles after the release at tt, dcin = 0.4243 V, with x1 within 0.066 mV, and a 0.1 ns run at reltol = 1e-4 within 0.021 mV (run L's swing deck cut to 2.35 us, outside CI; the reference took 8.8 minutes, the sign-off setting 3.8). The decks keep the default tolerance, which the tighter one would slow by 1.9 times. |
| OTA benches | A broken operating point ran 493 s at tt before the bench failed. | Every later sweep point fell back to gmin and source stepping and a transient. | The bench checks the held nodes after the first operating point and stops at once (1.2 s). |
| OTA benches | The hold-phase operating point read the output common mode 49 mV off while the settling transient gave 0.592 V (OTA1, ff_passives_high). | The output common mode moves about 4000 times faster than the control voltage, so a held control value does not reproduce the transient's common mode. | The bench common-mode loop is closed in the operating point and AC runs, and the SC CMFB's own output common mode is judged from the transient. |
| bias replica | The OTA output common mode sat 14 mV off at tt after the sinks were widened. | The wide PMOS sources give about 12% less current per unit than the 5 um reference, and the replica did not carry the tail's share. | The replica sink was narrowed from 17.2 to 15 um. The offset is -4.6 to +2.8 mV over seven corners. |
| OTA2 CMFB | The hold-phase output common mode sat 23 to 29 mV high at ff, 1.71 V, 85 C. | The loop through the sense capacitors is slow against the wide sinks' gate capacitance, and switch charge into 100 fF refresh capacitors shifts its steady state. | Sense and refresh capacitors of 200 fF and wider switches give 15.6 mV. OTA2's unity-gain frequency fell from 61 to 47 MHz at tt. |
| CMFB switches | The 0.42 um switches measured 27 to 100 kOhm. | Narrow-width threshold rise. | Switches of 1 to 4 um, each with a refresh time constant under 2.6 ns at ss_cold. |
| comparator threshold bench | Decisions flipped back and forth within 0.4 mV at the comparator at the default tolerance. | Numerical noise at reltol 1e-3 is as large as the input step. | reltol 1e-4 and vntol 1e-7 in the threshold and decision decks, which agree with 1e-5 within one 1 mV step. |
| comparator threshold bench | Searching both thresholds in one cycle moved one of them by 45 mV. | The two comparators interact through the shared bias and supply. | One threshold is searched after the other. |
| comparator | A saturated preamplifier coupled the previous decision onto the floating adder node, and the decision bench made six wrong decisions at ss_cold. | Cgd of the preamplifier input pair. | The preamplifier outputs are equalized once the latch has resolved. |
| comparator | The thresholds moved by 8.4 mV at the input with the previous decision. | The latch node that held VDD kicked the preamplifier output as it reset. | The two latch nodes are shorted as they reset. The residual is below the 0.94 mV search step. |
| comparator | The latch took 0.99 ns for 1 mV at ss_cold, and an 80 uA preamplifier drew 104 uA a comparator. | A 48/0.45 latch input pair, and the preamplifier current. | A 96/0.3 latch input pair (0.86 ns) and a 60 uA preamplifier with 13 kOhm loads (84 uA a comparator). |
| decision bench | Decision to DAC rose to 2.60 ns at ss_cold with the real adders. | The adders' switch gates load the phase drivers. | Each adder switch is sized to its plate (2.47 ns). The 2.0 ns aim is listed (decision_margin, pending). |
| noise bench | .noise stopped with "Too many iterations without convergence". | Its input source had no AC value. | The bench names a source with AC 1. |
| noise bench | The first split of thermal and flicker noise undercounted the thermal part by 13%. | It subtracted an unrolled 1/f fit at high frequency, where the loop rolls the flicker off. | The thermal share A / (A + K / f^alpha) is taken at every frequency. |
| measurement code | A clock check by edge alternation missed a merged cycle. | Alternation of rising and falling edges holds across a missing pair. | The edges are checked against the clock period. |
| layout, device placement | The first integrator's switch wiring missed every gate and stripe by 0.265 um. | magic::gencell puts the lower left of the device's fixed box on the cursor, not the device's origin. | `place` moves each instance by its fixed box, so the device's own origin lands on the given point. |
| layout, vias | A via cut painted alone gave enclosure errors on both metals. | Magic's contact layers need their metals painted around them. | `via` paints the cut and a pad of each metal, sized for each step's rule. |
| layout, first integrator | No place along the switch row kept the switch verticals clear of the capacitor lines that come down to the same tracks. | Switches every 8 to 10 um and capacitor channels every 30.8 um overlap in x whatever the offset. | The switches and the capacitor array reach two separate bands of tracks, tied at the left end. |
| layout, OTA1 | The device generator failed inside the script. | A script procedure named `snap` replaced Magic's own command, which the generator calls. | The procedure is named `on_grid`. |
| layout, OTA1 | LVS found CONTROL shorted to both refresh-capacitor plates, and OUTP to OUTN. | A capacitor's via stack landed its m3 pad on a switch riser, and an m2 extension crossed the start of the other half's track. | An m4 jog moves each capacitor via clear of every riser, and the channel links are ordered so that each extension passes only tracks of the far half. |
| layout, OTA1 | Fingers of 4.7 and 6.3 um fell in another model width bin than the bias devices they mirror, and the extracted OTA drew 858 uA. | The kit's models change parameters between width bins. | Each row's finger width is kept in the bin of its bias reference (835 uA extracted). |
| OTA1, extracted | The extracted OTA1 held its output common mode 22 mV off VCMO, and its bench failed, while the schematic held it within 2 mV. | The schematic stated each large device as one wide transistor, which the models take from another width bin than the drawn fingers, so the extracted current and CMFB balance differed from the schematic's. | OTA1 and OTA2 are stated as the fingers that the layout draws (w per finger, m fingers), and the bias replica is trimmed for the CMFB switch charge: 3.7 mV worst extracted. |
| decision bench | With the first integrator in the bench the decision-to-DAC delay rose from 2.31 to 2.39 ns at ss_cold. | The select lines now drive the drawn DAC switches and their wires, where the bench had gate replicas and 30 fF estimates. | Kept: the 2.5 ns row still holds, and the 2.0 ns aim stays listed (decision_margin). |
| reset release | With the summing nodes held on VCM in reset, OTA2's summing nodes moved 7.3 mV at the release at ss_hot. | In operation each summing node's common mode settles where the Cs top plates' charge and the stage before's output common mode put it, not on VCM. | Tried: the summing nodes shorted together, not held, with their common mode left to the Cs top plates. Kept out, see the next rows; release_step stays listed. |
| reset release | With the summing nodes shorted by an 8 um transmission gate, OTA2's summing nodes stepped 8.6 mV at the release. | The channel charge of the switch's nfet, with 1.3 V of gate drive, lands on about 1 pF. | A minimum-size short (0.42/0.15 um): 0.69 mV at ss_hot. |
| reset release | With the summing nodes shorted, not held, the swing bench at ss_cold with zero input found OTA1's summing nodes at 0.74 to 1.02 V through the whole reset, VCM up to 0.56 V, and a 272 mV summing-node excursion inside the window. | From the deck's initial state nothing drives the summing nodes' common mode but the Cs top plates, and with the input pair near cut-off that path does not pull them in within 0.7 us. | The summing nodes are held on VCM again. The release check from a supply ramp (startup bench) had passed with 0.9 mV on the schematic, so it alone did not show the fault. |
| CI time | The clean-clone CI of the extracted first integrator took 6038 s, 38 s over the 100-minute bound. | The 30 swing runs and the sine run fill the eight workers for 65 minutes, the short benches and the 60 threshold samples follow, and the drawn-block configuration adds 324 s of OTA bench before them. | The drawn-block row runs OTA1's integrating phase only (101 s at tt instead of 179 s). The rest is recorded in the README. |
| CI | On a slower CI machine the sine run was stopped at its 90-minute time-out, so the sine row had no value and CI failed after 6902 s. | The run takes 68 minutes here with every core busy, which left the time-out 30% of room. | The sine run's time-out is 150 minutes and the swing runs' 60 minutes. |
| whole-modulator run time | No simulator setting shortened the whole-modulator runs without spoiling them. Over 80 cycles at tt against a 0.05 ns step cap: the 0.1 ns cap kept x1 within 0.035 mV, a 0.2 ns cap saved 20% of the Newton iterations with x1 up to 0.14 mV off, a 0.5 ns cap saved 33% and changed a code at cycle 10, gear integration saved 8% at most, trtol=1 cost 25 to 60% more, and device bypass saved 10% with x1 150 mV off. | Device evaluation is about three quarters of the time and the kit's logic cells hold 736 of the 936 transistors, each finger a device of its own. | The 0.1 ns cap and the default integration stay. |
| model, peak SNDR | The model's peak SNDR is 65.1 to 65.6 dB over the four corners, against 68 dB. | The worst case is the 159.9 kHz tone with both thresholds 3 sigma outward. There the ideal three-level loop alone reaches 67.1 dB at OSR 40 (2^15 samples, Blackman-Harris window), because its quantization error holds the tone's third harmonic at 479.7 kHz, near the band edge (-67 dBc at -3 dBFS), and the threshold spread costs about 2 dB more. | Three attempts, each a sweep of the model with the capacitors and block figures of run I at tt (three tones, thresholds 3 sigma inward and outward, four seeds, 2^15 codes; offline runs, not kept): (1) a smaller comparator sigma: 8, 6, 4 and 0 mV give 65.2, 65.1, 65.6 and 65.9 dB, so the offsets are not what limits it; (2) the nominal thresholds from 0.40 to 0.70 of the reference: 62.5, 65.2, 67.2, 66.3, 65.1, 65.8 and 65.1 dB, best 67.2 dB at 0.50 (67.5 dB with every error term off), still under 68 dB, and the project's threshold rows (threshold_high, threshold_low) hold the thresholds at 360 mV, 0.6 of the reference; (3) the NTF zeros spread over the band by feeding x2 back into the first integrator (x1 += a1 (u - v) - g x2, white noise only): g = 0.003 gives 69.5 dB and g = 0.0037 68.8 dB, but the specification fixes the NTF at (1 - z^-1)^2. Not mended: within the locked thresholds and the specified NTF the row is out of reach at OSR 40 with three levels, and sndr_peak stays listed with its best figure. |
| model, swing agreement | The model's one-cycle prediction of x2 missed by 15 to 22 mV, over 10% of its peak, at ss_cold and ss_hot and in 3 of the 12 -3 dBFS mismatch samples at tt. | The adders' 1.6 pF of x2 plates pull x2 about 12% towards zero at the start of p1, and OTA2 had recovered only 85% of that by the end of p1 (hold loop crossing at 26 MHz at ss_hot). Its 150 um by 1 um input pair loaded the summing node with about twice Ci2, which held the hold loop's feedback factor near 0.37. | OTA2's pair is now 150 um by 0.55 um, and two top-source fingers moved to the tail (208 uA tail, 34 uA branches, the same current): the hold loop crosses at 43 MHz at ss_hot and the x2 prediction misses by 4.7% of its peak there (50-cycle scratch run). Tried and left out, each with the ota2 bench at ss_hot: a 0.5 um pair (59.9 dB over ±0.45 V, under the 60 dB row), sinks twice as long (CMFB output common mode 82 mV under VCMO), longer or wider NMOS cascodes (gain over ±0.45 V 0.3 to 0.7 dB lower), and Cs2 = Ci2 = 0.6 pF with a 0.6 um pair (hold loop 44 MHz, but p2 slower and OTA1's p1 load larger). |
| model, swing replay | The model's first-integrator peak swing read 13.2% (run J) and 7.8% off the transistors' at ff_cold with the positive input, while each cycle's x1 prediction held within 0.6 mV. | The reference and offset were fitted to the p2 steps alone, and x1 also moves by about -0.09 mV in each p1 (switch charge and the hold phase), which added up to 17 mV over the 200-cycle replay. | The fit takes whole cycles, from one end of p1 to the next. The same run then agrees within 0.01%, and a unit test replays a record with 0.1 mV added in every p1. |
| model, first-integrator step | The full-code step of the extracted first integrator ends p2 18.8 mV past its final value at ss_cold (1.35 mV at tt), and the recorded x1 steps differ by 3.3 to 5.3 mV from the model's at the ss corners. | OTA1 rings in the p2 loop at ss_cold, which one time constant plus slew does not describe. | The model bench prints the step error (step_error_full_code_uv). The replay fits the effective reference and input offset per run so that the 200-cycle record does not drift. |
| OTA benches, loop curve | `wrdata loop_phase2_$config.txt` wrote a file named `loop_phase2_`. | ngspice reads `.txt` as part of the variable name. | The name is written `loop_phase2_{$config}.txt`. |
| datasheet, sources | The sign-off table says "on the schematic" for every row of `signoff/spradel.toml`, also for rows whose benches simulate the extracted OTA1 and first integrator. | In a configuration of kind models every row is reported against the schematic. | The generator takes each row's source from the "extracted by the project" lines in its runs' `cells.spice`, checked against the cells' layout keys. |
| layout pictures | `doc/layout_ota1.png` was 101 kB. | It was drawn at 1000 x 740. | It is drawn at 800 x 592 (68 kB). |
| datasheet tests | The generator's tests failed on a clean clone, because their small sign-off run was missing. | The ignore rule `build/` also hid `tests/cases/datasheet/build/`. | The rule is `/build/`, and the small run is committed. |
| whole modulator, sine | Run I's sine run read 57.9 dB against the 60 dB row, on the same netlists on which runs G and H had read 60.7 and 60.6 dB. | Magic's extraction writes the first integrator's parasitic capacitors in a different order from one clean build to the next, with a few values differing in the seventh digit (ff_cold swing runs of runs H and I compared), so the simulator's sums differ in their last digits and the loop's chaotic code pattern carries that into a different record. One record of 1024 codes holds only eight in-band noise bins, so its reading moves by a few dB. | The spread was real, but the circuit also sat 6 dB under the model: see the next row. |
| OTA1, large steps | The transistor sine at -6 dBFS read 58 to 61 dB where the model of the same corner gives 66.4 dB (300 records of 1024 codes at tt: mean 67.0, lowest 60.8 dB), with a flat in-band floor near -67 dBc per bin instead of the model's f^2 rise. A 290-cycle swing run at tt driven with a -6 dBFS sine at fs/50 (not a project bench) showed x1 steps off the linear charge transfer by 0.76 mV rms and up to 4.8 mV, fitted by 0.014 V^-2 times the cube of u - v. | OTA1's output branches carried 135 uA against a 550 uA tail. A DAC step of u - v up to 1.5 of the reference steers the whole tail into one fold node, whose sink then carries less than the pair gives it: that NMOS cascode cuts off, the fold node runs from 0.19 to 0.68 V, and x1 is still 10.7 mV off at the end of p2 for u - v = 0.9 V (static p2 step of the schematic OTA1 with integ1 at tt), against 0.6 mV at 0.6 V. Small steps settle within 2 uV, so the OTA benches and the DC-input swing runs did not see it. | Top sources of 28 fingers (321 uA, above half the tail), a tail of 52 fingers (596 uA), sinks of 2 x 24 fingers and NMOS cascodes of 24 fingers: a full steer leaves each cascode 24 uA, the fold node stays under 0.31 V and the same step ends 0.49 mV off (0.21 mV at 0.6 V; the old sizes 10.7 and 0.57 mV), nearly in proportion to the step. With 24 top fingers and the 48-finger tail, a repeat of the sine-driven swing run cut the residual from 0.76 to 0.11 mV rms and the cubic term 18 times. The half tail and the top source fill the sinks, so the CMFB's control half carries what the fixed half does: with 24 or 28 top fingers on the 48-finger tail the control half carried 0.77 or 0.92 of the fixed half and the SC CMFB put the output common mode 20 to 23 mV under VCMO at ss_hot and ff_cold. OTA1 draws 1.23 mA instead of 0.82 mA, and its DC gain over +-0.3 V fell from 66.9 to 61.9 dB at ss_hot (drawn OTA1, extracted), under the 63 dB aim of the repair. Run J's sine read 68.7 dB, and two one-corner sine runs outside CI 68.3 dB (48-finger tail) and 67.3 dB (committed sizes). |
| OTA1, corner crossing | OTA1's gain over ±0.3 V read 58.8 dB at ff, 1.71 V, 85 C, once the fold sinks carried more than the whole tail. | The branches carry 448 uA there. At the low output the NMOS cascode had 0.24 V across it, with the fold nodes at 0.21 V, and the PMOS cascodes ran at 2.3 times the replica's current density, leaving the top sources 0.37 V. | The NMOS cascodes are 40 fingers of 18.75 um and the PMOS cascodes 24 fingers, which lifts the fold nodes by 35 mV and gives the top sources 60 mV more: 61.6 dB at the crossing and 64.5 dB at ss_hot (ota1 bench, extracted). Tried with a schematic copy of the bench and left out: longer NMOS cascodes, wider NMOS or PMOS cascodes alone (59.7 to 60.8 dB), VBNC 20 mV up or down, and NMOS cascodes 2 um long and 50 um wide (61.7 dB, but a 34 um taller row). |
| model bench, hold deck | A first cut of the p1 kick deck read OTA1's kick as 0.22 of x1 with a 3.1 ns recovery at tt, against 0.47 and 2.0 ns from the same deck with finer control sweeps. | The held CMFB control node leaves the common-mode loop open, so 0.3 mV of control moves the output common mode by 0.3 V. Sweeps in 20 mV and 1 mV steps, cut to save three minutes of DC sweeps, left OTA1's output common mode at 0.26 V. | Three sweeps narrow the control down to 10 uV steps (about 230 points an OTA), and the bench fails when either output common mode is more than 20 mV from VCMO before its kick. |
| model bench, threshold sigma | The model took 11.6 mV as the threshold sigma at ss_cold, where the mismatch rows read 10.1 and 10.2 mV. | The ss_cold entry had been copied from the low threshold's figure at tt. | The entry is the larger of the two ss_cold rows, 10.2 mV. |
| whole modulator, sine | The -6 dBFS sine at tt read 64.5 dB in run L (64.2 dB in run K and 64.5 dB on a local build, the same netlists) against 68.7 dB in run J, still over the 60 dB row. | Not a loss of the circuit. The sine post script now replays each run through the model cycle by cycle. On a 1121-cycle run at tt with the adder's thresholds at 0.5 (local build, the earlier comparator), every one of the 775 codes that lie clear of the thresholds equals the model quantizer's decision, x1 and x2 follow the model within 2.5 and 2.1 mV, and taking those residuals out of the codes moves the SNDR by 0.2 dB (66.4 against 66.6 dB). The noiseless model driven by the run's own input reads 64.7 dB, and 32 repeats of it with 60 uV of dither read 68.5 dB on average with a spread of 2.7 dB (64.6 to 75.5 dB). One 1024-code record cannot resolve a few dB. | Nothing to mend. The replay's figures (sine_x1_prediction_mv, sine_code_misses, sine_model_sndr_mean_db and the others) are printed beside sndr_db in every sine run, so a loss that the model does not carry would show. |
| model sweeps | `make model-sweep` stopped after its model bench run and never swept. | `signoff sim` exits 1 when a row is missed, and sndr_peak is missed. | A shared `model-run` target clears its folder, runs the bench, ignores that exit status and fails only when the log holds no sndr_peak_db; the sweep scripts fail on any missing figure. |
| sine bench, post script | The first replayed full-length sine run ended without its SNDR figure (No module named 'control'). | The run was started from a shell without the project's virtual environment, and the post script now imports the model, which needs python-control. | The post was run again on the same folder inside the environment; CI's `.ci/run` installs the packages before any bench. |
| decision bench | After the adder moved to thresholds at 0.5, the bench's search stopped at its edge (313.5 mV). | It still searched around ±0.36 V. | The search is centred on ±0.30 V. |
| comparator, first stage | The first stage of the stored-offset comparator gained 3.15 instead of about 9. | The lvt pair at 0.35 um has about 37 kOhm of output resistance beside its 17.5 kOhm load. | The pair is 1 um long (gain 4.6 a stage). |
| comparator, latch reset | With the latch reset at p2e falling, its inputs still held 14 mV and the second stage -0.6 mV 0.5 ns before STORE fell. | The reset edge kicked the latch inputs late in the storage window. | The latch resets as storage begins, while the storage switches are on, and an output latch holds the decision for the DAC until LATCH falls. |
| comparator, p1 kick | The first cut with a small input pair took a 5.8 mV differential kick when p1 fell. | The adder's bottom plates float when p1 falls, and the p1 switch charge moves both top plates by about 45 mV; the small pair's on side carries more capacitance than its off side. | 200 fF capacitors on both comparator inputs (1.0 mV at a 40 mV input), for 6% more attenuation. |
| comparator, latch inputs | The stored-offset comparator's upper threshold read 5.2 mV sigma on 8 samples. | The latch input devices' overlap capacitance fed the drains' split back onto the floating latch inputs and shrank their difference from 19 to 5 mV as regeneration began. | Neutralization capacitors from each latch input to the opposite drain: 2.9 mV on 30 samples. |
| decision bench, kick | The largest kick at the comparator input reads 3.7 to 4.0 mV, over the 2.2 mV kickback term of the model agreement. | The adder's own p1 switch charge when p1 falls, after the decision; with both comparators replaced by 450 fF capacitors it reads 4.3 to 5.0 mV. The old 1.4 pF preamplifier had hidden it behind a larger top-plate capacitance. | Not mended. The kick near a threshold, which can move a decision, is 0.03 to 0.16 mV (kickback_threshold_mv) and stays inside the term. |
| OTA1, p2 noise | Longer folding sinks (1.5, 2, 3 and 4 um, 24 fingers; 16 fingers at 1 and 2 um), a 0.35 um input pair and resistor degeneration of the sinks were tried to cut OTA1's p2 noise below 19.3 uV (noise bench, tt at 85 C, extracted). | The sinks and the replica share VBN with OTA2, whose gain over ±0.45 V has 0.8 dB of margin at ss_hot, so each sink change moves OTA2 too, and the fold nodes leave little headroom. At 1.5 um only flicker fell (11.3 to 8.6 uV), settling slowed and start-up took 1.37 us; at 2 um OTA1's margin at ff_cold fell to 59.96 degrees; at 4 um and at 16 fingers of 2 um OTA2's ±0.45 V gain fell to 58.8 and 59.3 dB; degeneration (schematic only) cut the noise by 17% but left the sinks 30 mV above saturation. | The sinks stay at 1 um. The shorter, wider input pair stays (21.2 to 19.3 uV, flicker 15.5 to 11.3 uV). A separate sink bias for OTA1 would lift the limit. Tried again on the circuit with the stored-offset comparator, the 1.5 um sinks read 67.25 dB at ss_hot on the model bench against 68.00 dB without them (flicker 8.6 uV, full-code step error at ss_cold 0.20 mV), so the slower settling costs more than the flicker gains. |
| CI | Run M took 116 minutes against the 100-minute aim and near the 120-minute limit (rows 5378 s, faults 1277 s). | signoff runs a planted fault's corners one after the other, and the NTF fault reran the whole model bench at all four (about 20 minutes); the threshold bench's storage phase and the larger comparators added 12 minutes to the rows. | The NTF row is judged on a bench that reads the capacitors without simulating (`benches/ntf.py`); its fault now takes seconds. |
| kit cells, power and decision time | With the kit cells simulated from their extracted layouts and the supply taken on the VDD pin, total power at tt read 3.501 mW at -0.4243 V and 3.498 mW at +0.4243 V, over the 3.5 mW limit, and the decision delay 3.15 ns at ss_cold, over its 2.5 ns row (swing and decision benches, one-corner runs on a local build). | The benches had simulated the kit cells from their bare netlists, with no junction areas and no in-cell wiring, because signoff gives a kit cell its extracted view only where the deck reaches it, and a listed block hides the cells inside it. Extracted, each of the clock generator's four delay cells ran 0.15 to 0.17 ns slower at ss_cold, and its register-clock RC charged 216 fF from P2 every cycle, 28 uW. The swing bench also fed VDD through 1 Ohm, so the pin sat 2 mV low. | The blocks made of kit cells are included by the top level and the benches instead of listed, and the supply drives the VDD pin. The non-overlap NORs take the late phases directly, the late-phase leads are clkbuf_1, the RC keeps its product with 54 fF into a buf_2, and the bias reference resistor is 38.75 um, which sets every bias current 1.2 % lower: 3.441 mW at tt and 2.34 ns at ss_cold (run N). |
| bias, cascode gates | With the bias's two cascode-gate branches at 5 uA instead of 10 uA, 25 uW less, VBPC moved by 44 mV and VBNC by 27 mV at tt. | The halved devices fall in other width bins of the kit's models than the devices they mirror. With the resistors trimmed to the old levels at tt, the levels still moved by 20 to 30 mV at ff, 1.71 V, 85 C. | Kept out. The bias reference resistor was lengthened instead. |
| CI | With the kit cells extracted, the landing CI stopped at its 7200 s limit inside the modulator rows, where the same commit had run in 6968 s on an eight-core machine of the same kind. | Every whole-modulator cycle costs about 5.3 s of CPU with eight runs at once, a third more than on an idle core, and the 30 swing runs, the sine run and the 64 threshold runs keep the eight cores busy for about 107 minutes. No simulator setting helped: against a 0.05 ns reference at reltol 1e-4, a 0.2 ns step cap saved 26 % of the time but changed a code 80 cycles after the release at tt and 16 at ff_cold, where the 0.1 ns cap held every code for 83 and 84 cycles, and gear integration took more steps than the trapezoidal rule. | The reset hold chain has two stages instead of four (64 fewer transistors in every whole-modulator run), the decks raise RST_N 50 ns later so that the integrators are still released 0.78 us into the run, the threshold bench takes five steps over ±24 mV at the same 1.5 mV resolution instead of six over ±48 mV and loads the quantizer with the DAC's gate capacitance instead of the DAC select logic, whose 110 transistors made each step 1.7 times longer for the same thresholds (6.8 s against 4.0 s a step at ss_cold), and the drawn block's sign-off runs beside the modulator's. Run O still took 7234 s, with the sine run at 100 minutes against 83 in run N for nearly the same circuit, so the machine's speed moves the total by more than these cuts, and the whole-modulator runs (778 of its 903 CPU minutes) need a cut of their own. |
