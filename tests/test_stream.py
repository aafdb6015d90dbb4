"""Bitstream decoding tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spradel import loop, spectrum, stream

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 25e-9
VDD = 1.8
EDGE = 150e-12
BITS = {0: (0, 0), 1: (0, 1), -1: (1, 1), "invalid": (1, 0)}


def waveform(codes, vdd=VDD):
    """Piecewise-linear DOUT bits, each code held one period with edges at the period's start."""
    time, bit1, bit0 = [0.0], [], []
    levels = [BITS[code] for code in codes]
    bit1.append(levels[0][0] * vdd)
    bit0.append(levels[0][1] * vdd)
    for index, (high, low) in enumerate(levels[1:], start=1):
        start = index * PERIOD
        time += [start, start + EDGE]
        bit1 += [bit1[-1], high * vdd]
        bit0 += [bit0[-1], low * vdd]
    time.append(len(codes) * PERIOD)
    bit1.append(bit1[-1])
    bit0.append(bit0[-1])
    return np.array(time), np.array(bit1), np.array(bit0)


def write_wrdata(path, time, signals, layout="paired"):
    """Write columns as ngspice's wrdata does in each of its layouts."""
    rows, header = [], None
    if layout == "paired":
        columns = [column for signal in signals for column in (time, signal)]
    elif layout == "names":
        columns = [column for signal in signals for column in (time, signal)]
        header = " ".join(["time", "v(dout1)", "time", "v(dout0)"])
    else:
        columns = [time, *signals]
        header = " ".join(["time", "v(dout1)", "v(dout0)"])
    table = np.column_stack(columns)
    if header:
        rows.append(" " + header)
    rows += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_dout(path, codes, layout="paired"):
    time, bit1, bit0 = waveform(codes)
    return write_wrdata(path, time, [bit1, bit0], layout)


CODES = [0, 0, 1, -1, 0, 1, 1, -1, -1, 0, 1, 0]


@pytest.mark.parametrize("layout", ["paired", "names", "single"])
def test_codes_decoded_in_every_layout(tmp_path, layout):
    path = write_dout(tmp_path / "dout.txt", CODES, layout)
    codes = stream.sample_codes(path, PERIOD / 2, PERIOD, len(CODES), VDD)
    print(f"{layout}: {codes.tolist()}")
    assert codes.tolist() == CODES


def test_truncated_record_raises(tmp_path):
    path = write_dout(tmp_path / "dout.txt", CODES)
    with pytest.raises(stream.StreamError, match="truncated"):
        stream.sample_codes(path, PERIOD / 2, PERIOD, len(CODES) + 1, VDD)


def test_garbled_level_raises(tmp_path):
    time, bit1, bit0 = waveform(CODES)
    middle = np.searchsorted(time, 3.5 * PERIOD)
    time = np.insert(time, middle, [3.4 * PERIOD, 3.5 * PERIOD, 3.6 * PERIOD])
    bit1 = np.insert(bit1, middle, [VDD, 0.5 * VDD, VDD])
    bit0 = np.insert(bit0, middle, [VDD, VDD, VDD])
    path = write_wrdata(tmp_path / "dout.txt", time, [bit1, bit0])
    with pytest.raises(stream.StreamError, match="garbled"):
        stream.sample_codes(path, PERIOD / 2, PERIOD, len(CODES), VDD)


def test_sample_on_edge_raises(tmp_path):
    path = write_dout(tmp_path / "dout.txt", CODES)
    with pytest.raises(stream.StreamError, match="garbled"):
        stream.sample_codes(path, 2 * PERIOD + EDGE / 2, PERIOD, 4, VDD)


def test_invalid_code_raises(tmp_path):
    path = write_dout(tmp_path / "dout.txt", [0, 1, "invalid", -1])
    with pytest.raises(stream.StreamError, match="invalid code 10"):
        stream.sample_codes(path, PERIOD / 2, PERIOD, 4, VDD)


@pytest.mark.parametrize(
    "text",
    ["", "no numbers here\n", " 0.0 0.0 0.0 0.0\n 1e-9 0.0 1e-9\n", " 0.0 1.8\n 1e-9 1.8\n",
     " 0.0 0.0 0.0 0.0\n 1e-9 nan 1e-9 0.0\n"],
    ids=["empty", "text", "ragged", "one signal", "nan"],
)
def test_unparsable_file_raises(tmp_path, text):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    with pytest.raises(stream.StreamError):
        stream.sample_codes(path, 0.0, 1e-9, 1, VDD)


