Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. A second reading of the plan added four more
cases (S1 to S4), found by reading alone. The table keeps each case, its severity, the fix and the bench,
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The swing agreement at -3 dBFS DC jumps by 30% for a 0.06% input change, because a 200-cycle DC
       pattern is chaotic.
     - blocks swing_agreement
     - The model's first integrator is driven by the transistor run's own code sequence, with the same
       reset and window.
     - swing bench post script, row swing_agreement at every corner and both signs; pytest
       test_agreement (test_ideal_record_agrees, test_reference_and_offset_are_fitted).
   * - 2
     - The OTA benches have capacitor-only nodes with no DC path. ngspice falls back to a transient
       operating point and exits 0 with the output far from VCMO.
     - blocks ota rows silently
     - The benches settle the CMFB in a clocked transient, hold each capacitor-only node through 1 TOhm at
       its settled value and fail on a common-mode error over 20 mV, "singular matrix" or "Transient op".
       Leakage of about 1 nA moves a node held only through 1 TOhm by volts, so a bench switch also holds
       each node in the DC and AC runs and opens during the settling transient.
     - ota1 and ota2 benches; the fault ota_hold_removed.
   * - 3
     - A 10/20 um transmission gate at 0.75 V is 661 Ohm at ss_cold, over the 300 Ohm budget.
     - blocks sndr_peak
     - Levels lowered to VREFP 0.70 V, VREFN 0.10 V, VCM 0.40 V. Input and DAC gates are 22/44 um.
     - ron bench, row switch_ron_wide, at every corner.
   * - 4
     - dc_error counted from RST_N includes the four cycles with the DAC held at 0.
     - blocks dc_error
     - The 200-cycle window starts when INT_RST falls, plus the output latency.
     - swing bench post script; its unit test with a four-zero prefix.
   * - 5
     - OTA1 in the hold phase has about twice the crossover of the integrating phase, so its phase margin
       there is lower.
     - stability unshown
     - Both OTAs are sized for 60 degrees in both phases.
     - ota1 and ota2 benches (pm_deg and pm_hold_deg).
   * - 6
     - x2 and y swing about three times the linear bound, beyond OTA2's verified output range.
     - degrades margin
     - OTA2 is checked over ±0.45 V differential output. The comparator preamplifier takes ±150 mV.
     - ota2 bench, row ota2_gain_wide at every corner. The model bench prints the x2 peak of each sweep's
       best point as a fraction of the reference, but raises no flag of its own. OTA2 over ±0.45 V at ff,
       1.71 V, 85 C stays listed (crossing_ota2_wide_ff_hot_low).
   * - 7
     - A transistor-level sine record of 1024 cycles takes 20 to 60 minutes on one core.
     - blocks sine_sndr by time-out
     - 1024 cycles after 64 settling cycles, minutes = 60 for the sine bench, one run per DC input in the
       swing bench.
     - sine bench; measured times in the README.
   * - 8
     - The decision path through the encoder cells takes 2.0 to 2.5 ns at ss_cold, over the 1.5 ns budget.
     - degrades margin
     - The thermometer outputs drive the DAC selects directly, gated by p2. The encoder feeds only the
       output register.
     - decision bench at every corner.
   * - 9
     - Comparator offset had no line in the SNDR budget and can cost 0.5 dB at σ = 2 mV.
     - blocks sndr_peak
     - Thresholds at ±0.6 of the reference and a comparator offset σ of at most 1 mV.
     - threshold bench, rows threshold_high_sigma and threshold_low_sigma. The model bench moves both
       thresholds 3 sigma inward and outward (row sndr_peak).
   * - 10
     - The power table did not add up.
     - cosmetic
     - Corrected to 2.8 mW.
     - swing bench power_mw by pin at typical.
   * - 11
     - Adder bottom plates returned to VCM while x1 and x2 sit at VCMO, so the comparator input common
       mode stepped.
     - degrades margin
     - Each pair of adder bottom plates is shorted in p2, which returns it to its own source's common
       mode without loading the divider.
     - swing bench prints the comparator input common mode.
   * - 12
     - The divider current through the 10 Ohm reference source moves the reference.
     - degrades margin
     - Divider of at least 200 kOhm of res_high_po, MIM decoupled.
     - swing bench prints VCM and VCMO.
   * - 13
     - The CPU estimate of 3 minutes per 200 cycles was optimistic.
     - CI time
     - Measured and written in the README.
     - CI log.
   * - S1
     - The swing agreement feeds the transistors' own codes to the model's first integrator, so a wrong
       second integrator, adder or quantizer passes it and the model's SNDR stays unchecked.
     - blocks sndr_peak silently
     - The agreement figure also predicts each cycle's next x1, x2 and y from the recorded states with
       the model's coefficients, and fails when x1 or x2 differs by more than 10% of its peak or y by
       more than 0.05 of the reference.
     - swing bench post script, row swing_agreement; pytest test_agreement (test_threshold_error_fails,
       test_weight_error_fails, test_integrator_error_fails).
   * - S2
     - The plan's DAC select equations turn on both reference selects for hi = 1, lo = 0 and short VREFP
       to VREFN.
     - shorts the reference
     - SELP = hi·lo·p2, SELN = !hi·!lo·p2, SELZ = (hi xor lo)·p2, with INT_RST forcing SELZ.
     - dacsel bench, all four input pairs and reset, at every corner.
   * - S3
     - A fast supply ramp can start the bias through coupling alone, so the start-up bench passes with a
       broken start-up circuit.
     - dead chip unshown
     - The startup bench also releases the bias from its zero-current state with the supply up, and ramps
       the supply over 1 ms. Each case must settle.
     - startup bench (settle_released_us, settle_slow_ramp_us).
   * - S4
     - With a rectangular window even the ideal loop reads about 43 dB for some records, against the
       60 dB row.
     - blocks sine_sndr
     - Hann window. DC's and the tone's leakage bins are left out, and each is given the power of its
       nearest counted bin.
     - test_spectrum: the ideal loop's bitstream at the sine bench's length reads 68 ± 2 dB.

