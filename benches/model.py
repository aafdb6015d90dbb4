#!/usr/bin/env python3
# Error-budget model at one corner
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import model  # noqa: E402
from spradel.model import VCM, VCMO, VREFN, VREFP  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
QUANTIZER = ROOT / "netlist" / "quantizer.spice"
SMALL_STEP = 0.01

# Comparator threshold sigma at the modulator input, the larger of the threshold_high_sigma and
# threshold_low_sigma rows at each corner that they run (2.64 and 2.56 mV at tt, 2.13 and 1.93 mV at
# ss_cold, with the offsets stored); a corner that those rows do not run takes the larger of the two
# corners.
THRESHOLD_SIGMA = {"tt": 2.64e-3, "ss_cold": 2.13e-3}

SETTLE_TIME = model.SETTLE_TIME

# Clock jitter on the input sampling edge, rms. No bench measures it, so the clock source's
# jitter is taken at this value.
JITTER = 5e-12

# Amplitudes of the datasheet curve, run at the worst case only
CURVE_AMPLITUDES = np.arange(-60.0, -6.5, 3.0)
SWEEP_FILE = "sndr_amplitude.txt"


def fail(message):
    print(f"model: error: {message}", file=sys.stderr)
    sys.exit(1)


def noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step_deck(bench, cells, header, netlist, vdd):
    """The first integrator's step deck, with the p2 levels of a plus code and the noise bench's instances."""
    fields = bench.loop_fields(cells, bench.CODES["plus"], header, netlist, vdd)
    template = (ROOT / "benches" / "model_step.sp").read_text()
    return template.format(**fields, vrefp_small=VREFP - SMALL_STEP / 2, vrefn_small=VREFN + SMALL_STEP / 2)


def second_step_deck(bench, cells, header, netlist, vdd):
    """The second integrator's step deck, with x2 loaded as the top level loads it in p2."""
    lines = {}
    for phase in ("p1", "p1e", "p2", "p2e"):
        lines[phase], lines[phase + "b"] = phase, phase + "b"
    integ2 = bench.instance(cells, "XI2", "integ2", {
        "vdd": "vdd", "vss": "0", "x1p": "x1p", "x1n": "x1n", "vcm": "vcm", "vcmo": "vcmo",
        "sump": "sump", "sumn": "sumn", "outp": "x2p", "outn": "x2n", **lines, "rst": "low", "rstb": "high"})
    ota2 = bench.instance(cells, "XOTA", "ota2", {
        "vdd": "vdd", "vss": "0", "inp": "sumn", "inn": "sump", "outp": "x2p", "outn": "x2n",
        "vcmo": "vcmo", "p1": "low", "p1b": "high", "p2": "high", "p2b": "low",
        "vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn"})
    bias = bench.instance(cells, "XBIAS", "bias", {
        "vdd": "vdd", "vss": "0", "vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn"})
    samplers = [bench.instance(cells, f"XSAMPLE{index}{side.upper()}", "tgate_narrow", {
        "a": f"x2{side}", "b": "vcmo", "en": "low", "enb": "high", "vdd": "vdd", "vss": "0"})
        for index in range(2) for side in ("p", "n")]
    wires = bench.top_wires({"cw_x2p": "x2p", "cw_x2n": "x2n", "cw_sum2p": "sump", "cw_sum2n": "sumn"})
    template = (ROOT / "benches" / "model_step2.sp").read_text()
    return template.format(
        header=header, netlist=netlist, vdd=vdd, vcm=VCM, vcmo=VCMO, bias=bias, integ2=integ2, ota2=ota2,
        wires=wires, samplers="\n".join(samplers),
        x1p_large=VCMO + SECOND.large / 2, x1n_large=VCMO - SECOND.large / 2,
        x1p_small=VCMO + SMALL_STEP / 2, x1n_small=VCMO - SMALL_STEP / 2)


