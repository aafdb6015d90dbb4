#!/usr/bin/env python3
# Start-up of the bias and the CMFB loops
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BIAS_LIMIT = 0.05
CM_LIMIT = 0.020
LEVEL_LIMIT = 0.010

# supply ramp, reset hold and run length of the whole-modulator case
RAMP = 0.2e-6
RESET = 2.2e-6
STOP = 3.3e-6
CLOCK_DELAY = 5e-9
PERIOD = 25e-9
PHASE = PERIOD / 2
LEVELS = ("vcm", "vcmo", "sum1", "sum2", "comparator_high", "comparator_low", "stored_first_high",
          "stored_first_low", "stored_latch_high", "stored_latch_low")

MODULATOR = """* Whole modulator from a supply ramp
.include {header}
.include {netlist}
.include {root}/netlist/spradel.spice
.param ramp={ramp}
VSUP vsup 0 PWL(0 0 {{ramp}} {vdd})
RSUP vsup vdd 1
VREFP vrefp_src 0 PWL(0 0 {{ramp}} 0.7)
RREFP vrefp_src vrefp 10
VREFN vrefn_src 0 PWL(0 0 {{ramp}} 0.1)
RREFN vrefn_src vrefn 10
VINP vinp_src 0 PWL(0 0 {{ramp}} 0.4)
RINP vinp_src vinp 100
VINN vinn_src 0 PWL(0 0 {{ramp}} 0.4)
RINN vinn_src vinn 100
VCLK clk_src 0 PULSE(0 {vdd} 5n 150p 150p 12.35n 25n)
RCLK clk_src clk 50
VRST rst_src 0 PWL(0 0 {reset} 0 {reset_edge} {vdd})
RRST rst_src rst_n 50
XDUT vdd 0 vinp vinn vrefp vrefn clk rst_n dout1 dout0 spradel
CDOUT1 dout1 0 20f
CDOUT0 dout0 0 20f
.control
save vsup xdut.vbp xdut.vbn xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.vcmo xdut.vcm
+ xdut.sum1p xdut.sum1n xdut.sum2p xdut.sum2n xdut.yhp xdut.yhn xdut.ylp xdut.yln xdut.int_rst
+ xdut.xq.xhigh.second_gate_p xdut.xq.xhigh.second_gate_n xdut.xq.xhigh.latch_p xdut.xq.xhigh.latch_n
+ xdut.xq.xlow.second_gate_p xdut.xq.xlow.second_gate_n xdut.xq.xlow.latch_p xdut.xq.xlow.latch_n
* Cap the step at 0.1 ns, as in every whole-modulator deck, so that the flip-flops of the reset chain
* are not stepped over.
tran 0.1n {stop} uic
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcmo)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vcmo)
let sum1 = (v(xdut.sum1p) + v(xdut.sum1n)) / 2
let sum2 = (v(xdut.sum2p) + v(xdut.sum2n)) / 2
let comparator_high = (v(xdut.yhp) + v(xdut.yhn)) / 2
let comparator_low = (v(xdut.ylp) + v(xdut.yln)) / 2
* Take the stored levels as the common mode of each pair of coupling-capacitor plates on the latch
* side. Their difference carries the comparator's input in p1.
let stored_first_high = (v(xdut.xq.xhigh.second_gate_p) + v(xdut.xq.xhigh.second_gate_n)) / 2
let stored_first_low = (v(xdut.xq.xlow.second_gate_p) + v(xdut.xq.xlow.second_gate_n)) / 2
let stored_latch_high = (v(xdut.xq.xhigh.latch_p) + v(xdut.xq.xhigh.latch_n)) / 2
let stored_latch_low = (v(xdut.xq.xlow.latch_p) + v(xdut.xq.xlow.latch_n)) / 2
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(vsup) v(xdut.vbp) v(xdut.vbn) cm1 cm2 v(xdut.vcm) v(xdut.vcmo) sum1 sum2
+ comparator_high comparator_low stored_first_high stored_first_low stored_latch_high stored_latch_low
+ v(xdut.int_rst)
.endc
.end
"""

BIAS = """* Bias generator {title}
.include {header}
.include {netlist}
VSUP vsup 0 {supply}
RSUP vsup vdd 1
XBIAS vdd 0 vbp vbpc vbnc vbn bias
* mirror the reference current into a sense source
XPROBE probe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VPROBE probe 0 0.9
{initial}
.control
save vsup vbp vbn i(VPROBE)
tran {step} {stop} uic
let ibias = i(VPROBE)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vsup) ibias v(vbn)
.endc
.end
"""


