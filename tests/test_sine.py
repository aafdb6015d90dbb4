"""Sine bench replay tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from spradel import model, spectrum
from synthetic import PERIOD, RELEASE_CYCLE, VDD, falling_edge, rising_edge

ROOT = Path(__file__).resolve().parents[1]
SETTLE, RECORD = 64, 1024
SCALE = 0.066
HOLD = 2e-9
NAMES = ["clk", "dout1", "dout0", "int_rst", "x1", "x2", "adder_high", "adder_low", "input", "p1e", "p2", "p2e"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"


def held(values):
    """Breakpoints that reach each (instant, value) HOLD ahead of the instant and stay there."""
    points = [(0.0, 0.0)]
    for instant, value in values:
        points += [(instant - HOLD, value), (instant, value)]
    return points


def phase(rise, fall, cycles):
    """A phase line high from rise to fall after each rising CLK edge."""
    changes = [change for cycle in range(cycles) for change in
               ((rising_edge(cycle) + rise, VDD), (rising_edge(cycle) + fall, 0.0))]
    return synthetic.ramps(0.0, changes)


def netlist(run_dir):
    """Deck header and cells as signoff writes them, with the project's capacitors."""
    if not KIT.exists():
        raise FileNotFoundError(f"no kit capacitor parameters at {KIT}")
    (run_dir / "run.sp").write_text(f"* sine run\n.param corner_factor=1\n.include {KIT}\n")
    cells = "\n".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in ("integ1", "integ2", "adder"))
    (run_dir / "cells.spice").write_text(cells)
    return model.netlist_coefficients(run_dir / "run.sp", run_dir / "cells.spice")[0]


def loop_run(coefficients, invert_x1=False, x1_error=None):
    """Waveform of the model loop at -6 dBFS, placed on the cycles after INT_RST falls."""
    cycles = SETTLE + RECORD
    n = np.arange(cycles + 1)
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * 3 * n / RECORD)
    run = model.simulate(u, coefficients, record=True)
    ref = model.REFERENCE
    x1, x2, y = run.x1[0] * ref, run.x2[0] * ref, run.y[0] * ref
    codes = run.v[0, :cycles].astype(int)
    threshold = coefficients.threshold * ref

    # Place each state at the end of its phase
    ends = [(falling_edge(RELEASE_CYCLE + index), rising_edge(RELEASE_CYCLE + index + 1)) for index in range(cycles)]
    x1_p2 = x1[1:].copy()
    if x1_error:
        x1_p2[x1_error[0]] += x1_error[1]
    sign = -1 if invert_x1 else 1
    built = synthetic.Run(codes.tolist())
    built.add("x1", held([(t, sign * v) for (fall, rise), a, b in zip(ends, x1[:cycles], x1_p2)
                          for t, v in ((fall, a), (rise, b))]))
    built.add("x2", held([(t, v) for (fall, rise), a, b in zip(ends, x2[:cycles], x2[1:])
                          for t, v in ((fall, a), (rise, b))]))
    for name, shift in (("adder_high", -threshold), ("adder_low", threshold)):
        built.add(name, held([(t, v) for (fall, rise), level in zip(ends, y[:cycles])
                              for t, v in ((fall, SCALE * (level + shift)), (rise, 0.0))]))
    built.add("input", held([(fall, level * ref) for (fall, _), level in zip(ends, u)]))
    built.add("p1e", phase(0.3e-9, PERIOD / 2 - 0.5e-9, built.cycles))
    built.add("p2", phase(PERIOD / 2 + 0.4e-9, PERIOD - 0.3e-9, built.cycles))
    built.add("p2e", phase(PERIOD / 2 + 0.2e-9, PERIOD - 0.5e-9, built.cycles))
    return built.waveform(), codes