# Line schedules of the hold deck: level at 0 and each change (s). p2e falls 0.2 ns ahead of p2 and
# p1e rises 0.2 ns ahead of p1, 0.5 ns after it, as the clock generator orders them.
HOLD_LINES = {
    "p2e": (1, ((30e-9, 0), (55.7e-9, 1), (80e-9, 0))),
    "p2": (1, ((30.2e-9, 0), (55.9e-9, 1), (80.2e-9, 0))),
    "p1e": (0, ((30.7e-9, 1), (55e-9, 0), (80.7e-9, 1))),
    "p1": (0, ((30.9e-9, 1), (55.2e-9, 0), (80.9e-9, 1))),
    "selp": (1, ((30.2e-9, 0),)),
    "selz": (0, ((55.9e-9, 1), (80.2e-9, 0))),
}
HOLD_EDGE = 0.1e-9
FIRST_KICK = 30.9e-9
SECOND_KICK = 80.9e-9
HOLD_LENGTH = 24e-9
COMMON_LIMIT = 0.02
CROSS_ZERO_LIMIT = 0.01


def pwl(start, changes, vdd, invert=False):
    level = (lambda high: vdd * (1 - high)) if invert else (lambda high: vdd * high)
    points, current = [(0.0, level(start))], start
    for instant, high in changes:
        points += [(instant, level(current)), (instant + HOLD_EDGE, level(high))]
        current = high
    return "PWL(" + " ".join(f"{instant:.4g} {value:.4g}" for instant, value in points) + ")"


def hold_deck(bench, cells, header, netlist, vdd):
    """The hold deck: both integrators, both adders and the quantizer, with the phases of two cycles."""
    phases = []
    for line, (start, changes) in HOLD_LINES.items():
        for name, invert in ((line, False), (line + "b", True)):
            phases.append(f"V{name.upper()} {name}_source 0 {pwl(start, changes, vdd, invert)}")
            phases.append(f"R{name.upper()} {name}_source {name} 50")
    clocks = {name: name for line in ("p1", "p1e", "p2", "p2e") for name in (line, line + "b")}
    cmfb = {"p1": "low", "p1b": "high", "p2": "high", "p2b": "low"}
    biases = {"vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn"}
    integ1 = bench.instance(cells, "XI1", "integ1", {
        "vdd": "vdd", "vss": "0", "vinp": "vinp", "vinn": "vinn", "vrefp": "vrefp", "vrefn": "vrefn",
        "vcm": "vcm", "sump": "sum1p", "sumn": "sum1n", "outp": "x1p", "outn": "x1n", **clocks,
        "selp": "selp", "selpb": "selpb", "seln": "low", "selnb": "high", "selz": "selz", "selzb": "selzb",
        "rst": "low", "rstb": "high"})
    ota1 = bench.instance(cells, "XOTA1", "ota1", {
        "vdd": "vdd", "vss": "0", "inp": "sum1n", "inn": "sum1p", "outp": "x1p", "outn": "x1n",
        "vcmo": "vcmo", **cmfb, **biases})
    integ2 = bench.instance(cells, "XI2", "integ2", {
        "vdd": "vdd", "vss": "0", "x1p": "x1p", "x1n": "x1n", "vcm": "vcm", "vcmo": "vcmo",
        "sump": "sum2p", "sumn": "sum2n", "outp": "x2p", "outn": "x2n", **clocks, "rst": "low", "rstb": "high"})
    ota2 = bench.instance(cells, "XOTA2", "ota2", {
        "vdd": "vdd", "vss": "0", "inp": "sum2n", "inn": "sum2p", "outp": "x2p", "outn": "x2n",
        "vcmo": "vcmo", **cmfb, **biases})
    adders = [bench.instance(cells, f"XADD{label}", "adder", {
        "vdd": "vdd", "vss": "0", "up": "vinp", "un": "vinn", "x1p": "x1p", "x1n": "x1n", "x2p": "x2p",
        "x2n": "x2n", "vcm": "vcm", "vcmo": "vcmo", "ta": first, "tb": second, "yp": f"y{label.lower()}p",
        "yn": f"y{label.lower()}n", **{name: name for name in ("p1", "p1b", "p2", "p2b", "p2e", "p2eb")}})
        for label, first, second in (("H", "vrefn", "vrefp"), ("L", "vrefp", "vrefn"))]
    quantizer = bench.instance(cells, "XQ", "quantizer", {
        "vdd": "vdd", "vss": "0", "yhp": "yhp", "yhn": "yhn", "ylp": "ylp", "yln": "yln", "latch": "low",
        "store": "high", "hi": "hi", "lo": "lo", "pos": "pos", "zero": "zero", "vbp": "vbp"})
    bias = bench.instance(cells, "XBIAS", "bias", {"vdd": "vdd", "vss": "0", **biases})
    wires = bench.top_wires({f"cw_{node}": node for node in
                             ("x1p", "x1n", "x2p", "x2n", "sum1p", "sum1n", "sum2p", "sum2n")})
    template = (ROOT / "benches" / "model_hold.sp").read_text()
    return template.format(
        header=header, netlist=netlist, quantizer_netlist=QUANTIZER, vdd=vdd, vcm=VCM, vcmo=VCMO,
        vrefp=VREFP, vrefn=VREFN, phases="\n".join(phases), bias=bias, integ1=integ1, ota1=ota1,
        integ2=integ2, ota2=ota2, adders="\n".join(adders), quantizer=quantizer, wires=wires)