def run_deck(name, text):
    deck = RUN / f"{name}.sp"
    deck.write_text(text)
    print(f"startup: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "singular matrix" in log.lower() or "timestep too small" in log.lower():
        sys.exit(f"startup: {name} simulation failed, see {name}.log")
    table = np.loadtxt(RUN / f"{name}.txt", skiprows=1)
    if table.ndim != 2 or table.shape[0] < 100:
        sys.exit(f"startup: {name} wrote no usable waveform")
    return table


def settle_time(time, good, start):
    # Settled means good from some instant to the end of the run
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    last_bad = time[bad[-1]] if bad.size else time[0]
    return max(last_bad, start) - start


def crossings_down(time, values, level):
    above = values > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (time[index + 1] - time[index])


def steady(values, time, fraction=0.1):
    tail = time >= time[-1] * (1 - fraction)
    return float(np.mean(values[tail]))


def modulator_case():
    text = MODULATOR.format(header=HEADER, netlist=NETLIST, root=ROOT, vdd=VDD, ramp=f"{RAMP:g}",
                            reset=f"{RESET:g}", reset_edge=f"{RESET + 150e-12:g}", stop=f"{STOP:g}")
    table = run_deck("modulator", text)
    time = table[:, 0]
    signals = dict(zip(("supply", "vbp", "vbn", "cm1", "cm2") + LEVELS, table[:, 1:-1].T))
    int_rst = table[:, -1]

    # Sample at the end of each clock phase, away from the switching kicks
    instants = np.arange(CLOCK_DELAY + PHASE, time[-1], PHASE) - 0.2e-9
    sampled = {name: np.interp(instants, time, values) for name, values in signals.items()}

    # Judge the bias and the OTA output common modes over the reset hold
    held = instants < RESET
    vbp, vbn = sampled["vbp"][held], sampled["vbn"][held]
    vbp_final, vbn_final = steady(vbp, instants[held]), steady(vbn, instants[held])
    alive = (VDD - vbp_final > 0.3) and (vbn_final > 0.3)
    print(f"startup: modulator VBP {vbp_final:.3f} V, VBN {vbn_final:.3f} V, "
          f"OTA1 CM error {1e3 * sampled['cm1'][held][-1]:.1f} mV, "
          f"OTA2 CM error {1e3 * sampled['cm2'][held][-1]:.1f} mV")
    if not alive:
        sys.exit("startup: bias stayed off in the modulator")
    good = ((np.abs(vbp - vbp_final) < 0.005) & (np.abs(vbn - vbn_final) < 0.005)
            & (np.abs(sampled["cm1"][held]) < CM_LIMIT) & (np.abs(sampled["cm2"][held]) < CM_LIMIT))

    # Judge each switched-capacitor level against its own settled value in each phase
    # The levels differ between the ends of p1 and p2, so each phase keeps its own settled value.
    parity = np.arange(instants.size) % 2
    settled = {}
    for name in LEVELS:
        values = sampled[name]
        settled[name] = np.zeros(2)
        for phase in (0, 1):
            mask = held & (parity == phase)
            settled[name][phase] = steady(values[mask], instants[mask])
        good &= np.abs(values[held] - settled[name][parity[held]]) < LEVEL_LIMIT
        print(f"startup: {name} settles to {settled[name][0]:.4f} and {settled[name][1]:.4f} V")
    settle = settle_time(instants[held], good, RAMP)

    # Hold every level after the release
    # Switch charge settles each level a few mV apart in reset and in operation, so the release is
    # judged against the levels that the running loop settles to.
    releases = crossings_down(time, int_rst, VDD / 2)
    if releases.size != 1 or releases[0] < RESET:
        sys.exit(f"startup: INT_RST fell {releases.size} times, not once after RST_N")
    after = instants > releases[0] + PERIOD
    if np.count_nonzero(after) < 40:
        sys.exit("startup: too few cycles after the release")
    steps = {}
    for name in LEVELS:
        values = sampled[name]
        running = np.array([np.mean(values[after & (parity == phase)][-10:]) for phase in (0, 1)])
        steps[name] = float(np.max(np.abs(values[after] - running[parity[after]])))
        shift = 1e3 * float(np.max(np.abs(running - settled[name])))
        print(f"release_{name}_mv = {1e3 * steps[name]:.4f}")
        print(f"startup: {name} runs {shift:.2f} mV from its reset level")
    print(f"release_mv = {1e3 * max(steps.values()):.4f}")
    return settle


def bias_case(name, supply, initial, step, stop, ramp_end):
    text = BIAS.format(title=name, header=HEADER, netlist=NETLIST, supply=supply,
                       initial=initial, step=step, stop=stop, name=name)
    table = run_deck(name, text)
    time, _, current, _ = (table[:, k] for k in range(4))
    final = steady(current, time)
    print(f"startup: {name} reference mirror {1e6 * final:.2f} uA")
    if not 3e-6 < final < 30e-6:
        sys.exit(f"startup: bias stayed off in case {name}")
    good = np.abs(current - final) < BIAS_LIMIT * final
    return settle_time(time, good, ramp_end)


def main():
    cases = {}
    cases["modulator"] = modulator_case()

    # Release the bias from its zero-current state with the supply up
    released = (f".ic v(vbp)={VDD} v(vbpc)={VDD} v(vbn)=0 v(vbnc)=0 "
                f"v(xbias.core)=0 v(xbias.kick)={VDD}")
    cases["released"] = bias_case("released", VDD, released, "1n", "4u", 0.0)

    # Ramp the supply over 1 ms, where coupling alone can't start the core
    cases["slow_ramp"] = bias_case("slow_ramp", f"PWL(0 0 1m {VDD})", "", "100n", "1.01m", 1e-3)

    for name, value in cases.items():
        if value is None:
            sys.exit(f"startup: case {name} did not settle before the end of its run")
        print(f"settle_{name}_us = {1e6 * value:.4f}")
    print(f"settle_us = {1e6 * max(cases.values()):.4f}")


if __name__ == "__main__":
    main()
