"""Swing bench measurement tests"""

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import synthetic
from spradel import stream, swing
from synthetic import PERIOD, RELEASE_CYCLE, VDD

ROOT = Path(__file__).resolve().parents[1]
WINDOW = swing.WINDOW
CYCLES = RELEASE_CYCLE + WINDOW + 3
LEVEL = 0.707


def locked_limit(row):
    limits = tomllib.loads((ROOT / "signoff" / "spradel.limits.toml").read_text())
    return next(spec for spec in limits["spec"] if spec["name"] == row)["max"]


def pattern(level, length=WINDOW, rounding=np.ceil):
    """Codes of +1 and 0 whose running mean tracks level, rounded up (first code +1) or down."""
    n = np.arange(length + 1)
    return np.diff(rounding(n * level)).astype(int)


def x1_values(seed=5, scale=0.02):
    """Distinct x1 values at the falling and rising edges that end each phase of every cycle."""
    rng = np.random.default_rng(seed)
    return scale * rng.uniform(-1, 1, CYCLES), scale * rng.uniform(-1, 1, CYCLES)


def run(codes=None, fall=None, rise=None, peaks=(), input_volts=LEVEL * 0.6, supply=None,
        drop=None, before=-1, after=-1, clock=None, **options):
    """Synthetic DC run whose window cycles register `codes`, with -1 on either side."""
    codes = pattern(LEVEL) if codes is None else codes
    built = synthetic.Run(codes, before=before, after=after, **options)
    if clock:
        built.add("clk", clock)
    default_fall, default_rise = x1_values()
    fall = default_fall if fall is None else fall
    rise = default_rise if rise is None else rise
    built.add("x1", synthetic.spikes(synthetic.phase_end_points(fall, rise), peaks))
    built.add("input", synthetic.constant(built, input_volts))
    built.add("pvdd", supply or synthetic.constant(built, 2e-3))
    built.add("pvrefp", synthetic.constant(built, 30e-6))
    built.add("pvrefn", synthetic.constant(built, -4e-6))
    waveform = built.waveform()
    if drop:
        waveform.other.pop(drop)
    return waveform


def planted(cycle_fall=None, cycle_rise=None, value=0.15):
    fall, rise = x1_values()
    if cycle_fall is not None:
        fall[cycle_fall] = value
    if cycle_rise is not None:
        rise[cycle_rise] = value
    return fall, rise


K = RELEASE_CYCLE


# x1 sampling

def test_swing_reads_known_peak():
    fall, rise = planted(cycle_fall=K + 50)
    result = swing.measure(run(fall=fall, rise=rise), VDD)
    print(f"swing {result.swing_pct:.3f} %")
    assert result.swing_pct == pytest.approx(100 * 0.15 / 0.6, abs=1e-9)


@pytest.mark.parametrize("value", [0.06, 0.12, -0.12])
def test_swing_scales_with_peak_of_either_sign(value):
    fall, rise = planted(cycle_rise=K + 120, value=value)
    result = swing.measure(run(fall=fall, rise=rise), VDD)
    assert result.swing_pct == pytest.approx(100 * abs(value) / 0.6, abs=1e-9)


@pytest.mark.parametrize("edge, cycle", [("fall", K), ("rise", K + WINDOW - 1)],
                         ids=["first falling edge", "last rising edge"])
def test_window_ends_are_sampled(edge, cycle):
    fall, rise = planted(**{f"cycle_{edge}": cycle})
    result = swing.measure(run(fall=fall, rise=rise), VDD)
    assert result.swing_pct == pytest.approx(25.0, abs=1e-9)


@pytest.mark.parametrize("edge, cycle", [("rise", K - 1), ("fall", K + WINDOW), ("fall", K - 1),
                                         ("rise", K + WINDOW)],
                         ids=["edge that starts cycle k", "fall after the window",
                              "fall before the window", "rise after the window"])
def test_edges_outside_window_are_not_sampled(edge, cycle):
    fall, rise = planted(**{f"cycle_{edge}": cycle}, value=0.3)
    result = swing.measure(run(fall=fall, rise=rise), VDD)
    inside = max(np.max(np.abs(fall[K:K + WINDOW])), np.max(np.abs(rise[K:K + WINDOW])))
    print(f"peak planted outside reads {result.swing_pct:.3f} %")
    assert result.swing_pct == pytest.approx(100 * inside / 0.6, abs=1e-9)