@pytest.fixture(scope="module")
def ideal_dir(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("sine_ideal")
    coefficients = netlist(run_dir)
    waveform, codes = loop_run(coefficients)
    synthetic.write_single_scale(run_dir / "dout.txt", waveform, NAMES)
    return run_dir, codes


def copy_run(source, target):
    for name in ("dout.txt", "run.sp", "cells.spice"):
        shutil.copy(source / name, target / name)
    return target


def run_sine_post(run_dir, extra=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sine_post.py"), *extra],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_ideal_run_replays_exactly(ideal_dir):
    run_dir, codes = ideal_dir
    print("sine_post: the model loop at ±0.5 thresholds, from the project's capacitors")
    result = run_sine_post(run_dir)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    sndr = spectrum.sndr_db(codes[SETTLE:], 3)
    assert values["sndr_db"] == pytest.approx(sndr, abs=0.01)
    assert "threshold 0.5000" in result.stdout
    for name in ("sine_x1_prediction_mv", "sine_x2_prediction_mv", "sine_y_prediction_mv"):
        assert values[name] < 1e-3
    assert values["sine_code_misses"] == 0
    assert values["sine_replay_x1_sndr_db"] == pytest.approx(sndr, abs=0.01)
    assert values["sine_replay_sndr_db"] == pytest.approx(sndr, abs=0.01)
    assert values["sine_model_sndr_db"] == pytest.approx(sndr, abs=0.01)
    assert 0 < values["sine_model_sndr_spread_db"] < 6
    assert abs(values["sine_model_sndr_mean_db"] - sndr) < 3 * values["sine_model_sndr_spread_db"] + 1
    assert "release_after_p1e_ns 0.700" in result.stdout


def test_planted_x1_error_is_the_worst_cycle(tmp_path):
    coefficients = netlist(tmp_path)
    waveform, codes = loop_run(coefficients, x1_error=(500, 5e-3))
    synthetic.write_single_scale(tmp_path / "dout.txt", waveform, NAMES)
    print("sine_post: x1 at the end of p2 of cycle 500 is 5 mV high")
    result = run_sine_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["sine_x1_prediction_mv"] == pytest.approx(5.0, abs=1e-3)
    line = next(line for line in result.stdout.splitlines() if line.startswith("sine_post: worst x1 cycle"))
    recorded, predicted = (float(line.split(f"{word} ")[1].split(" mV")[0]) for word in ("recorded", "predicted"))
    assert line.startswith("sine_post: worst x1 cycle 500:")
    assert recorded - predicted == pytest.approx(5.0, abs=0.011)


def test_inverted_x1_is_off_by_twice_its_step(tmp_path):
    coefficients = netlist(tmp_path)
    waveform, codes = loop_run(coefficients, invert_x1=True)
    synthetic.write_single_scale(tmp_path / "dout.txt", waveform, NAMES)
    result = run_sine_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    n = np.arange(SETTLE, SETTLE + RECORD)
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * 3 * n / RECORD)
    step = 2 * coefficients.a1 * model.REFERENCE * np.max(np.abs(u - codes[SETTLE:]))
    print(f"sine_post: x1 of the wrong sign, expected {1e3 * step:.3f} mV")
    assert values["sine_x1_prediction_mv"] == pytest.approx(1e3 * step, abs=2e-3)
    assert values["sine_y_prediction_mv"] > 10


@pytest.mark.parametrize("name", ["x1", "x2", "adder_high", "adder_low", "input", "p1e"])
def test_missing_column_fails(tmp_path, ideal_dir, name):
    run_dir, _ = ideal_dir
    copy_run(run_dir, tmp_path)
    lines = (tmp_path / "dout.txt").read_text().splitlines()
    column = lines[0].split().index(name)
    (tmp_path / "dout.txt").write_text(
        "\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in map(str.split, lines)) + "\n")
    print(f"sine_post: a run without {name}")
    result = run_sine_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert f"no {name} signal" in result.stderr
    assert "sine_x1_prediction_mv" not in result.stdout


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_netlist_fails(tmp_path, ideal_dir, name):
    run_dir, _ = ideal_dir
    copy_run(run_dir, tmp_path)
    (tmp_path / name).unlink()
    print(f"sine_post: a run without {name}")
    result = run_sine_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "model replay" in result.stderr


def test_netlist_without_adder_fails(tmp_path, ideal_dir):
    run_dir, _ = ideal_dir
    copy_run(run_dir, tmp_path)
    cells = (ROOT / "netlist" / "integ1.spice").read_text() + (ROOT / "netlist" / "integ2.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells)
    result = run_sine_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "no subcircuit adder" in result.stderr
