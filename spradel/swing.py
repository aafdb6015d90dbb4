"""Swing, DC error and power of a DC-input run"""

from dataclasses import dataclass

import numpy as np

from spradel import stream

REFERENCE = 0.6
WINDOW = 200
LATENCY = 1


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


def measure(waveform, vdd, reference=REFERENCE, window=WINDOW, latency=LATENCY):
    """Figures of the window of `window` cycles after INT_RST falls plus the output latency.

    Codes are sampled in mid-p1, where DOUT is half a period from its mid-p2 register edge. The first
    sample after INT_RST falls holds the code that the register drops, so the window starts `latency`
    samples later. The first-integrator state is sampled at the end of each phase of the cycles
    whose codes the window holds, at the CLK edges that end them.
    """
    period = stream.clock_period(waveform, vdd)
    first = stream.record_start(waveform, vdd, period) + latency * period
    codes = stream.sample_codes(waveform, first, period, window, vdd)

    # Sample x1 at the end of p1 and of p2
    cycle_start = first - latency * period - period / 4
    ends = cycle_start + period * np.arange(window)[:, None] + np.array([period / 2, period])
    ends = ends.ravel()
    stop = cycle_start + window * period
    if stop > waveform.time[-1]:
        raise stream.StreamError("run ends inside the swing window")
    x1 = column(waveform, "x1")
    sampled = np.interp(ends, waveform.time, x1)
    inside = (waveform.time >= cycle_start) & (waveform.time <= stop)
    swing = 100 * float(np.max(np.abs(sampled))) / reference
    continuous = 100 * float(np.max(np.abs(x1[inside]))) / reference

    # Compare the mean code with the input
    input_fs = window_mean(waveform.time, column(waveform, "input"), cycle_start, stop) / reference
    mean_code = float(np.mean(codes))
    error = 100 * abs(mean_code - input_fs)

    # Average the power by pin
    power = {pin: 1e3 * window_mean(waveform.time, column(waveform, f"p{pin}"), cycle_start, stop)
             for pin in ("vdd", "vrefp", "vrefn")}
    power["total"] = sum(power.values())

    # Collect the side figures
    extras = {}
    for name in ("x2", "adder_high", "adder_low"):
        if name in waveform.other:
            extras[f"{name}_peak_pct"] = 100 * float(np.max(np.abs(waveform.other[name][inside]))) / reference
    for name in ("ycm", "vcm", "vcmo"):
        if name in waveform.other:
            extras[f"{name}_v"] = window_mean(waveform.time, waveform.other[name], cycle_start, stop)
    return SwingResult(swing, continuous, error, mean_code, input_fs, power, extras)