def test_mid_phase_peak_counts_only_as_continuous():
    # One spike in mid-p1 and one in mid-p2, so any sample a quarter period off meets one.
    peaks = [(synthetic.rising_edge(K + 30) + PERIOD / 4, 0.2),
             (synthetic.falling_edge(K + 90) + PERIOD / 4, -0.25)]
    result = swing.measure(run(peaks=peaks), VDD)
    fall, rise = x1_values()
    inside = max(np.max(np.abs(fall[K:K + WINDOW])), np.max(np.abs(rise[K:K + WINDOW])))
    print(f"sampled {result.swing_pct:.3f} %, continuous {result.continuous_pct:.3f} %")
    assert result.swing_pct == pytest.approx(100 * inside / 0.6, abs=1e-9)
    assert result.continuous_pct == pytest.approx(100 * 0.25 / 0.6, abs=1e-9)


def test_continuous_peak_in_last_p2_counts():
    peaks = [(synthetic.falling_edge(K + WINDOW - 1) + PERIOD / 4, 0.21)]
    result = swing.measure(run(peaks=peaks), VDD)
    assert result.continuous_pct == pytest.approx(35.0, abs=1e-9)


def test_continuous_peak_outside_window_is_not_counted():
    peaks = [(synthetic.rising_edge(K) - PERIOD / 4, 0.3),
             (synthetic.rising_edge(K + WINDOW) + PERIOD / 4, 0.3)]
    result = swing.measure(run(peaks=peaks), VDD)
    assert result.continuous_pct < 100 * 0.021 / 0.6


# Codes and DC error

def test_mean_code_is_that_of_the_window_cycles():
    codes = pattern(LEVEL)
    assert codes[0] == 1 and codes[-1] == 1
    result = swing.measure(run(codes), VDD)
    print(f"mean code {result.mean_code:.4f}, input {result.input_fs:.4f}")
    assert result.mean_code == pytest.approx(np.mean(codes), abs=1e-12)
    assert result.input_fs == pytest.approx(LEVEL, abs=1e-12)
    assert result.dc_error_pct == pytest.approx(100 * abs(np.mean(codes) - LEVEL), abs=1e-9)


def test_dc_error_four_zero_prefix_fails_and_aligned_passes():
    # The aligned stream reads 0.70, as the loop's own residual can leave it.
    limit = locked_limit("dc_error")
    aligned = pattern(0.70, rounding=np.floor)
    prefixed = np.concatenate([np.zeros(4, dtype=int), aligned])

    # Convert both streams with INT_RST released on cycle k
    aligned_error = swing.measure(run(aligned, before=0, after=0), VDD).dc_error_pct
    prefixed_error = swing.measure(run(prefixed, before=0, after=0), VDD).dc_error_pct
    print(f"limit {limit} %: aligned {aligned_error:.2f} %, four-zero prefix {prefixed_error:.2f} %")
    assert aligned_error == pytest.approx(100 * abs(np.mean(aligned) - LEVEL), abs=1e-9)
    assert prefixed_error == pytest.approx(100 * abs(np.mean(prefixed[:WINDOW]) - LEVEL), abs=1e-9)
    assert aligned_error <= limit < prefixed_error


@pytest.mark.parametrize("sign", [1, -1])
def test_dc_error_sees_sign(sign):
    codes = sign * pattern(0.5)
    result = swing.measure(run(codes, input_volts=-sign * 0.3), VDD)
    assert result.mean_code == pytest.approx(sign * 0.5, abs=1e-12)
    assert result.dc_error_pct == pytest.approx(100.0, abs=1e-9)


def test_old_release_timing_raises():
    with pytest.raises(stream.StreamError, match="outside p1"):
        swing.measure(run(release_delay=0.75 * PERIOD), VDD)


# Time averages and power

def test_window_mean_weights_time():
    time = np.concatenate([np.linspace(0, 0.5, 101), [0.75, 1.0]])
    values = np.where(time <= 0.5, 1.0, 0.0)
    values[101] = 0.0
    mean = swing.window_mean(time, values, 0.0, 1.0)
    print(f"time mean {mean:.4f}, plain mean {np.mean(values):.4f}")
    assert mean == pytest.approx(0.5 + 0.25 / 2, abs=1e-12)
    assert swing.window_mean(time, values, 0.25, 0.5) == pytest.approx(1.0, abs=1e-12)