Review of the first cut
-----------------------

After the first transistor-level landing, the netlists, benches and waveforms were reviewed again (cases 14
to 23), and the revised plan once more (cases 24 to 28). Each case below names its repair and the bench,
test or run that shows it. The figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Common modes are undefined after reset: VCM at -0.09 V when the loop starts at ss_cold and still 9 mV
       high after 5 us, because shorted plate pairs keep whatever common mode they had and the Cs top plates
       pump charge into a 55 kOhm tap.
     - degrades every transistor row
     - Every switched-capacitor node has a driven common mode in every phase and in reset. The DAC zero level
       puts both Cs1 bottom plates on VCM, the adder plates return to VCM (u) or VCMO (x1, x2), the Cs2
       plates return to VCMO, and the divider runs at 38 uA. The decks hold RST_N for 0.7 us, so the
       CMFB loops have settled from the operating point when the loop starts.
     - startup bench: VCM, VCMO, both summing nodes and both comparator inputs within 10 mV of their settled
       values (settle_us) at every corner. swing bench: each level's worst deviation in the window
       (``*_deviation_mv``).
   * - 15
     - The analog reset is released 4.7 ns into p2, during a charge transfer, and the charge left over depends
       on the time step.
     - degrades margin
     - INT_RST comes from a flip-flop chain on the rising p1e, where p2 and p2e are low. No code is dropped
       any more, and the output is valid from the first register edge after the release.
     - swing bench at every corner: rows reset_release_delay, reset_release_after_p2 and
       reset_release_after_p2e. Over 60 cycles at tt the 0.1 ns step cap gives the codes of a 0.05 ns
       reference at reltol = 1e-4, with x1 within 0.066 mV (doc/failures.md, "whole modulator, step cap").
   * - 16
     - The adder attenuation with the preamplifier input is 27, not 15, so a 1 mV comparator offset is 27 mV
       at the input, and the 30 fF threshold capacitor is not built of units.
     - blocks sndr_peak
     - Adder unit of 200 fF, C_T of three tenths of it by count, a standard-pfet preamplifier whose input
       pair matches 1.5 times better for the same capacitance.
     - threshold bench: rows threshold_high_sigma and threshold_low_sigma (30 samples, tt and ss_cold),
       threshold_high and threshold_low at every corner.
   * - 17
     - The noise bench breaks the loop with voltage injection only, refers OTA noise at the summing node and
       counts the p2 switch noise twice. Flicker is in no total.
     - model parameters wrong
     - The bench takes the noise across Cs1 in the closed p2 loop from .noise, adds kT/C of p1 and the second
       integrator referred back, and prints thermal, flicker and their sum as estimates.
     - noise bench, rows noise and noise_stretch; pytest test_noise.
   * - 18
     - The OTA NMOS stack is starved: 60.4 dB at ss_hot, 51 dB at ff, 1.71 V, 85 C, OTA2 47 dB over ±0.45 V.
     - degrades margin
     - The sinks and cascodes run near weak inversion with the fold nodes near 0.19 V, the input pairs are
       1.5 times wider and the PMOS cascodes are 2 um long.
     - ota1 and ota2 benches at every corner, and the crossings run (README, "Corner crossings"). OTA1's
       cascodes were widened later for 61.6 dB at ff, 1.71 V, 85 C, under the 63 dB aim but over the 60 dB
       row. OTA2 over ±0.45 V at ff, 1.71 V, 85 C stays listed (54.2 dB).
   * - 19
     - The CMFB control-side switches measure 103 kOhm at ss_cold, a 16 ns refresh time constant.
     - degrades margin
     - Switches of 1 to 4 um, each under a 2.6 ns time constant at ss_cold.
     - ota1 and ota2 benches print the SC CMFB's own output common mode (cmfb_vocm, cmfb_vocm_hold).
   * - 20
     - The decision bench stands B-sources and an ideal switch in for the adder.
     - hides faults
     - The bench drives the real adders, quantizer, DAC logic and clock generator, and finds the thresholds at
       the corner before it sets the 1 mV cases.
     - decision bench at every corner. The 0.5 ns margin is not reached (2.47 ns at ss_cold) and is listed
       (decision_margin).
   * - 21
     - 19 of 66 one-line slips in the measurement code pass the tests.
     - tests too loose
     - Tests for each slip. The band-edge bin now counts the leakage past the edge.
     - pytest. Of 131 slips tried on a copy, 130 fail a test; the survivor gives the same crossing times.
   * - 22
     - ``make crossings`` stops at its first miss.
     - crossings unrun
     - Every case runs, and the target exits non-zero at the end, naming the failed cases.
     - make crossings, recorded in the README.
   * - 23
     - A clean-clone CI took 6610 s, 1541 s of it on faults whose broken OTA bench ran for 15 minutes a corner.
     - CI time
     - The OTA bench stops at once on a broken operating point, the early phase drivers are sized to their
       loads, and the threshold mismatch rows start ahead of the short rows.
     - CI wall time in the README.
   * - 24
     - Holding only the top plates on VCM in reset leaves the summing nodes at VCMO, and the release pushes
       3.4 pC into VCM.
     - degrades margin
     - The summing nodes are held on VCM and the OTA outputs shorted in reset, so Ci carries VCMO - VCM.
     - startup bench, row release_step at ss_hot and ff_cold. In run G (first integrator extracted) VCMO
       holds within 0.5 mV and VCM within 1.3 mV at every corner, but the summing node of OTA2 moves up to
       7.3 mV at the release (ss_hot), and the row stays listed with three attempts. Shorting the summing
       nodes together instead, with their common mode left to the Cs top plates, moved them by
       2 mV at most at the release, but left that common mode undriven from a cold start (swing bench,
       ss_cold, zero input: 272 mV inside the window), and was taken back.
   * - 25
     - A 15 mV input-referred comparator sigma is out of reach with a 100 fF adder unit.
     - degrades sndr_peak margin
     - Adder unit of 200 fF. OTA1 drives 3.2 pF of adder a side in p1, and its bench carries that load.
     - threshold bench: 10.1 to 13.8 mV sigma over the four corners (30 samples each).
   * - 26
     - One record's SNDR spread between noise seeds is larger than the margin of sndr_peak.
     - sndr_peak can pass or fail on the seed
     - The model averages each point's in-band noise power over four seeds and prints each seed's figure.
     - model bench, row sndr_peak; pytest test_model (test_seed_sets_agree: two sets of eight seeds agree
       within 0.2 dB).
   * - 27
     - With one control-logic clock, INT_RST falls inside p2.
     - degrades margin (partial first transfer)
     - The reset chain runs on p1e and the output register on REGCLK.
     - swing bench, rows reset_release_delay and reset_release_after_p2; logic bench, rows logic_failures
       and logic_reset_unknowns, with the planted fault logic_hold_short.
   * - 28
     - The model's agreement check takes the codes from the record, so a wrong quantizer passes it.
     - verification gap
     - The swing post script checks every recorded code against the model's quantizer where the quantizer
       input lies more than 3 sigma plus kickback from a threshold.
     - swing bench post script, row swing_agreement; pytest test_agreement (test_wrong_code_fails).

