#!/usr/bin/env python3
"""Sine bench spectrum and model replay"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import agreement, model, spectrum, stream, swing  # noqa: E402

PARAMETERS = ("t0", "period", "n_settle", "n_record", "vdd")
DEFAULTS = {"n_settle": 64, "n_record": 1024}
WORST = 3

# Dither of the model's repeats, in units of the reference (60 uV rms a sample, 9.5 uV in band)
DITHER = 1e-4
SEEDS = tuple(range(1, 33))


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


def record_start(waveform, values):
    """Rising CLK edge of the cycle whose code is read at t0."""
    period = values["period"]
    edges = stream.clock_edges(waveform, values["vdd"], rising=True)
    if edges.size == 0:
        raise stream.StreamError("no rising clk edge")
    start = float(edges[np.argmin(np.abs(edges - (values["t0"] - 1.25 * period)))])
    if abs(start - (values["t0"] - 1.25 * period)) > period / 4:
        raise stream.StreamError(f"t0 {1e9 * values['t0']:.3f} ns is not in mid-p1 of a cycle")
    return start


def replay(waveform, values, codes, args):
    """Each cycle of the run predicted by the model from its own recorded states.

    The figures judge nothing. They are printed beside the SNDR so that a loss that the model does
    not carry shows as a number.
    """
    vdd, period = values["vdd"], values["period"]
    settle, count = int(values["n_settle"]), codes.size

    # Record the states of the same cycles as the codes
    record = agreement.record(waveform, vdd, count, record_start(waveform, values), period)
    if not np.array_equal(record.codes, codes):
        raise stream.StreamError("the replay's codes differ from the spectrum's")
    for name, value in swing.release_timing(waveform, vdd).items():
        print(f"sine_post: {name} {value:.3f}")

    # Read the coefficients of the run's own netlist
    coefficients, kit = model.netlist_coefficients(args.deck, args.cells, args.deck)
    k = coefficients
    print(f"sine_post: model from the run's capacitors, MIM {1e15 * kit.area:.3f} fF/um2, "
          f"edge {kit.edge:.3f} um: a1 {k.a1:.4f}, a2 {k.a2:.4f}, c1 {k.c1:.4f}, c2 {k.c2:.4f}, "
          f"threshold {k.threshold:.4f}")

    # Predict every cycle and judge the recorded ones
    prediction = agreement.predict(record, coefficients)
    if not prediction.fitted_scale > 0:
        # Judge y at the scale's magnitude, so that an inverted adder shows as a large error.
        print(f"sine_post: comparator inputs do not follow the model's y (scale {prediction.fitted_scale:.4g})")
        if prediction.fitted_scale == 0:
            raise ValueError("both comparator inputs stay at zero")
        prediction = agreement.predict(record, coefficients, scale=abs(prediction.fitted_scale))
    reference, offset = agreement.effective_reference(record, coefficients)
    judged = np.arange(settle, count)
    misses = prediction.misses[prediction.misses >= settle]
    print(f"sine_post: effective reference {1e3 * reference:.1f} mV, input offset {1e3 * offset:.2f} mV, "
          f"adder scale {prediction.scale:.4f}, code margin {1e3 * prediction.margin:.1f} mV")
    print(f"sine_x1_prediction_mv = {1e3 * np.max(prediction.x1_error[judged]):.3f}")
    print(f"sine_x2_prediction_mv = {1e3 * np.max(prediction.x2_error[judged]):.3f}")
    print(f"sine_y_prediction_mv = {1e3 * np.max(prediction.y_error[judged]):.3f}")
    print(f"sine_code_misses = {misses.size}")
    print(f"sine_post: {np.count_nonzero(prediction.clear[judged])} of {judged.size} codes lie clear "
          f"of the thresholds")

    # Take the integrators' residuals out of the codes
    for name, second in (("sine_replay_x1_sndr_db", False), ("sine_replay_sndr_db", True)):
        corrected = agreement.without_residuals(record, k, second)[settle:]
        print(f"{name} = {spectrum.analyse(corrected, args.tone_bin, args.osr).sndr_db:.2f}")

    # Convert the recorded input on the noiseless model from rest
    u = record.u / model.REFERENCE
    ideal = model.simulate(u, k).v[0, settle:]
    print(f"sine_model_sndr_db = {spectrum.analyse(ideal, args.tone_bin, args.osr).sndr_db:.2f}")

    # Repeat it with a dither far below the thermal noise
    # One record is chaotic: a few microvolts at the input move its SNDR by several dB, so the
    # transistor figure is one draw of the spread that the dithered repeats give.
    errors = dataclasses.replace(model.IDEAL_ERRORS, sampling_variance=DITHER ** 2)
    repeats = model.simulate(np.tile(u, (len(SEEDS), 1)), k, errors, seeds=SEEDS).v[:, settle:]
    results = [spectrum.analyse(row, args.tone_bin, args.osr) for row in repeats.astype(float)]
    signal = np.array([result.signal_power for result in results])
    noise = np.array([result.noise_power for result in results])
    each = 10 * np.log10(signal / noise)
    print(f"sine_model_sndr_mean_db = {10 * np.log10(np.mean(signal) / np.mean(noise)):.2f}")
    print(f"sine_model_sndr_spread_db = {np.std(each):.2f}")
    print(f"sine_post: {len(SEEDS)} dithered model repeats read {np.min(each):.2f} to {np.max(each):.2f} dB")

    # List the worst cycles
    print(f"sine_post: cycle 0 is the one whose code is read at t0, and the record starts at cycle {settle}")
    for name, error, recorded, predicted in (
            ("x1", prediction.x1_error, record.x1_next, prediction.x1_next),
            ("x2", prediction.x2_error, record.x2_next, prediction.x2_next),
            ("y", prediction.y_error, prediction.measured_y, prediction.y)):
        for cycle in judged[np.argsort(error[judged])[::-1][:WORST]]:
            print(f"sine_post: worst {name} cycle {cycle}: recorded {1e3 * recorded[cycle]:.2f} mV, "
                  f"predicted {1e3 * predicted[cycle]:.2f} mV, code {record.codes[cycle]:+d}")
    for cycle in misses[:WORST]:
        print(f"sine_post: code miss cycle {cycle}: y {1e3 * prediction.y[cycle]:.1f} mV against "
              f"thresholds of ±{1e3 * prediction.threshold:.1f} mV, model {prediction.decided[cycle]:+d}, "
              f"recorded {record.codes[cycle]:+d}")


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
    parser.add_argument("--deck", default=str(run_dir / "run.sp"))
    parser.add_argument("--cells", default=str(run_dir / "cells.spice"))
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

    # Replay the run through the model
    try:
        replay(waveform, values, codes, args)
    except (OSError, ValueError) as error:
        print(f"sine_post: error: model replay: {error}", file=sys.stderr)
        return 1

    # Plot the spectrum
    # The plot is optional, so any fault in it is reported and leaves the figure standing.
    try:
        write_plot(result, args.plot, f"tone at bin {args.tone_bin} of {record}")
    except Exception as error:
        print(f"sine_post: no spectrum plot ({error})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