def stage_from_kick(time_, x, common, kick_time):
    """Kick as a fraction of the held output, slew and time constant of its recovery in p1.

    The plates that sample the output connect when p1 rises and pull it toward zero; the OTA then
    restores the charge that its integrating capacitor holds.
    """
    def at(instant):
        return float(np.interp(instant, time_, x))

    # Check the output common mode that the held control node gives
    level = float(np.interp(kick_time - 0.05e-9, time_, common))
    if abs(level - VCMO) > COMMON_LIMIT:
        fail(f"the output common mode is {1e3 * level:.0f} mV before p1, not {1e3 * VCMO:.0f} mV")

    held, final = at(kick_time - 0.05e-9), at(kick_time + HOLD_LENGTH - 0.1e-9)
    if abs(held) < 0.05:
        fail(f"the output holds {1e3 * held:.1f} mV before p1, too little to kick")
    if abs(final - held) > 0.1 * abs(held):
        fail(f"the output ends p1 at {1e3 * final:.1f} mV against {1e3 * held:.1f} mV held before it")

    # Take the kick toward zero and the recovery's steepest slope
    inside = (time_ > kick_time) & (time_ < kick_time + SETTLE_TIME)
    deviation = (x[inside] - final) * np.sign(final)
    kick = float(-np.min(deviation))
    if kick <= 0:
        fail("the output is not pulled toward zero when p1 rises")
    slope = np.diff(x[inside]) / np.diff(time_[inside]) * np.sign(final)
    slew = float(np.max(slope))

    # Fit the recovery's exponential tail
    after = inside & (time_ > time_[inside][np.argmin(deviation)])
    tau = tail_time_constant(time_[after], np.abs(x[after] - final), kick, "the recovery")
    left = abs(at(kick_time + HOLD_EDGE + SETTLE_TIME) - final)
    return kick / abs(final), slew, tau, left, final


def cross_kick(time_, x1, x2, kick_time):
    """Kick that x1's sampling plates pass to a zero x2 through the adders' top plates in p1.

    Returns the kick at its peak and the part left at the end of p1, both as fractions of the held x1,
    and the time constant that takes the one to the other over the phase. The kick peaks after p1
    rises, because x1's own recovery moves the floating top plates on.
    """
    def at(trace, instant):
        return float(np.interp(instant, time_, trace))

    # Check that x2 holds too little for its own kick to count
    held1, held2 = at(x1, kick_time - 0.05e-9), at(x2, kick_time - 0.05e-9)
    final = at(x2, kick_time + HOLD_LENGTH - 0.1e-9)
    if abs(held2) > CROSS_ZERO_LIMIT * abs(held1):
        fail(f"x2 holds {1e3 * held2:.2f} mV before p1, too much against {1e3 * held1:.1f} mV of x1")

    # Take the peak and what is left at the end of p1
    inside = (time_ > kick_time) & (time_ < kick_time + SETTLE_TIME)
    deviation = x2[inside] - final
    peak = float(deviation[np.argmax(np.abs(deviation))])
    left = at(x2, kick_time + HOLD_EDGE + SETTLE_TIME) - final
    if peak == 0 or not 0 < left / peak < 1:
        fail(f"x2 ends p1 {1e3 * left:.3f} mV off against a {1e3 * peak:.2f} mV kick, not a decay")
    tau = SETTLE_TIME / math.log(peak / left)
    return peak / held1, left / held1, tau, held1, held2