Review of the corners, layout and model landing
-----------------------------------------------

After the third landing the model read 65.3 dB worst against the 68 dB row. The review re-ran the model
with the landed stage figures, read the swing waveforms at ss_cold and checked the comparator and adder
netlists (cases 29 to 36), and a second reading of the revised plan added cases 33 to 37. Each case
below names its repair and the bench, test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The peak SNDR row was called out of reach from three model sweeps that each changed one thing.
       Together, thresholds at ±0.5 and a 3 mV threshold sigma read 67.5 to 68.0 dB.
     - sndr_peak called out of reach too early
     - Thresholds at ±0.5 of the reference and comparator offsets stored every cycle, both built on
       transistors. The threshold sweep from 0.45 to 0.60 is recorded, and the budget is taken term by
       term on the model.
     - model bench, row sndr_peak at every corner; ``make threshold-sweep`` and
       ``scripts/sndr_budget.py`` (README, error-budget model).
   * - 30
     - Each threshold's sigma at the input was 11.9 mV, because the preamplifier's gate capacitance held
       the adder's attenuation at 23 to 27.
     - blocks sndr_peak
     - Two resistor-loaded preamplifier stages with their offsets stored on coupling capacitors in every
       p2, an nfet latch after them. The attenuation falls to 15.1 to 16.5.
     - threshold bench, rows threshold_high_sigma and threshold_low_sigma at tt and ss_cold (30 samples,
       at most 3 mV).
   * - 31
     - The model did not carry the kick that x1's adder plates pass to x2 in p1, and the transistor sine
       read 64.5 dB against a model mean near 67 dB.
     - model fidelity
     - The hold deck measures the cross kick (0.15 of x1 at its peak, 0.013 of x1 left at the end of p1
       at tt) and the model adds what is left to the x2 that the adder samples. The sine post script
       replays its run through the model cycle by cycle.
     - model bench (ota2_cross_kick_p1, ota2_cross_left_uv); sine bench post script (sine_code_misses,
       sine_model_sndr_mean_db); pytest test_model (test_cross_kick_left_on_x2,
       test_adder_sees_cross_kick_on_x2), test_sine.
   * - 32
     - The generated datasheet named a path of the machine that ran it and said that the run recorded no
       commit.
     - records
     - The generator takes the run's name, commit and date and fails without them.
     - pytest test_datasheet (test_names_run_commit_and_date_and_no_path, test_missing_origin_fails,
       test_garbled_origin_fails).
   * - 33
     - The equalizer shorted the preamplifier outputs through all of p2, the storage window.
     - defeats the offset storage
     - Each stage's equalizer acts from the decision until the latch resets, 0.2 ns after STORE rises.
       That is about 1 ns after p2e rises rather than by p2e rising, and about 11 ns of storage follow,
       with the stages starting balanced.
     - threshold mismatch rows.
   * - 34
     - The latch reset at p1e rising would kick the released latch inputs for all of p1.
     - defeats the offset storage
     - The latch resets as storage begins, with the storage switches on. An output latch holds the
       decision for the DAC until p2e falls. The clock generator makes STORE (p2 rising until just before
       p1e rises) and LATCH (p1e falling until p2e falls) from a two-gate phase memory.
     - clkgen bench (reset_lead_ns, store_lead_ns at every corner); decision bench with both previous
       decisions; threshold mismatch rows.
   * - 35
     - A threshold of 0.5 needs Ct = Cu/4, which ten 20 fF u pieces cannot give.
     - breaks ntf_inband and unity signal transfer
     - u is eight 25 fF pieces and the threshold two of them. One 200 fF square of x1 and x2 equals the
       eight pieces at the nominal edge term.
     - row ntf_inband; rows threshold_high and threshold_low (285 to 315 mV); pytest test_model
       (test_one_threshold_piece_halves_threshold).
   * - 36
     - The SNDR budget did not close on the plan's own figures, and OTA1's p2 noise is its largest
       thermal part.
     - sndr_peak at the edge of the loop
     - OTA1's input pair runs at half its length with twice the fingers (same gate area), which cuts its
       p2 noise from 21.2 to 19.3 uV and its flicker from 15.5 to 11.3 uV (noise bench, tt at 85 C,
       extracted). Longer or degenerated sinks were tried and kept out (doc/failures.md).
     - noise bench; model bench; signoff/pending with the budget term by term where sndr_peak is unmet.
   * - 37
     - The decimation filter's figures would be blind to its own droop and folding.
     - decimation filter
     - Not built yet.
     - Not built yet.
   * - 38
     - Kit cells were simulated bare. Extracted, power reads 3.501 mW (tt), decision 3.15 ns (ss_cold).
     - power row missed
     - Kit cells extracted. Fewer clock delay cells, smaller register RC, bias 1.2 % lower.
     - swing bench, both signs; decision bench.
