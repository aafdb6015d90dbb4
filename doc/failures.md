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
