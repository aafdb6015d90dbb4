"""Bitstream decoding tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from spradel import loop, spectrum, stream
from synthetic import BITS, EDGE, PERIOD, VDD

ROOT = Path(__file__).resolve().parents[1]
CODES = [0, 0, 1, -1, 0, 1, 1, -1, -1, 0, 1, 0]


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


def write_wrdata(path, time, signals, layout="paired", names=("v(dout1)", "v(dout0)")):
    """Write columns as ngspice's wrdata does in each of its layouts."""
    rows, header = [], None
    if layout == "paired":
        columns = [column for signal in signals for column in (time, signal)]
    elif layout == "names":
        columns = [column for signal in signals for column in (time, signal)]
        header = " ".join(field for name in names for field in ("time", name))
    else:
        columns = [time, *signals]
        header = " ".join(["time", *names])
    table = np.column_stack(columns)
    if header:
        rows.append(" " + header)
    rows += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in table]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_dout(path, codes, layout="paired", vdd=VDD):
    time, bit1, bit0 = waveform(codes, vdd)
    return write_wrdata(path, time, [bit1, bit0], layout)


# Reading the file

@pytest.mark.parametrize("layout", ["paired", "names", "single"])
def test_codes_decoded_in_every_layout(tmp_path, layout):
    path = write_dout(tmp_path / "dout.txt", CODES, layout)
    codes = stream.sample_codes(path, PERIOD / 2, PERIOD, len(CODES), VDD)
    print(f"{layout}: {codes.tolist()}")
    assert codes.tolist() == CODES


def test_columns_found_by_name_in_any_order(tmp_path):
    time, bit1, bit0 = waveform(CODES)
    clock = np.where(np.arange(time.size) % 2 == 0, 0.0, VDD)
    path = write_wrdata(tmp_path / "dout.txt", time, [clock, bit0, bit1], layout="single",
                        names=("v(clk)", "v(xdut.dout0)", "V(DOUT1)"))
    result = stream.read_dout(path)
    assert np.array_equal(result.dout1, bit1) and np.array_equal(result.dout0, bit0)
    assert list(result.other) == ["clk"] and np.array_equal(result.other["clk"], clock)
    assert stream.sample_codes(result, PERIOD / 2, PERIOD, len(CODES), VDD).tolist() == CODES


@pytest.mark.parametrize("vector, name", [("v(xdut.int_rst)", "int_rst"), ("V(CLK)", "clk"),
                                          ("x1", "x1"), ("v(dout1)", "dout1")])
def test_signal_name(vector, name):
    assert stream.signal_name(vector) == name


@pytest.mark.parametrize(
    "text, message",
    [
        (" time v(dout1) v(dout0)\n 0 0 0 0\n 1e-9 0 0 0\n", "header has 3 names"),
        (" v(dout1) time v(dout0)\n 0 0 0\n 1e-9 0 0\n", "no leading time column"),
        (" 0 0 0 0\n 1e-9 0 2e-9 0\n", "time columns disagree"),
        (" 0 0 0\n 2e-9 0 0\n 1e-9 0 0\n", "time is not increasing"),
        (" 0 0 0\n", "time is not increasing"),
        (" time v(dout1) v(dout1)\n 0 0 0\n 1e-9 0 0\n", "repeated signal names"),
        (" time v(dout1) v(clk)\n 0 0 0\n 1e-9 0 0\n", "no dout0"),
        (" time v(clk) v(int_rst)\n 0 0 0\n 1e-9 0 0\n", "no dout1 or dout0"),
        (" 0 0 0 0 0 0\n 1e-9 0 1e-9 0 1e-9 0\n", "expected 2 signals"),
    ],
    ids=["header count", "time not first", "time columns", "time order", "one row", "repeated",
         "no dout0", "no dout", "three signals"],
)
def test_malformed_file_raises(tmp_path, text, message):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    with pytest.raises(stream.StreamError, match=message):
        stream.read_dout(path)


