"""Swing, DC error and power of a DC-input run"""

from dataclasses import dataclass

import numpy as np

from spradel import stream

REFERENCE = 0.6
WINDOW = 200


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
    for name in ("ycm", "vcm", "vcmo"):
        if name in waveform.other:
            extras[f"{name}_v"] = window_mean(waveform.time, waveform.other[name], start, stop)
    return SwingResult(swing, continuous, error, mean_code, input_fs, power, extras)