def test_power_is_time_weighted_and_split_by_pin():
    # A 10 mW triangle on every register edge, where the time grid is dense.
    built = synthetic.Run(pattern(LEVEL), before=-1, after=-1)
    width, peak = 0.5e-9, 10e-3
    points = [(0.0, 2e-3)]
    for cycle in range(built.cycles + 1):
        edge = synthetic.register_edge(cycle)
        points += [(edge - width / 2, 2e-3), (edge, 2e-3 + peak), (edge + width / 2, 2e-3)]
    points.append((built.end, 2e-3))
    result = swing.measure(run(supply=points), VDD)
    expected = 1e3 * (2e-3 + peak * width / 2 / PERIOD)
    print(f"vdd {result.power_mw['vdd']:.4f} mW, expected {expected:.4f} mW")
    assert result.power_mw["vdd"] == pytest.approx(expected, rel=1e-6)
    assert result.power_mw["vrefp"] == pytest.approx(0.030, rel=1e-9)
    assert result.power_mw["vrefn"] == pytest.approx(-0.004, rel=1e-9)
    assert result.power_mw["total"] == pytest.approx(expected + 0.026, rel=1e-6)


def test_side_figures():
    built = synthetic.Run(pattern(LEVEL), before=-1, after=-1)
    fall, rise = x1_values()
    built.add("x1", synthetic.phase_end_points(fall, rise))
    for name, value in (("input", 0.4242), ("pvdd", 2e-3), ("pvrefp", 1e-5), ("pvrefn", 1e-6),
                        ("vcm", 0.401), ("x2", 0.0)):
        built.add(name, synthetic.constant(built, value))
    built.signals["x2"] = synthetic.spikes(built.signals["x2"], [(synthetic.falling_edge(K + 7), -0.24)])
    result = swing.measure(built.waveform(), VDD)
    assert result.extras["vcm_v"] == pytest.approx(0.401, abs=1e-12)
    assert result.extras["x2_peak_pct"] == pytest.approx(40.0, abs=1e-9)


def level_run(bump_cycle, bump, p2_offset=0.001):
    """Run whose VCM sits 1 mV higher at the end of p2 than of p1, with a bump at one end of p1."""
    built = synthetic.Run(pattern(LEVEL), before=-1, after=-1)
    fall, rise = x1_values()
    built.add("x1", synthetic.phase_end_points(fall, rise))
    for name, value in (("input", LEVEL * 0.6), ("pvdd", 2e-3), ("pvrefp", 1e-5), ("pvrefn", 1e-6)):
        built.add(name, synthetic.constant(built, value))
    cycles = built.cycles
    p1_end = np.full(cycles, 0.4)
    p2_end = np.full(cycles, 0.4 + p2_offset)
    p1_end[bump_cycle] += bump
    built.add("vcm", synthetic.phase_end_points(p1_end, p2_end))
    return built.waveform()


@pytest.mark.parametrize("bump", [3e-3, -3e-3, 6e-3])
def test_level_deviation_reads_bump_of_either_sign(bump):
    result = swing.measure(level_run(K + 30, bump), VDD)
    print(f"bump {1e3 * bump:.1f} mV reads {result.extras['vcm_deviation_mv']:.3f} mV")
    assert result.extras["vcm_deviation_mv"] == pytest.approx(1e3 * abs(bump), rel=0.03)


def test_level_deviation_keeps_phases_apart():
    result = swing.measure(level_run(K + 30, 0.0, p2_offset=0.005), VDD)
    assert result.extras["vcm_deviation_mv"] < 0.1


def test_level_deviation_ignores_cycles_before_the_window():
    result = swing.measure(level_run(K - 2, 0.02), VDD)
    assert result.extras["vcm_deviation_mv"] < 0.1


