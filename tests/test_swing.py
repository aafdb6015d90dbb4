"""Swing bench measurement tests"""

import numpy as np
import pytest

from spradel import stream, swing

PERIOD = 25e-9
VDD = 1.8
CYCLES = 220
RELEASE_CYCLE = 6
STEP = PERIOD / 50


def run(codes, x1_peak=0.1, peak_cycle=50, input_volts=0.3, supply_mw=2.0, drop=None, dropped=0):
    """Synthetic DC run: CLK from t = 0, INT_RST falling in mid-p2 of RELEASE_CYCLE.

    The register edge on which INT_RST falls holds `dropped`, and `codes` follow it.
    """
    codes = np.concatenate(([dropped], codes))
    time = np.arange(0, CYCLES * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDD, 0.0)
    int_rst = np.where(time < (RELEASE_CYCLE + 0.75) * PERIOD, VDD, 0.0)

    # Hold each code from the mid-p2 register edge on
    register = np.floor(time / PERIOD - 0.75).astype(int)
    index = np.clip(register - RELEASE_CYCLE, -1, len(codes) - 1)
    code = np.where(index >= 0, np.asarray(codes)[np.maximum(index, 0)], 0)
    bits = {0: (0, 0), 1: (0, 1), -1: (1, 1)}
    dout1 = np.array([bits[c][0] for c in code]) * VDD
    dout0 = np.array([bits[c][1] for c in code]) * VDD

    # Put one x1 peak at the end of a p1
    x1 = 0.002 * np.sin(2 * np.pi * time / (7.3 * PERIOD))
    x1 += x1_peak * np.exp(-(((time - (peak_cycle + 0.5) * PERIOD) / (PERIOD / 8)) ** 2))
    other = {
        "clk": clk, "int_rst": int_rst, "x1": x1,
        "input": np.full(time.size, input_volts),
        "pvdd": np.full(time.size, supply_mw * 1e-3),
        "pvrefp": np.full(time.size, 1e-6), "pvrefn": np.full(time.size, -2e-7),
    }
    if drop:
        other.pop(drop)
    return stream.Waveform(time, dout1, dout0, other)


def pattern(mean_numerator, length=200):
    """Codes of +1 and 0 whose mean is mean_numerator / length."""
    codes = np.zeros(length, dtype=int)
    codes[np.linspace(0, length - 1, mean_numerator).astype(int)] = 1
    return codes


def test_swing_reads_known_peak():
    result = swing.measure(run(pattern(100), x1_peak=0.12), VDD)
    assert result.swing_pct == pytest.approx(100 * 0.12 / 0.6, abs=0.5)


def test_doubled_peak_doubles_swing():
    single = swing.measure(run(pattern(100), x1_peak=0.06), VDD).swing_pct
    double = swing.measure(run(pattern(100), x1_peak=0.12), VDD).swing_pct
    assert double == pytest.approx(2 * single, rel=0.05)


def test_negative_peak_counts():
    result = swing.measure(run(pattern(100), x1_peak=-0.12), VDD)
    assert result.swing_pct == pytest.approx(20, abs=0.5)


def test_peak_outside_window_is_not_counted():
    result = swing.measure(run(pattern(100), x1_peak=0.3, peak_cycle=2), VDD)
    assert result.swing_pct < 5


def test_dc_error_matches_input():
    result = swing.measure(run(pattern(100), input_volts=0.3), VDD)
    assert result.mean_code == pytest.approx(0.5)
    assert result.dc_error_pct == pytest.approx(0.0, abs=1e-9)


def test_dc_error_sees_sign_flip():
    result = swing.measure(run(pattern(100), input_volts=-0.3), VDD)
    assert result.dc_error_pct == pytest.approx(100.0)


def test_window_skips_dropped_code():
    result = swing.measure(run(pattern(100), dropped=-1), VDD)
    assert result.mean_code == pytest.approx(0.5)


def test_power_adds_pins():
    result = swing.measure(run(pattern(100), supply_mw=2.5), VDD)
    assert result.power_mw["vdd"] == pytest.approx(2.5)
    assert result.power_mw["total"] == pytest.approx(2.5 + 1e-3 - 2e-4)


def test_missing_signal_raises():
    with pytest.raises(stream.StreamError):
        swing.measure(run(pattern(100), drop="x1"), VDD)


def test_truncated_run_raises():
    waveform = run(pattern(100))
    keep = waveform.time < 150 * PERIOD
    short = stream.Waveform(waveform.time[keep], waveform.dout1[keep], waveform.dout0[keep],
                            {name: values[keep] for name, values in waveform.other.items()})
    with pytest.raises(stream.StreamError):
        swing.measure(short, VDD)