def test_missing_file_raises(tmp_path):
    with pytest.raises(stream.StreamError):
        stream.sample_codes(tmp_path / "absent.txt", 0.0, 1e-9, 1, VDD)


def run_post(run_dir, parameters):
    (run_dir / "sine.txt").write_text(parameters)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sine_post.py"), "--plot", str(run_dir / "plot.png")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def test_sine_post_reads_ideal_loop(tmp_path):
    settle, record = 64, 1024
    u = spectrum.coherent_tone(record, 3, 10 ** (-6 / 20), settle=settle)
    codes = loop.simulate(u).v
    write_dout(tmp_path / "dout.txt", codes.tolist())
    result = run_post(tmp_path, f"{PERIOD / 2:.6e} {PERIOD:.6e} {settle} {record} {VDD}\n")
    print(result.stdout)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("sndr_db = ")]
    assert len(figures) == 1
    expected = spectrum.sndr_db(codes[settle:], 3)
    assert float(figures[0].split("=")[1]) == pytest.approx(expected, abs=0.01)


def steps(start_level, changes):
    """Breakpoints of a signal that ramps to each new level over EDGE."""
    points = [(0.0, start_level)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def deck_like_file(path, codes, release_cycle, delay=5e-9):
    """Single-scale file with names and CLK, DOUT and INT_RST as the sine deck writes them.

    The register and INT_RST change in the middle of p2, three quarters of a period after each
    rising CLK edge. INT_RST falls on the edge of cycle release_cycle.
    """
    cycles = len(codes)
    clock = steps(0.0, [change for k in range(cycles)
                        for change in ((delay + k * PERIOD, VDD), (delay + (k + 0.5) * PERIOD, 0.0))])
    register = [delay + (k + 0.75) * PERIOD for k in range(cycles)]
    bit1 = steps(0.0, [(t, BITS[code][0] * VDD) for t, code in zip(register, codes)])
    bit0 = steps(0.0, [(t, BITS[code][1] * VDD) for t, code in zip(register, codes)])
    reset = steps(VDD, [(register[release_cycle], 0.0)])

    # Put every signal on one time axis
    time = np.unique(np.concatenate([[t for t, _ in signal] for signal in (clock, bit1, bit0, reset)]))
    time = np.append(time, delay + (cycles + 1) * PERIOD)
    columns = [np.interp(time, *zip(*signal)) for signal in (clock, bit1, bit0, reset)]
    rows = [" time v(clk) v(dout1) v(dout0) v(xdut.int_rst)"]
    rows += [" " + "  ".join(f"{value:.8e}" for value in row) for row in np.column_stack([time, *columns])]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_record_start_follows_int_rst(tmp_path):
    codes = [0] * 6 + CODES
    path = deck_like_file(tmp_path / "dout.txt", codes, release_cycle=5)
    waveform = stream.read_dout(path)
    assert sorted(waveform.other) == ["clk", "int_rst"]
    period = stream.clock_period(waveform, VDD)
    start = stream.record_start(waveform, VDD, period)
    print(f"period {period * 1e9:.3f} ns, record starts at {start * 1e9:.3f} ns")
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert start == pytest.approx(5e-9 + EDGE / 2 + 6.25 * PERIOD, abs=1e-12)
    assert stream.sample_codes(waveform, start, period, len(CODES) - 1, VDD).tolist() == codes[5:-2]


def test_record_start_needs_int_rst(tmp_path):
    path = write_dout(tmp_path / "dout.txt", CODES, layout="names")
    with pytest.raises(stream.StreamError, match="clk"):
        stream.record_start(stream.read_dout(path), VDD, PERIOD)


def test_sine_post_places_record_from_deck_signals(tmp_path):
    settle, record, release = 64, 1024, 6
    u = spectrum.coherent_tone(record, 3, 10 ** (-6 / 20), settle=settle)
    codes = [0] * (release + 1) + loop.simulate(u).v.tolist() + [0]
    deck_like_file(tmp_path / "dout.txt", codes, release_cycle=release)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sine_post.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if line.startswith("sndr_db = ")]
    expected = spectrum.sndr_db(np.array(codes[release + settle:release + settle + record]), 3)
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(expected, abs=0.01)


def test_sine_post_fails_on_truncated_record(tmp_path):
    write_dout(tmp_path / "dout.txt", [0, 1, -1] * 300)
    result = run_post(tmp_path, f"{PERIOD / 2:.6e} {PERIOD:.6e} 64 1024 {VDD}\n")
    print(result.stderr)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "truncated" in result.stderr