def clock_phases(built, p1e_lead, p2_lag, p2e_lag):
    """p1e rising p1e_lead after each rising CLK edge, p2 and p2e falling p2_lag and p2e_lag before."""
    edges = [synthetic.rising_edge(cycle) for cycle in range(1, built.cycles)]
    high = built.vdd
    built.add("p1e", synthetic.ramps(0.0, [change for edge in edges for change in
                                           ((edge + p1e_lead, high), (edge + PERIOD / 2 - 0.5e-9, 0.0))]))
    built.add("p2", synthetic.ramps(high, [change for edge in edges for change in
                                           ((edge - p2_lag, 0.0), (edge + PERIOD / 2 + 0.7e-9, high))]))
    built.add("p2e", synthetic.ramps(high, [change for edge in edges for change in
                                            ((edge - p2e_lag, 0.0), (edge + PERIOD / 2 + 0.4e-9, high))]))
    return built


def test_release_timing_reads_each_edge():
    built = clock_phases(synthetic.Run(pattern(LEVEL), release_delay=1.0e-9), 0.3e-9, 0.2e-9, 0.5e-9)
    fall, rise = x1_values()
    built.add("x1", synthetic.phase_end_points(fall, rise))
    for name, value in (("input", LEVEL * 0.6), ("pvdd", 2e-3), ("pvrefp", 1e-5), ("pvrefn", 1e-6)):
        built.add(name, synthetic.constant(built, value))
    extras = swing.measure(built.waveform(), VDD).extras
    print(extras)
    assert extras["release_after_p1e_ns"] == pytest.approx(0.7, abs=1e-6)
    assert extras["release_after_p2_ns"] == pytest.approx(1.2, abs=1e-6)
    assert extras["release_after_p2e_ns"] == pytest.approx(1.5, abs=1e-6)


def test_release_before_p1e_reads_the_previous_edge():
    built = clock_phases(synthetic.Run(pattern(LEVEL), release_delay=0.2e-9), 0.3e-9, 0.2e-9, 0.5e-9)
    timing = swing.release_timing(built.waveform(), VDD)
    assert timing["release_after_p1e_ns"] == pytest.approx(25 - 0.1, abs=1e-6)


def test_release_timing_needs_the_phases():
    built = synthetic.Run(pattern(LEVEL))
    with pytest.raises(stream.StreamError, match="no p1e"):
        swing.release_timing(built.waveform(), VDD)


# Missing and short runs

@pytest.mark.parametrize("name", ["x1", "input", "pvdd", "pvrefp", "pvrefn", "clk", "int_rst"])
def test_missing_signal_raises(name):
    with pytest.raises(stream.StreamError, match=f"no {name}"):
        swing.measure(run(drop=name), VDD)


@pytest.mark.parametrize("end", [synthetic.rising_edge(K + WINDOW) - PERIOD / 8,
                                 synthetic.rising_edge(K + WINDOW) + PERIOD / 8,
                                 synthetic.rising_edge(K + 150)])
def test_truncated_run_raises(end):
    waveform = run()
    keep = waveform.time < end
    short = stream.Waveform(waveform.time[keep], waveform.dout1[keep], waveform.dout0[keep],
                            {name: values[keep] for name, values in waveform.other.items()})
    with pytest.raises(stream.StreamError):
        swing.measure(short, VDD)


def test_phase_ends_need_the_whole_window():
    waveform = run()
    start = synthetic.rising_edge(K)
    falling, rising = swing.phase_ends(waveform, VDD, start, WINDOW, PERIOD)
    assert falling[0] == pytest.approx(synthetic.falling_edge(K), abs=1e-15)
    assert rising[-1] == pytest.approx(synthetic.rising_edge(K + WINDOW), abs=1e-15)
    with pytest.raises(stream.StreamError, match="inside the swing window"):
        swing.phase_ends(waveform, VDD, start, WINDOW + 4, PERIOD)


@pytest.mark.parametrize("shift", [PERIOD / 3, -PERIOD / 3])
def test_clk_edge_off_the_period_raises(shift):
    # Move the falling edge of window cycle 40 by a third of a period.
    changes = [change for cycle in range(CYCLES + 1)
               for change in ((synthetic.rising_edge(cycle), VDD),
                              (synthetic.falling_edge(cycle) + (shift if cycle == K + 40 else 0), 0.0))]
    waveform = run(clock=synthetic.ramps(0.0, changes))
    with pytest.raises(stream.StreamError, match="window cycle 40 are off"):
        swing.measure(waveform, VDD)


