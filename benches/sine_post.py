#!/usr/bin/env python3
"""Sine bench spectrum"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import spectrum, stream  # noqa: E402

PARAMETERS = ("t0", "period", "n_settle", "n_record", "vdd")
DEFAULTS = {"n_settle": 64, "n_record": 1024}


def read_parameters(path):
    """Values of `t0 period n_settle n_record vdd`, as five numbers or as `name = value` lines."""
    text = Path(path).read_text()
    values = {}
    if "=" in text:
        for line in text.splitlines():
            if "=" in line:
                name, value = line.split("=", 1)
                if name.strip() not in PARAMETERS:
                    raise ValueError(f"{path}: unknown parameter {name.strip()}")
                values[name.strip()] = float(value)
    else:
        numbers = [float(field) for field in text.split()]
        if len(numbers) != len(PARAMETERS):
            raise ValueError(f"{path}: expected {len(PARAMETERS)} numbers, found {len(numbers)}")
        values = dict(zip(PARAMETERS, numbers))
    return values


def settle_parameters(args, waveform):
    """Each parameter from the command line, else the deck's file, else the run itself."""
    values = {name: getattr(args, name) for name in PARAMETERS if getattr(args, name) is not None}
    origin = {name: "command line" for name in values}

    # Fill from the deck's file
    if Path(args.parameters).exists():
        for name, value in read_parameters(args.parameters).items():
            if name not in values:
                values[name], origin[name] = value, args.parameters

    # Fill from the environment and the waveform
    if "vdd" not in values and os.environ.get("SIGNOFF_VDD"):
        values["vdd"], origin["vdd"] = float(os.environ["SIGNOFF_VDD"]), "SIGNOFF_VDD"
    if "vdd" not in values:
        raise ValueError("no VDD given and SIGNOFF_VDD is not set")
    if "period" not in values:
        values["period"], origin["period"] = stream.clock_period(waveform, values["vdd"]), "clk edges"
    if "t0" not in values:
        values["t0"] = stream.record_start(waveform, values["vdd"], values["period"])
        origin["t0"] = "mid-p1 of the cycle after int_rst falls"
    for name, value in DEFAULTS.items():
        if name not in values:
            values[name], origin[name] = value, "default"

    for name in PARAMETERS:
        print(f"sine_post: {name} {values[name]:.6g} from {origin[name]}")
    return values


def write_plot(result, path, title):
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("sine_post: matplotlib not installed, no spectrum plot")
        return
    import numpy as np

    # Plot the spectrum against the signal
    bins = np.arange(result.power.size)
    level = 10 * np.log10(np.maximum(result.power, 1e-30) / result.signal_power)
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogx(bins[1:], level[1:], linewidth=0.8)
    axes.axvline(result.band_bins + 0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("bin")
    axes.set_ylabel("dBc (Hann)")
    axes.set_title(f"{title}, SNDR {result.sndr_db:.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"sine_post: wrote {path}")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dout", default=str(run_dir / "dout.txt"))
    parser.add_argument("--parameters", default=str(run_dir / "sine.txt"))
    parser.add_argument("--t0", type=float)
    parser.add_argument("--period", type=float)
    parser.add_argument("--settle", dest="n_settle", type=int)
    parser.add_argument("--record", dest="n_record", type=int)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--tone-bin", type=int, default=3)
    parser.add_argument("--osr", type=int, default=spectrum.OSR)
    parser.add_argument("--plot", default=str(run_dir / "spectrum.png"))
    args = parser.parse_args()

    try:
        waveform = stream.read_dout(args.dout)
        print(f"sine_post: read {waveform.time.size} points from {args.dout}")
        values = settle_parameters(args, waveform)
        settle, record = int(values["n_settle"]), int(values["n_record"])
        if settle < 0 or record <= 0 or settle != values["n_settle"] or record != values["n_record"]:
            raise ValueError("n_settle and n_record must be whole numbers, n_record positive")

        # Sample and decode the output code
        codes = stream.sample_codes(waveform, values["t0"], values["period"], settle + record,
                                    values["vdd"])
        counts = {code: int((codes[settle:] == code).sum()) for code in (-1, 0, 1)}
        print(f"sine_post: code counts -1 {counts[-1]}, 0 {counts[0]}, +1 {counts[1]}")

        # Measure the in-band SNDR
        result = spectrum.analyse(codes[settle:], args.tone_bin, args.osr)
    except (OSError, ValueError) as error:
        print(f"sine_post: error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.2f}")

    # Plot the spectrum
    # The plot is optional, so any fault in it is reported and leaves the figure standing.
    try:
        write_plot(result, args.plot, f"tone at bin {args.tone_bin} of {record}")
    except Exception as error:
        print(f"sine_post: no spectrum plot ({error})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
