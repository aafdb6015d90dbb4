"""Synthetic modulator runs"""

from pathlib import Path

import numpy as np

from spradel import stream

PERIOD = 25e-9
VDD = 1.8
EDGE = 150e-12
DELAY = 5e-9
RELEASE_CYCLE = 6
BITS = {0: (0, 0), 1: (0, 1), -1: (1, 1), "invalid": (1, 0)}


def rising_edge(cycle):
    """Time at which CLK crosses VDD / 2 upward at the start of a cycle."""
    return DELAY + cycle * PERIOD


def falling_edge(cycle):
    return rising_edge(cycle) + PERIOD / 2


def register_edge(cycle):
    """Mid-p2 instant at which the register takes the code of a cycle."""
    return rising_edge(cycle) + 0.75 * PERIOD


def ramps(start_level, changes, edge=EDGE):
    """Breakpoints of a signal that ramps over `edge`, centred on each change, to each new level."""
    points = [(0.0, start_level)]
    for time, level in sorted(changes, key=lambda change: change[0]):
        points += [(time - edge / 2, points[-1][1]), (time + edge / 2, level)]
    return points


def spikes(points, peaks, width=PERIOD / 10):
    """Breakpoints with a triangular spike of the given value at each (time, value)."""
    times, values = zip(*points)
    added = []
    for time, value in peaks:
        for offset in (-width / 2, width / 2):
            added.append((time + offset, float(np.interp(time + offset, times, values))))
        added.append((time, value))
    inside = [point for point in points
              if not any(abs(point[0] - time) <= width / 2 for time, _ in peaks)]
    return sorted(inside + added)


class Run:
    """Breakpoints of CLK, INT_RST, DOUT and any other signal of one run.

    codes[j] is the code decided in cycle release_cycle + j and registered in mid-p2 of that
    cycle. Earlier cycles register `before` and later ones `after`. INT_RST falls release_delay
    after the rising CLK edge of release_cycle, after any earlier (fall, rise) pairs it is given.
    """

    def __init__(self, codes, release_cycle=RELEASE_CYCLE, release_delay=1e-9, before=0, after=0,
                 tail=3, early=(), vdd=VDD):
        self.vdd = vdd
        self.release_cycle = release_cycle
        self.cycles = release_cycle + len(codes) + tail
        self.end = rising_edge(self.cycles)
        clock = [change for cycle in range(self.cycles + 1)
                 for change in ((rising_edge(cycle), vdd), (falling_edge(cycle), 0.0))]
        registered = [before] * release_cycle + list(codes) + [after] * tail
        bit1 = [(register_edge(cycle), BITS[code][0] * vdd) for cycle, code in enumerate(registered)]
        bit0 = [(register_edge(cycle), BITS[code][1] * vdd) for cycle, code in enumerate(registered)]
        reset = [change for fall, rise in early for change in ((fall, 0.0), (rise, vdd))]
        reset.append((rising_edge(release_cycle) + release_delay, 0.0))
        self.signals = {
            "clk": ramps(0.0, clock), "dout1": ramps(0.0, bit1), "dout0": ramps(0.0, bit0),
            "int_rst": ramps(vdd, reset),
        }

    def add(self, name, points):
        self.signals[name] = points
        return self

    def waveform(self):
        grid = np.unique(np.concatenate(
            [[time for time, _ in points] for points in self.signals.values()] + [[self.end]]))
        grid = grid[(grid >= 0) & (grid <= self.end)]
        columns = {name: np.interp(grid, *zip(*points)) for name, points in self.signals.items()}
        dout1, dout0 = columns.pop("dout1"), columns.pop("dout0")
        return stream.Waveform(grid, dout1, dout0, columns)


def phase_end_points(fall_values, rise_values):
    """x1 breakpoints with fall_values[c] at the falling edge of cycle c and rise_values[c] at the
    rising edge that ends it, straight between them."""
    points = [(0.0, 0.0)]
    for cycle, (fall, rise) in enumerate(zip(fall_values, rise_values)):
        points += [(falling_edge(cycle), fall), (rising_edge(cycle + 1), rise)]
    return points


def constant(run, value):
    return [(0.0, value), (run.end, value)]


NAMES = {"clk": "v(clk)", "dout1": "v(dout1)", "dout0": "v(dout0)", "int_rst": "v(xdut.int_rst)"}


def write_single_scale(path, waveform, names=("clk", "dout1", "dout0", "int_rst")):
    """Single-scale wrdata file with names, as the decks write it."""
    columns = {"dout1": waveform.dout1, "dout0": waveform.dout0, **waveform.other}
    header = " ".join(["time", *(NAMES.get(name, name) for name in names)])
    table = np.column_stack([waveform.time, *(columns[name] for name in names)])
    rows = [" " + header] + [" " + "  ".join(f"{value:.10e}" for value in row) for row in table]
    Path(path).write_text("\n".join(rows) + "\n")
    return path
