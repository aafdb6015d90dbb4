"""DOUT bitstream decoding"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
CODES = {(0, 0): 0, (0, 1): 1, (1, 1): -1}


class StreamError(ValueError):
    pass


@dataclass
class Waveform:
    time: np.ndarray
    dout1: np.ndarray
    dout0: np.ndarray
    other: dict = field(default_factory=dict)


def signal_name(vector):
    """Bare net name of a wrdata vector, so v(xdut.int_rst) becomes int_rst."""
    name = vector.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def read_wrdata(path):
    """Time, signal names and signal columns of an ngspice wrdata file.

    ngspice writes a time column before every vector unless wr_singlescale is set, and a header of
    vector names only with wr_vecnames. Every layout is accepted. Names are None without a header.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise StreamError(f"{path}: cannot read ({error})") from error
    if not lines:
        raise StreamError(f"{path}: empty file")

    # Split off the header
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = [name.lower() for name in lines[0]]
        lines = lines[1:]

    # Parse the numbers
    width = len(lines[0]) if lines else 0
    if width < 2 or any(len(fields) != width for fields in lines):
        raise StreamError(f"{path}: rows of unequal or too few columns")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise StreamError(f"{path}: not a numeric table ({error})") from error
    if not np.all(np.isfinite(table)):
        raise StreamError(f"{path}: non-finite value")

    # Find the time columns
    if header is not None:
        if len(header) != width:
            raise StreamError(f"{path}: header has {len(header)} names for {width} columns")
        time_columns = [i for i, name in enumerate(header) if name == "time"]
        if not time_columns or time_columns[0] != 0:
            raise StreamError(f"{path}: no leading time column")
    elif width % 2 == 0:
        time_columns = list(range(0, width, 2))
    else:
        time_columns = [0]
    signal_columns = [i for i in range(width) if i not in time_columns]
    names = [signal_name(header[i]) for i in signal_columns] if header else None

    # Check the time axis
    time = table[:, 0]
    for column in time_columns[1:]:
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise StreamError(f"{path}: time columns disagree")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise StreamError(f"{path}: time is not increasing")
    return time, names, [table[:, column] for column in signal_columns]


def read_dout(path):
    """Waveform of a wrdata file holding v(dout1) and v(dout0).

    With a header the columns are found by name, and any others (such as clk or int_rst) are kept.
    Without one the file must hold exactly dout1 and dout0, in that order.
    """
    time, names, signals = read_wrdata(path)
    if names is None:
        if len(signals) != 2:
            raise StreamError(f"{path}: expected 2 signals (dout1, dout0), found {len(signals)}")
        return Waveform(time, signals[0], signals[1])
    columns = dict(zip(names, signals))
    if len(columns) != len(names):
        raise StreamError(f"{path}: repeated signal names {names}")
    missing = [name for name in ("dout1", "dout0") if name not in columns]
    if missing:
        raise StreamError(f"{path}: no {' or '.join(missing)} among {names}")
    dout1, dout0 = columns.pop("dout1"), columns.pop("dout0")
    return Waveform(time, dout1, dout0, columns)


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def release_cycle(waveform, vdd, period):
    """Rising CLK edge of cycle k, the cycle in whose p1 INT_RST last falls.

    INT_RST is released by a flip-flop on the rising p1e, so it must fall within half a period of
    that edge. A fall anywhere else raises, because the window would then start inside a transfer.
    """
    for name in ("clk", "int_rst"):
        if name not in waveform.other:
            raise StreamError(f"no {name} signal to place the record")
    releases = crossings(waveform.time, waveform.other["int_rst"], vdd / 2, rising=False)
    if releases.size == 0:
        raise StreamError("int_rst never falls")
    if waveform.other["int_rst"][-1] > vdd / 2:
        raise StreamError("int_rst is high at the end of the record")
    release = releases[-1]
    edges = clock_edges(waveform, vdd, rising=True)
    edges = edges[edges < release]
    if edges.size == 0:
        raise StreamError("int_rst falls before the first rising clk edge")
    delay = release - edges[-1]
    if delay > period / 2:
        raise StreamError(
            f"int_rst falls {delay * 1e9:.3f} ns after the rising clk edge at "
            f"{edges[-1] * 1e9:.3f} ns, outside p1"
        )
    return float(edges[-1])


def record_start(waveform, vdd, period):
    """Instant at which the first valid code is read, in mid-p1 of cycle k + 1.

    The register takes the code of cycle k in mid-p2 of cycle k, and the instant a quarter period
    after the next rising CLK edge lies half a period from that register edge.
    """
    return release_cycle(waveform, vdd, period) + period + period / 4


def clock_edges(waveform, vdd, rising):
    if "clk" not in waveform.other:
        raise StreamError("no clk signal to find its edges")
    return crossings(waveform.time, waveform.other["clk"], vdd / 2, rising=rising)


def clock_period(waveform, vdd):
    edges = clock_edges(waveform, vdd, rising=True)
    if edges.size < 3:
        raise StreamError("fewer than three rising clk edges")
    return float(np.median(np.diff(edges)))


def logic_levels(time, values, instants, vdd, name):
    """Logic value of a signal at each instant, rejecting levels between 30% and 70% of VDD."""
    sampled = np.interp(instants, time, values)
    garbled = (sampled > LOW_FRACTION * vdd) & (sampled < HIGH_FRACTION * vdd)
    if np.any(garbled):
        index = int(np.argmax(garbled))
        raise StreamError(
            f"{name} garbled at sample {index} ({instants[index] * 1e9:.3f} ns): "
            f"{sampled[index]:.3f} V with VDD {vdd:.3f} V"
        )
    return (sampled >= HIGH_FRACTION * vdd).astype(int)


def decode(bit1, bit0):
    """Two's complement codes (01 = +1, 00 = 0, 11 = -1) from the two output bits."""
    codes = np.zeros(len(bit1), dtype=int)
    for index, pair in enumerate(zip(bit1, bit0)):
        pair = (int(pair[0]), int(pair[1]))
        if pair not in CODES:
            raise StreamError(f"invalid code {pair[0]}{pair[1]} at sample {index}")
        codes[index] = CODES[pair]
    return codes


def sample_codes(source, t0, period, count, vdd):
    """Codes sampled at t0 + n * period for n = 0 .. count - 1.

    source is a Waveform or the path of a wrdata file. A record that ends before the last
    instant raises, as do garbled levels and the invalid code 10.
    """
    waveform = source if isinstance(source, Waveform) else read_dout(source)
    if count <= 0 or period <= 0 or vdd <= 0:
        raise StreamError("count, period and VDD must be positive")
    instants = t0 + period * np.arange(count)
    if instants[0] < waveform.time[0] or instants[-1] > waveform.time[-1]:
        available = int(np.floor((waveform.time[-1] - t0) / period)) + 1
        raise StreamError(
            f"truncated record: {count} samples asked, {max(available, 0)} available "
            f"(record ends at {waveform.time[-1] * 1e9:.3f} ns)"
        )
    bit1 = logic_levels(waveform.time, waveform.dout1, instants, vdd, "dout1")
    bit0 = logic_levels(waveform.time, waveform.dout0, instants, vdd, "dout0")
    return decode(bit1, bit0)