def run_deck(run, name, deck, what, columns=2):
    """Time and columns of the table that a deck writes to name.txt."""
    path = run / f"{name}.sp"
    path.write_text(deck)
    print(f"model: running {what}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    if result.returncode != 0 or "model_step_error" in log or "singular matrix" in log.lower():
        fail(f"simulation failed, see {name}.log")
    try:
        table = np.loadtxt(run / f"{name}.txt", skiprows=1)
    except (OSError, ValueError) as error:
        fail(f"{name}.txt: {error}")
    if table.ndim != 2 or table.shape[1] != columns or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        fail(f"{name}.txt is not a usable table")
    return table[:, 0], table[:, 1:].T


def tail_time_constant(time_, error, size, what):
    """Time constant of an exponential tail, fitted where the error lies between 0.2% and 30% of size."""
    usable = (error < 0.3 * size) & (error > 0.002 * size)
    if np.count_nonzero(usable) < 5:
        fail(f"{what} has too few points on its tail")
    fit = np.polyfit(time_[usable], np.log(error[usable]), 1)
    tau = -1 / fit[0]
    if not 0 < tau < SETTLE_TIME:
        fail(f"{what} time constant {tau:.3g} s is not in the phase")
    return tau


@dataclass(frozen=True)
class Timing:
    """Instants of a step deck: each step's start, the lead at which the level before it is read, the
    edge, and the size of the large step (V)."""
    large_time: float
    small_time: float
    lead: float
    edge: float
    large: float


# The references step Cs1's bottom plates by a full code at 40 ns and back by 10 mV at 100 ns. x2 takes a 150 mV x1
# sample when p2 rises at 10.9 ns and a 10 mV one at 60.9 ns.
FIRST = Timing(large_time=40e-9, small_time=100e-9, lead=0.1e-9, edge=0.15e-9, large=model.REFERENCE)
SECOND = Timing(large_time=10.9e-9, small_time=60.9e-9, lead=0.3e-9, edge=0.1e-9, large=0.15)
START_LIMIT = 0.02


def stage_from_step(time_, x, a, timing, sign=1):
    """Effective gain, time constant and slew of a p2 loop from its two steps.

    The first integrator's full-code step first jumps the wrong way by the feedthrough of the floating
    summing node, so the slew is the steepest slope in the direction of the step. The time constant
    comes from the small step's tail. sign is the direction of the large step in the deck.
    """
    def at(instant):
        return float(np.interp(instant, time_, x))

    # Read the large step
    start, final = at(timing.large_time - timing.lead), at(timing.small_time - timing.lead)
    if abs(start) > START_LIMIT:
        fail(f"the output starts at {1e3 * start:.1f} mV, not near zero")
    large = final - start
    ideal = sign * a * timing.large
    if not 0.5 < large / ideal < 1.0:
        fail(f"large step of {1e3 * large:.1f} mV against {1e3 * ideal:.1f} mV ideal")
    gain = (1 + a) / (ideal / large - 1)
    large_error = abs(at(timing.large_time + timing.edge + SETTLE_TIME) - final)
    inside = (time_ > timing.large_time) & (time_ < timing.large_time + SETTLE_TIME)
    slope = np.diff(x[inside]) / np.diff(time_[inside])
    slew = float(np.max(slope * np.sign(large)))

    # Fit the small step's exponential tail
    base, end = at(timing.small_time - timing.lead), float(x[-1])
    small = end - base
    window = (time_ > timing.small_time + 0.3e-9) & (time_ < timing.small_time + SETTLE_TIME)
    tau = tail_time_constant(time_[window], np.abs(x[window] - end), abs(small), "the small step")
    small_error = abs(at(timing.small_time + timing.edge + SETTLE_TIME) - end)
    return gain, slew, tau, large_error, small_error, large, small


def noise_figures(run):
    """In-band figures of the noise bench at this corner."""
    folder = run / "noise"
    folder.mkdir(exist_ok=True)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    print("model: running the noise bench in noise/", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (folder / "noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail("noise bench failed, see noise/noise.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    wanted = ("noise_sampling_uvrms", "noise_integrating_uvrms", "noise_second_uvrms", "flicker_uvrms")
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail(f"noise bench printed no {', '.join(missing)}")
    flicker = re.search(r"flicker as 1/f\^(\S+),", result.stdout)
    return {name: float(figures[name]) * 1e-6 for name in wanted}, float(flicker.group(1)) if flicker else 1.0


def report_case(case):
    amplitude, peak = case.sweep.peak
    index = int(np.argmax(case.sweep.sndr_db))
    seeds = " ".join(f"{value:.2f}" for value in case.sweep.seed_sndr_db[:, index])
    print(f"model: {case.frequency / 1e3:.1f} kHz, thresholds {case.pair} by 3 sigma: peak "
          f"{peak:.2f} dB at {amplitude:.2f} dBFS, seeds {seeds} dB, x2 peak "
          f"{case.sweep.x2_peak[index]:.3f} of the reference", flush=True)


def main():
    began = time.time()
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        fail(f"signoff environment incomplete ({error})")
    bench = noise_bench()
    cells = bench.subcircuits(netlist) | bench.subcircuits(QUANTIZER)
    (run / ".spiceinit").write_text(bench.SPICEINIT)

    # Read the coefficients from the capacitors
    try:
        k, kit = model.netlist_coefficients(header, netlist)
    except (OSError, ValueError) as error:
        fail(str(error))
    print(f"model: MIM {1e15 * kit.area:.3f} fF/um2 with a {kit.edge:.3f} um edge term")
    print("\n".join(model.coefficient_lines(k)))

    # Step the first integrator in p2
    time_, (x1,) = run_deck(run, "model_step", step_deck(bench, cells, header, netlist, vdd),
                            "the DAC step of the first integrator in p2")
    gain, slew, tau, large_error, small_error, large, small = stage_from_step(time_, x1, k.a1, FIRST, sign=-1)
    print("model: the effective gain lumps OTA1's gain with the extracted capacitor ratio")
    print(f"ota1_effective_gain_db = {20 * math.log10(gain):.2f}")
    print(f"ota1_settling_tau_ns = {1e9 * tau:.4f}")
    print(f"ota1_slew_v_per_us = {1e-6 * slew:.1f}")
    print("model: the full-code step rings past its final value, an error that the model's settling "
          "does not hold")
    print(f"step_error_full_code_uv = {1e6 * large_error:.2f}")
    print(f"step_error_small_uv = {1e6 * small_error:.3f}")
    print(f"model: steps of {1e3 * large:.2f} mV and {1e3 * small:.3f} mV, {1e9 * SETTLE_TIME:.2f} ns to settle")

    # Step the second integrator in p2
    time_, (x2,) = run_deck(run, "model_step2", second_step_deck(bench, cells, header, netlist, vdd),
                            "the x1 sample step of the second integrator in p2")
    gain2, slew2, tau2, large_error2, small_error2, large2, small2 = stage_from_step(time_, x2, k.a2, SECOND)
    print(f"ota2_effective_gain_db = {20 * math.log10(gain2):.2f}")
    print(f"ota2_settling_tau_ns = {1e9 * tau2:.4f}")
    print(f"ota2_slew_v_per_us = {1e-6 * slew2:.1f}")
    print(f"step_error_second_uv = {1e6 * large_error2:.2f}")
    print(f"model: steps of {1e3 * large2:.2f} mV and {1e3 * small2:.3f} mV, {1e9 * SETTLE_TIME:.2f} ns to settle")

    # Kick both integrators in p1
    time_, (x1, x2, common1, common2) = run_deck(run, "model_hold", hold_deck(bench, cells, header, netlist, vdd),
                                                 "the p1 kick of both integrators", columns=5)
    kick1, slew1_p1, tau1_p1, left1, held1 = stage_from_kick(time_, x1, common1, FIRST_KICK)
    kick2, slew2_p1, tau2_p1, left2, held2 = stage_from_kick(time_, x2, common2, SECOND_KICK)
    for stage, kick, slew_p1, tau_p1, left, held in (("ota1", kick1, slew1_p1, tau1_p1, left1, held1),
                                                       ("ota2", kick2, slew2_p1, tau2_p1, left2, held2)):
        print(f"{stage}_kick_p1 = {kick:.4f}")
        print(f"{stage}_recovery_tau_ns = {1e9 * tau_p1:.4f}")
        print(f"{stage}_recovery_slew_v_per_us = {1e-6 * slew_p1:.1f}")
        print(f"{stage}_recovery_error_uv = {1e6 * left:.2f}")
        print(f"model: {stage} held {1e3 * held:.1f} mV in p1, {1e9 * SETTLE_TIME:.2f} ns to recover")
    cross, cross_left, cross_tau, cross_x1, cross_x2 = cross_kick(time_, x1, x2, FIRST_KICK)
    print(f"ota2_cross_kick_p1 = {cross:.4f}")
    print(f"ota2_cross_left_uv = {1e6 * cross_left * abs(cross_x1):.2f}")
    print(f"ota2_cross_tau_ns = {1e9 * cross_tau:.4f}")
    print(f"model: x1 held {1e3 * cross_x1:.1f} mV and x2 {1e3 * cross_x2:.3f} mV in p1, x2 keeps "
          f"{cross_left:.4f} of x1 at the end of p1")

    # Simulate the noise
    figures, exponent = noise_figures(run)
    sigma = THRESHOLD_SIGMA.get(corner, max(THRESHOLD_SIGMA.values()))
    if corner not in THRESHOLD_SIGMA:
        print(f"model: no threshold sigma row at {corner}, the larger of tt and ss_cold is taken")
    print(f"threshold_sigma_mv = {1e3 * sigma:.2f}")
    print(f"jitter_ps = {1e12 * JITTER:.1f}")
    print(f"temp_c = {temp:g}")
    for name, value in figures.items():
        print(f"{name} = {1e6 * value:.3f}")
    print(f"flicker_exponent = {exponent:.3f}")

    # Set the error terms
    errors = model.errors_from_figures(k, temp, {
        "gain": gain, "tau": tau, "slew": slew, "second_gain": gain2, "second_tau": tau2,
        "second_slew": slew2, "kick": kick1, "tau_p1": tau1_p1, "slew_p1": slew1_p1, "second_kick": kick2,
        "second_tau_p1": tau2_p1, "second_slew_p1": slew2_p1, "cross_kick": cross, "cross_tau_p1": cross_tau,
        "noise_sampling": figures["noise_sampling_uvrms"],
        "noise_integrating": figures["noise_integrating_uvrms"], "noise_second": figures["noise_second_uvrms"],
        "flicker": figures["flicker_uvrms"], "flicker_exponent": exponent}, SETTLE_TIME, JITTER)

    # Sweep amplitude at each frequency and offset pair
    worst = model.worst_case(k, errors, sigma, report=report_case)
    print(f"model: worst peak at {worst.frequency / 1e3:.1f} kHz, thresholds {worst.pair}, "
          f"{worst.sweep.peak[0]:.2f} dBFS")
    print(f"sndr_peak_db = {worst.peak:.3f}")

    # Extend the worst case down to small inputs for the datasheet curve
    print(f"model: SNDR against amplitude at {worst.frequency / 1e3:.1f} kHz, thresholds {worst.pair}, "
          f"{CURVE_AMPLITUDES[0]:g} to {model.PEAK_AMPLITUDES[-1]:g} dBFS", flush=True)
    low_end = model.sweep(CURVE_AMPLITUDES, worst.tone_bin, k,
                          model.with_offsets(errors, worst.offset_high, worst.offset_low), model.PEAK_SEEDS)
    amplitudes = np.concatenate((low_end.amplitudes_dbfs, worst.sweep.amplitudes_dbfs))
    sndr = np.concatenate((low_end.sndr_db, worst.sweep.sndr_db))
    lines = ["amplitude_dbfs sndr_db", *(f"{a:.2f} {s:.3f}" for a, s in zip(amplitudes, sndr))]
    (run / SWEEP_FILE).write_text("\n".join(lines) + "\n")
    print(f"model: wrote {SWEEP_FILE}, {amplitudes.size} points")
    print(f"model: {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
