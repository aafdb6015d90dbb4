#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import spectrum, stream  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCK_HZ = 40e6
TONE_BIN = 3
NOISE_LIMIT_UV = 50
NOISE_STRETCH_UV = 40
NOISE_TERMS = [
    ("noise_sampling_uvrms", "kT/C, p1"),
    ("noise_integrating_uvrms", "p2, .noise"),
    ("noise_second_uvrms", "integ2"),
    ("inband_uvrms", "thermal"),
    ("flicker_uvrms", "flicker"),
    ("total_uvrms", "total"),
]
SWEEP_FILE = "sndr_amplitude.txt"

# Sine bench amplitude, 0.3 V differential peak against the 0.6 V full scale
SINE_DBFS = -6.02
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
POST_LINE = re.compile(r"^sine_post: (t0|period|n_settle|n_record|vdd) (\S+) from ")


class PlotError(ValueError):
    pass


def printed_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, path):
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def spectrum_plot(run, path):
    """Spectrum of the sine run's codes, with the record read as the post script read it."""
    post = run / "post.log"
    if not post.exists():
        raise PlotError(f"no {post}")
    values = {}
    for line in post.read_text().splitlines():
        match = POST_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("t0", "period", "n_settle", "n_record", "vdd") if name not in values]
    if missing:
        raise PlotError(f"{post}: no {', '.join(missing)}")
    recorded = printed_figures(post).get("sndr_db")
    if recorded is None:
        raise PlotError(f"{post}: no sndr_db")

    # Decode the codes and measure them again
    settle, record = int(values["n_settle"]), int(values["n_record"])
    codes = stream.sample_codes(run / "dout.txt", values["t0"], values["period"], settle + record,
                                values["vdd"])
    result = spectrum.analyse(codes[settle:], TONE_BIN)
    if abs(result.sndr_db - recorded) > 0.01:
        raise PlotError(f"SNDR {result.sndr_db:.2f} dB from the codes, {recorded} dB in {post}")
    print(f"plots: sine record of {record} codes, SNDR {result.sndr_db:.2f} dB")

    # Plot against frequency
    frequency = np.arange(result.power.size) * CLOCK_HZ / record / 1e3
    level = 10 * np.log10(np.maximum(result.power, 1e-30) / result.signal_power)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axes.axvspan(frequency[1], (result.band_bins + 0.5) * CLOCK_HZ / record / 1e3, color="0.9")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB against the tone (Hann)")
    axes.set_title(f"-6 dBFS tone at {TONE_BIN * CLOCK_HZ / record / 1e3:.1f} kHz, tt, "
                   f"SNDR {result.sndr_db:.1f} dB in 500 kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def noise_plot(bench, path):
    """Noise terms that the noise bench printed at each corner."""
    runs = sorted(folder for folder in bench.iterdir() if folder.is_dir())
    if not runs:
        raise PlotError(f"no run folder in {bench}")
    table = {}
    for run in runs:
        log = run / "command.log"
        if not log.exists():
            raise PlotError(f"no {log}")
        figures = printed_figures(log)
        missing = [name for name, _ in NOISE_TERMS if name not in figures]
        if missing:
            raise PlotError(f"{log}: no {', '.join(missing)}")
        table[run.name.replace("_temp_85", "")] = [figures[name] for name, _ in NOISE_TERMS]

    # Group the terms by corner
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    width = 0.8 / len(table)
    positions = np.arange(len(NOISE_TERMS))
    for index, (corner, values) in enumerate(table.items()):
        axes.bar(positions + (index - (len(table) - 1) / 2) * width, values, width, label=corner)
    axes.axhline(NOISE_LIMIT_UV, color="red", linewidth=0.8, label="thermal limit")
    axes.axhline(NOISE_STRETCH_UV, color="red", linestyle="--", linewidth=0.8, label="stretch")
    axes.set_xticks(positions, [label for _, label in NOISE_TERMS], fontsize=8)
    axes.set_ylabel("in-band, input-referred (uVrms)")
    axes.set_title("Noise at 85 C, estimate from .noise plus kT/C", fontsize=9)
    axes.set_ylim(0, 62)
    axes.legend(fontsize=7, ncol=6, loc="upper left")
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def read_loop(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "loop_db", "loop_phase"]:
        raise PlotError(f"{path}: expected the columns frequency, loop_db and loop_phase")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise PlotError(f"{path}: not a numeric table ({error})") from error
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 3:
        raise PlotError(f"{path}: too few points")
    return table[:, 0], table[:, 1], table[:, 2]


def loop_plot(run, path, name):
    """Loop gain and phase of an OTA bench in both configurations."""
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for config, label in (("1", "integrating phase p2"), ("0", "hold phase p1")):
        frequency, gain, phase = read_loop(run / f"loop_phase2_{config}.txt")
        below = np.nonzero(gain < 0)[0]
        if below.size == 0:
            raise PlotError(f"{run}: the loop gain never falls below 0 dB")
        if below[0] == 0:
            raise PlotError(f"{run}: the loop gain starts below 0 dB")

        # Interpolate the crossing on a log frequency axis
        high, low = below[0] - 1, below[0]
        fraction = gain[high] / (gain[high] - gain[low])
        crossing = 10 ** (np.log10(frequency[high]) + fraction * np.log10(frequency[low] / frequency[high]))
        margin = 180 + phase[high] + fraction * (phase[low] - phase[high])
        print(f"plots: {name} {label}, crossing at {crossing / 1e6:.1f} MHz with {margin:.1f} deg")
        gain_axes.semilogx(frequency, gain, linewidth=0.8, label=label)
        phase_axes.semilogx(frequency, phase, linewidth=0.8, label=label)
    gain_axes.axhline(0, color="0.5", linewidth=0.5)
    phase_axes.axhline(-120, color="red", linestyle="--", linewidth=0.7, label="60 deg margin")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title(f"{name} loop, tt", fontsize=9)
    phase_axes.legend(fontsize=7)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def sndr_amplitude_plot(model, path, sine=None):
    """Peak SNDR against amplitude from the model bench, with the transistor sine point.

    The model bench writes SWEEP_FILE into each run folder, with a header line `amplitude_dbfs
    sndr_db` and one line a point. Without one the plot is left out with a note.
    """
    sweeps = sorted(model.glob(f"*/{SWEEP_FILE}")) if model.exists() else []
    if not sweeps:
        print(f"plots: note: no {SWEEP_FILE} under {model}, so no SNDR against amplitude")
        if path.exists():
            path.unlink()
            print(f"plots: removed the stale {path}")
        return
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for sweep in sweeps:
        lines = [line.split() for line in sweep.read_text().splitlines() if line.strip()]
        if not lines or lines[0] != ["amplitude_dbfs", "sndr_db"]:
            raise PlotError(f"{sweep}: expected the columns amplitude_dbfs and sndr_db")
        try:
            table = np.array(lines[1:], dtype=float)
        except ValueError as error:
            raise PlotError(f"{sweep}: not a numeric table ({error})") from error
        if table.ndim != 2 or table.shape[0] < 2:
            raise PlotError(f"{sweep}: too few points")
        axes.plot(table[:, 0], table[:, 1], marker=".", linewidth=0.8, label=sweep.parent.name)
    if sine is not None:
        post = sine / "post.log"
        sndr = printed_figures(post).get("sndr_db") if post.exists() else None
        if sndr is None:
            raise PlotError(f"no sndr_db in {post}")
        axes.plot([SINE_DBFS], [sndr], marker="o", linestyle="none", color="black",
                  label=f"transistors, {sine.name}")
    axes.axhline(68, color="red", linewidth=0.8, label="limit")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 500 kHz (dB)")
    axes.set_title("Peak SNDR against amplitude, model", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff", help="sign-off output folder")
    parser.add_argument("--ota-run", default=None,
                        help="run folder of the ota1 bench at tt (default: the sign-off run's)")
    parser.add_argument("--doc", default=str(Path(__file__).resolve().parents[1] / "doc"))
    args = parser.parse_args()

    spec = Path(args.build) / "spradel" / "spec"
    doc = Path(args.doc)
    ota_run = Path(args.ota_run) if args.ota_run else spec / "ota1" / "tt"
    try:
        spectrum_plot(spec / "sine" / "tt", doc / "plot_spectrum.png")
        noise_plot(spec / "noise", doc / "plot_noise.png")
        loop_plot(ota_run, doc / "plot_ota1_loop.png", "OTA1")
        sndr_amplitude_plot(spec / "model", doc / "plot_sndr_amplitude.png", spec / "sine" / "tt")
    except (OSError, PlotError, stream.StreamError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