@pytest.mark.parametrize(
    "text",
    ["", "no numbers here\n", " 0.0 0.0 0.0 0.0\n 1e-9 0.0 1e-9\n", " 0.0 1.8\n 1e-9 1.8\n",
     " 0.0 0.0 0.0 0.0\n 1e-9 nan 1e-9 0.0\n", " 0.0 0.0 0.0\n 1e-9 inf 0.0\n"],
    ids=["empty", "text", "ragged", "one signal", "nan", "inf"],
)
def test_unparsable_file_raises(tmp_path, text):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    with pytest.raises(stream.StreamError):
        stream.sample_codes(path, 0.0, 1e-9, 1, VDD)


def test_ragged_rows_named_as_such(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text(" 0.0 0.0 0.0\n 1e-9 0.0\n")
    with pytest.raises(stream.StreamError, match="unequal or too few columns"):
        stream.read_dout(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(stream.StreamError):
        stream.sample_codes(tmp_path / "absent.txt", 0.0, 1e-9, 1, VDD)


# Levels and codes

@pytest.mark.parametrize("vdd", [1.8, 1.62])
@pytest.mark.parametrize("fraction, expected", [(0.0, 0), (0.295, 0), (0.705, 1), (1.0, 1),
                                                (0.305, None), (0.5, None), (0.695, None)])
def test_garble_band_is_30_to_70_percent_of_vdd(vdd, fraction, expected):
    time = np.array([0.0, 1e-9])
    values = np.full(2, fraction * vdd)
    if expected is None:
        with pytest.raises(stream.StreamError, match="garbled"):
            stream.logic_levels(time, values, np.array([0.5e-9]), vdd, "dout1")
    else:
        assert stream.logic_levels(time, values, np.array([0.5e-9]), vdd, "dout1").tolist() == [expected]


def test_garble_reports_first_bad_sample():
    time = np.arange(6) * 1e-9
    values = np.array([0.0, 1.8, 0.9, 0.0, 0.9, 1.8])
    with pytest.raises(stream.StreamError, match="sample 2 "):
        stream.logic_levels(time, values, time, VDD, "dout0")


def test_decode_each_pair():
    assert stream.decode([0, 0, 1], [0, 1, 1]).tolist() == [0, 1, -1]
    with pytest.raises(stream.StreamError, match="invalid code 10 at sample 1"):
        stream.decode([0, 1], [0, 0])


def test_truncated_record_raises(tmp_path):
    path = write_dout(tmp_path / "dout.txt", CODES)
    with pytest.raises(stream.StreamError, match="truncated"):
        stream.sample_codes(path, PERIOD / 2, PERIOD, len(CODES) + 1, VDD)


def test_record_starting_before_file_raises(tmp_path):
    path = write_dout(tmp_path / "dout.txt", CODES)
    with pytest.raises(stream.StreamError, match="truncated"):
        stream.sample_codes(path, -PERIOD / 2, PERIOD, 2, VDD)


@pytest.mark.parametrize("count, period, vdd", [(0, PERIOD, VDD), (4, 0.0, VDD), (4, -PERIOD, VDD),
                                                (4, PERIOD, 0.0)])
def test_nonpositive_arguments_raise(tmp_path, count, period, vdd):
    path = write_dout(tmp_path / "dout.txt", CODES)
    with pytest.raises(stream.StreamError, match="positive"):
        stream.sample_codes(path, PERIOD / 2, period, count, vdd)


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


# Clock and reset timing

def test_crossings_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert stream.crossings(time, values, 0.25, rising=True).tolist() == [0.25]
    assert stream.crossings(time, values, 0.25, rising=False).tolist() == [2.75]


def test_clock_period_and_edges():
    waveform = synthetic.Run([0] * 20).waveform()
    assert stream.clock_period(waveform, VDD) == pytest.approx(PERIOD, rel=1e-9)
    rising = stream.clock_edges(waveform, VDD, rising=True)
    falling = stream.clock_edges(waveform, VDD, rising=False)
    assert rising[:3] == pytest.approx([synthetic.rising_edge(k) for k in range(3)], abs=1e-15)
    assert falling[:3] == pytest.approx([synthetic.falling_edge(k) for k in range(3)], abs=1e-15)


def test_clock_period_ignores_a_missing_pulse():
    waveform = synthetic.Run([0] * 20).waveform()
    count = len(stream.clock_edges(waveform, VDD, rising=True))
    held = (waveform.time > synthetic.rising_edge(8) - PERIOD / 8) & \
        (waveform.time < synthetic.rising_edge(9) - PERIOD / 8)
    waveform.other["clk"] = np.where(held, 0.0, waveform.other["clk"])
    assert len(stream.clock_edges(waveform, VDD, rising=True)) == count - 1
    assert stream.clock_period(waveform, VDD) == pytest.approx(PERIOD, rel=1e-9)


def test_clock_period_needs_three_edges():
    waveform = synthetic.Run([0] * 20).waveform()
    keep = waveform.time < synthetic.rising_edge(1) + PERIOD / 4
    short = stream.Waveform(waveform.time[keep], waveform.dout1[keep], waveform.dout0[keep],
                            {name: values[keep] for name, values in waveform.other.items()})
    with pytest.raises(stream.StreamError, match="three"):
        stream.clock_period(short, VDD)


@pytest.mark.parametrize("delay", [0.5e-9, 1.0e-9, 1.5e-9, 0.45 * PERIOD])
def test_release_cycle_is_last_rising_edge_before_int_rst_falls(delay):
    waveform = synthetic.Run([0] * 20, release_delay=delay).waveform()
    start = stream.release_cycle(waveform, VDD, PERIOD)
    print(f"int_rst falls {delay * 1e9:.2f} ns after the edge at {start * 1e9:.3f} ns")
    assert start == pytest.approx(synthetic.rising_edge(synthetic.RELEASE_CYCLE), abs=1e-15)
    assert stream.record_start(waveform, VDD, PERIOD) == pytest.approx(start + 1.25 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("delay", [0.55 * PERIOD, 0.75 * PERIOD, 0.95 * PERIOD])
def test_int_rst_falling_outside_p1_raises(delay):
    waveform = synthetic.Run([0] * 20, release_delay=delay).waveform()
    with pytest.raises(stream.StreamError, match="outside p1"):
        stream.release_cycle(waveform, VDD, PERIOD)


def test_last_int_rst_fall_places_the_record():
    early = [(synthetic.rising_edge(2) + 1e-9, synthetic.rising_edge(4) + 3e-9)]
    waveform = synthetic.Run([0] * 20, early=early).waveform()
    falls = stream.crossings(waveform.time, waveform.other["int_rst"], VDD / 2, rising=False)
    assert len(falls) == 2
    start = stream.release_cycle(waveform, VDD, PERIOD)
    assert start == pytest.approx(synthetic.rising_edge(synthetic.RELEASE_CYCLE), abs=1e-15)


def test_int_rst_checks_raise():
    run = synthetic.Run([0] * 20)
    waveform = run.waveform()
    high = dict(waveform.other, int_rst=np.full(waveform.time.size, VDD))
    with pytest.raises(stream.StreamError, match="never falls"):
        stream.release_cycle(stream.Waveform(waveform.time, waveform.dout1, waveform.dout0, high), VDD, PERIOD)
    rising_again = dict(waveform.other, int_rst=np.where(waveform.time > synthetic.rising_edge(20),
                                                         VDD, waveform.other["int_rst"]))
    with pytest.raises(stream.StreamError, match="high at the end"):
        stream.release_cycle(stream.Waveform(waveform.time, waveform.dout1, waveform.dout0, rising_again),
                             VDD, PERIOD)
    early = dict(waveform.other, int_rst=np.where(waveform.time > 2e-9, 0.0, VDD))
    with pytest.raises(stream.StreamError, match="before the first rising clk edge"):
        stream.release_cycle(stream.Waveform(waveform.time, waveform.dout1, waveform.dout0, early), VDD, PERIOD)
    for name in ("clk", "int_rst"):
        missing = {key: value for key, value in waveform.other.items() if key != name}
        with pytest.raises(stream.StreamError, match=f"no {name}"):
            stream.release_cycle(stream.Waveform(waveform.time, waveform.dout1, waveform.dout0, missing),
                                 VDD, PERIOD)


def test_first_code_read_is_that_of_the_release_cycle():
    # The cycles on either side of the record register -1, so a record one cycle off reads one.
    codes = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1]
    waveform = synthetic.Run(codes, before=-1, after=-1).waveform()
    start = stream.record_start(waveform, VDD, PERIOD)
    read = stream.sample_codes(waveform, start, PERIOD, len(codes), VDD)
    print(f"record from {start * 1e9:.3f} ns: {read.tolist()}")
    assert read.tolist() == codes


def test_code_read_half_a_period_off_is_garbled():
    waveform = synthetic.Run([1, -1] * 5).waveform()
    start = stream.record_start(waveform, VDD, PERIOD)
    with pytest.raises(stream.StreamError, match="garbled"):
        stream.sample_codes(waveform, start + PERIOD / 2, PERIOD, 8, VDD)


# Sine post script

def run_sine_post(run_dir, parameters=None, extra=()):
    if parameters is not None:
        (run_dir / "sine.txt").write_text(parameters)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sine_post.py"), "--plot", str(run_dir / "plot.png"),
         *extra],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def sndr_figure(result):
    figures = [line for line in result.stdout.splitlines() if line.startswith("sndr_db = ")]
    assert len(figures) == 1
    return float(figures[0].split("=")[1])


def test_sine_post_reads_ideal_loop(tmp_path):
    settle, record = 64, 1024
    u = spectrum.coherent_tone(record, 3, 10 ** (-6 / 20), settle=settle)
    codes = loop.simulate(u).v
    write_dout(tmp_path / "dout.txt", codes.tolist())
    result = run_sine_post(tmp_path, f"{PERIOD / 2:.6e} {PERIOD:.6e} {settle} {record} {VDD}\n")
    print(result.stdout, result.stderr)
    assert sndr_figure(result) == pytest.approx(spectrum.sndr_db(codes[settle:], 3), abs=0.01)

    # Fail the replay, which needs the clock and the states
    assert result.returncode != 0
    assert "model replay" in result.stderr and "no clk signal" in result.stderr


@pytest.fixture(scope="module")
def sine_codes():
    u = spectrum.coherent_tone(1024, 3, 10 ** (-6 / 20), settle=64)
    return loop.simulate(u).v.tolist()


def code_counts(codes):
    return f"code counts -1 {codes.count(-1)}, 0 {codes.count(0)}, +1 {codes.count(1)}"


def test_sine_post_places_record_from_deck_signals(tmp_path, sine_codes):
    # Hann hides a record one cycle off, so the code counts must pin it. The code just ahead of the
    # record and the one after it differ from its first and last codes.
    record = sine_codes[64:]
    boundary = next(code for code in (-1, 0, 1) if code not in (record[0], record[-1]))
    codes = sine_codes[:63] + [boundary] + record
    waveform = synthetic.Run(codes, before=boundary, after=boundary).waveform()
    synthetic.write_single_scale(tmp_path / "dout.txt", waveform)
    result = run_sine_post(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "model replay" in result.stderr
    start = synthetic.rising_edge(synthetic.RELEASE_CYCLE) + 1.25 * PERIOD
    assert f"t0 {start:.6g} from mid-p1 of the cycle after int_rst falls" in result.stdout
    assert code_counts(record) in result.stdout
    assert code_counts([boundary] + record[:-1]) != code_counts(record)
    assert code_counts(record[1:] + [boundary]) != code_counts(record)
    assert sndr_figure(result) == pytest.approx(spectrum.sndr_db(np.array(record), 3), abs=0.01)


def test_sine_post_fails_on_old_release_timing(tmp_path, sine_codes):
    waveform = synthetic.Run(sine_codes, release_delay=0.75 * PERIOD).waveform()
    synthetic.write_single_scale(tmp_path / "dout.txt", waveform)
    result = run_sine_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "outside p1" in result.stderr


def test_sine_post_fails_on_truncated_record(tmp_path):
    write_dout(tmp_path / "dout.txt", [0, 1, -1] * 300)
    result = run_sine_post(tmp_path, f"{PERIOD / 2:.6e} {PERIOD:.6e} 64 1024 {VDD}\n")
    print(result.stderr)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "truncated" in result.stderr


def test_sine_post_fails_on_garbled_record(tmp_path, sine_codes):
    waveform = synthetic.Run(sine_codes).waveform()
    middle = np.searchsorted(waveform.time, synthetic.rising_edge(500))
    waveform.dout0[middle:middle + 40] = 0.5 * VDD
    synthetic.write_single_scale(tmp_path / "dout.txt", waveform)
    result = run_sine_post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "garbled" in result.stderr


def test_sine_post_fails_without_file(tmp_path):
    result = run_sine_post(tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