# Post script

def run_swing_post(run_dir, dcin="0"):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD))
    environment.pop("SIGNOFF_DCIN", None)
    if dcin is not None:
        environment["SIGNOFF_DCIN"] = dcin
    return subprocess.run([sys.executable, str(ROOT / "benches" / "swing_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_swing_post_prints_figures(tmp_path):
    fall, rise = planted(cycle_fall=K + 10, value=-0.132)
    waveform = run(fall=fall, rise=rise, peaks=[(synthetic.rising_edge(K + 60) + PERIOD / 4, 0.15)])
    names = ["clk", "dout1", "dout0", "int_rst", "x1", "input", "pvdd", "pvrefp", "pvrefn"]
    synthetic.write_single_scale(tmp_path / "swing.txt", waveform, names)
    print("swing_post: a run at zero input, which asks for no model agreement")
    result = run_swing_post(tmp_path, dcin="0")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "swing_agreement_pct" not in result.stdout
    values = figures(result.stdout)
    assert values["swing_pct"] == pytest.approx(22.0, abs=1e-3)
    assert values["swing_continuous_pct"] == pytest.approx(25.0, abs=1e-3)
    assert values["dc_error_pct"] == pytest.approx(100 * abs(np.mean(pattern(LEVEL)) - LEVEL), abs=1e-3)
    assert values["power_mw"] == pytest.approx(2.026, abs=1e-4)


def test_swing_post_fails_without_x1(tmp_path):
    waveform = run()
    names = ["clk", "dout1", "dout0", "int_rst", "input", "pvdd", "pvrefp", "pvrefn"]
    synthetic.write_single_scale(tmp_path / "swing.txt", waveform, names)
    result = run_swing_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "swing_pct" not in result.stdout and "no x1" in result.stderr


def test_swing_post_fails_without_netlist_at_nonzero_input(tmp_path):
    fall, rise = planted(cycle_fall=K + 10, value=-0.132)
    waveform = run(fall=fall, rise=rise)
    names = ["clk", "dout1", "dout0", "int_rst", "x1", "input", "pvdd", "pvrefp", "pvrefn"]
    synthetic.write_single_scale(tmp_path / "swing.txt", waveform, names)

    # Put the deck's own zero ahead of the run's input, as signoff's run.sp does
    (tmp_path / "run.sp").write_text("* swing run\n.param dcin=0\n.param dcin=0.4243\n")
    print("swing_post: a run at 0.4243 V input without its netlist")
    result = run_swing_post(tmp_path, dcin="0.4243")
    print(result.stderr)
    assert result.returncode != 0
    assert "swing_agreement_pct" not in result.stdout and "model agreement" in result.stderr


def test_swing_post_fails_without_input(tmp_path):
    waveform = run()
    names = ["clk", "dout1", "dout0", "int_rst", "x1", "input", "pvdd", "pvrefp", "pvrefn"]
    synthetic.write_single_scale(tmp_path / "swing.txt", waveform, names)
    print("swing_post: a run without SIGNOFF_DCIN")
    result = run_swing_post(tmp_path, dcin=None)
    print(result.stderr)
    assert result.returncode != 0
    assert "swing_pct" not in result.stdout and "SIGNOFF_DCIN is not set" in result.stderr


@pytest.fixture
def swing_post():
    spec = importlib.util.spec_from_file_location("swing_post", ROOT / "benches" / "swing_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("value, expected", [("0.4243", 0.4243), ("-0.4243", -0.4243), ("0", 0.0)])
def test_run_input_from_the_environment(swing_post, monkeypatch, value, expected):
    print(f"swing_post: SIGNOFF_DCIN={value}")
    monkeypatch.setenv("SIGNOFF_DCIN", value)
    assert swing_post.run_input() == expected


@pytest.mark.parametrize("value, message", [(None, "not set"), ("", "not set"), ("half", "not a number")])
def test_run_input_missing_or_garbled(swing_post, monkeypatch, value, message):
    print(f"swing_post: SIGNOFF_DCIN of {value!r}")
    monkeypatch.delenv("SIGNOFF_DCIN", raising=False)
    if value is not None:
        monkeypatch.setenv("SIGNOFF_DCIN", value)
    with pytest.raises(ValueError, match=message):
        swing_post.run_input()
