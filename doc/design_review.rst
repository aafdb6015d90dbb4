Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. A second reading of the plan added four more
cases (S1 to S4), found by reading alone. The table keeps each case, its severity, the fix and the bench,
test or run that covers it. "Not built yet" means that the part that the case concerns does not exist yet
and its rule stands in the pending list.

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
     - Not built yet (model bench). The swing bench writes x1, x2, the adder outputs and the codes for it.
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
     - ota2 bench, row ota2_gain_wide: 47 dB at ss_hot, still open and listed. The model flag is not
       built yet.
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
     - Comparator mismatch run. The model's offset pair is not built yet.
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
     - The agreement figure will also predict each cycle's next x1, x2 and y from the recorded states with
       the model's coefficients, and fail when any differs by more than 10% of its peak.
     - Not built yet (model bench). The swing bench already writes x1, x2 and both adder outputs.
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
