"""Swing, DC error and power of a DC-input run"""

from dataclasses import dataclass

import numpy as np

from spradel import model, stream

REFERENCE = model.REFERENCE
WINDOW = 200
LEVELS = ("vcm", "vcmo", "sum1cm", "sum2cm", "ycm", "ylcm")
SETTLED = 20
BEFORE_EDGE = 0.2e-9


@dataclass
class SwingResult:
    swing_pct: float
    continuous_pct: float
    dc_error_pct: float
    mean_code: float
    input_fs: float
    power_mw: dict
    extras: dict


def column(waveform, name):
    if name not in waveform.other:
        raise stream.StreamError(f"no {name} signal in the run")
    return waveform.other[name]


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def phase_ends(waveform, vdd, start, window, period):
    """Falling and next rising CLK edges of the `window` cycles from the rising edge at start."""
    falling = stream.clock_edges(waveform, vdd, rising=False)
    rising = stream.clock_edges(waveform, vdd, rising=True)
    falling = falling[falling > start][:window]
    rising = rising[rising > start][:window]
    if falling.size < window or rising.size < window:
        raise stream.StreamError(
            f"run ends inside the swing window: {min(falling.size, rising.size)} of {window} cycles"
        )
    cycles = np.arange(window)
    late = np.maximum(np.abs(falling - start - (cycles + 0.5) * period),
                      np.abs(rising - start - (cycles + 1) * period))
    if np.any(late > period / 4):
        cycle = int(np.argmax(late > period / 4))
        raise stream.StreamError(f"clk edges of window cycle {cycle} are off the {period * 1e9:.3f} ns period")
    return falling, rising


def measure(waveform, vdd, reference=REFERENCE, window=WINDOW):
    """Figures of cycles k to k + window - 1, where cycle k is the one in whose p1 INT_RST falls.

    The code of each cycle is read in mid-p1 of the next one, and x1 is sampled at the end of each
    phase of the same cycles.
    """
    period = stream.clock_period(waveform, vdd)
    start = stream.release_cycle(waveform, vdd, period)
    codes = stream.sample_codes(waveform, start + period + period / 4, period, window, vdd)

    # Sample x1 at the end of p1 and of p2
    falling, rising = phase_ends(waveform, vdd, start, window, period)
    stop = float(rising[-1])
    x1 = column(waveform, "x1")
    sampled = np.interp(np.concatenate((falling, rising)), waveform.time, x1)
    inside = (waveform.time >= start) & (waveform.time <= stop)
    swing = 100 * float(np.max(np.abs(sampled))) / reference
    continuous = 100 * float(np.max(np.abs(x1[inside]))) / reference

    # Compare the mean code with the input
    input_fs = window_mean(waveform.time, column(waveform, "input"), start, stop) / reference
    mean_code = float(np.mean(codes))
    error = 100 * abs(mean_code - input_fs)

    # Average the power by pin
    power = {pin: 1e3 * window_mean(waveform.time, column(waveform, f"p{pin}"), start, stop)
             for pin in ("vdd", "vrefp", "vrefn")}
    power["total"] = sum(power.values())

    # Collect the side figures
    extras = {}
    for name in ("x2", "adder_high", "adder_low"):
        if name in waveform.other:
            extras[f"{name}_peak_pct"] = 100 * float(np.max(np.abs(waveform.other[name][inside]))) / reference
    for name in LEVELS:
        if name in waveform.other:
            extras[f"{name}_v"] = window_mean(waveform.time, waveform.other[name], start, stop)
            extras[f"{name}_deviation_mv"] = 1e3 * level_deviation(waveform, name, falling, rising)
    if all(name in waveform.other for name in ("p1e", "p2", "p2e")):
        extras.update(release_timing(waveform, vdd))
    return SwingResult(swing, continuous, error, mean_code, input_fs, power, extras)


def level_deviation(waveform, name, falling, rising):
    """Worst distance of a level from its settled value at the ends of the window's phases.

    Each phase is judged against its own settled value, the mean of its last SETTLED samples,
    because a switched level sits at different values at the ends of p1 and p2.
    """
    values = column(waveform, name)
    worst = 0.0
    for edges in (falling, rising):
        sampled = np.interp(edges - BEFORE_EDGE, waveform.time, values)
        settled = float(np.mean(sampled[-SETTLED:]))
        worst = max(worst, float(np.max(np.abs(sampled - settled))))
    return worst


def release_timing(waveform, vdd):
    """Timing of the last INT_RST fall against the rising p1e before it and the falls of p2 and p2e."""
    releases = stream.crossings(waveform.time, column(waveform, "int_rst"), vdd / 2, rising=False)
    if releases.size == 0:
        raise stream.StreamError("int_rst never falls")
    release = releases[-1]
    timing = {}
    for name, rising, figure in (("p1e", True, "release_after_p1e_ns"),
                                 ("p2", False, "release_after_p2_ns"),
                                 ("p2e", False, "release_after_p2e_ns")):
        edges = stream.crossings(waveform.time, column(waveform, name), vdd / 2, rising=rising)
        edges = edges[edges < release]
        if edges.size == 0:
            raise stream.StreamError(f"no {name} edge before int_rst falls")
        timing[figure] = 1e9 * float(release - edges[-1])
    return timing
