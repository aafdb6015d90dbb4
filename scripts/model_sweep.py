#!/usr/bin/env python3
# SNDR against amplitude from the model
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import model  # noqa: E402

CAPACITORS = ("cs1", "ci1", "cs2", "ci2", "cu", "ct", "cx1", "cx2")


def read_figures(path):
    """Figures that a model bench run printed, by name."""
    text = Path(path).read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    wanted = [f"{name}_ff" for name in CAPACITORS] + [
        "ota1_effective_gain_db", "ota1_settling_tau_ns", "ota1_slew_v_per_us", "ota2_effective_gain_db",
        "ota2_settling_tau_ns", "ota2_slew_v_per_us", "ota1_kick_p1", "ota1_recovery_tau_ns",
        "ota1_recovery_slew_v_per_us", "ota2_kick_p1", "ota2_recovery_tau_ns", "ota2_recovery_slew_v_per_us",
        "ota2_cross_kick_p1", "ota2_cross_tau_ns", "noise_sampling_uvrms",
        "noise_integrating_uvrms", "noise_second_uvrms", "flicker_uvrms", "flicker_exponent", "jitter_ps",
        "temp_c"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def rebuild(figures):
    """Coefficients and error terms of a model bench run from its figures."""
    k = model.from_capacitors({name: figures[f"{name}_ff"] * 1e-15 for name in CAPACITORS})
    errors = model.errors_from_figures(k, figures["temp_c"], {
        "gain": 10 ** (figures["ota1_effective_gain_db"] / 20), "tau": figures["ota1_settling_tau_ns"] * 1e-9,
        "slew": figures["ota1_slew_v_per_us"] * 1e6,
        "second_gain": 10 ** (figures["ota2_effective_gain_db"] / 20),
        "second_tau": figures["ota2_settling_tau_ns"] * 1e-9, "second_slew": figures["ota2_slew_v_per_us"] * 1e6,
        "kick": figures["ota1_kick_p1"], "tau_p1": figures["ota1_recovery_tau_ns"] * 1e-9,
        "slew_p1": figures["ota1_recovery_slew_v_per_us"] * 1e6, "second_kick": figures["ota2_kick_p1"],
        "second_tau_p1": figures["ota2_recovery_tau_ns"] * 1e-9,
        "second_slew_p1": figures["ota2_recovery_slew_v_per_us"] * 1e6,
        "cross_kick": figures["ota2_cross_kick_p1"], "cross_tau_p1": figures["ota2_cross_tau_ns"] * 1e-9,
        "noise_sampling": figures["noise_sampling_uvrms"] * 1e-6,
        "noise_integrating": figures["noise_integrating_uvrms"] * 1e-6,
        "noise_second": figures["noise_second_uvrms"] * 1e-6, "flicker": figures["flicker_uvrms"] * 1e-6,
        "flicker_exponent": figures["flicker_exponent"]}, model.SETTLE_TIME, figures["jitter_ps"] * 1e-12)
    return k, errors


def open_run(path, program):
    """Figures, coefficients and error terms of a model bench log; exits with the error if unreadable."""
    try:
        figures = read_figures(path)
    except (OSError, ValueError) as error:
        sys.exit(f"{program}: error: {error}")
    return (figures, *rebuild(figures))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="command.log of a model bench run")
    parser.add_argument("--out", default="build/model_sweep/sndr_vs_amplitude.csv")
    parser.add_argument("--length", type=int, default=1 << 16)
    parser.add_argument("--tone-bin", type=int, default=263)
    parser.add_argument("--seeds", type=int, default=4)
    args = parser.parse_args()

    # Rebuild the coefficients and error terms of the run
    _, k, errors = open_run(args.figures, "model_sweep")
    print(f"model_sweep: a1 {k.a1:.4f}, a2 {k.a2:.4f}, c1 {k.c1:.4f}, c2 {k.c2:.4f}, threshold {k.threshold:.4f}")

    # Sweep from -80 dBFS to full scale
    amplitudes = np.arange(-80.0, 0.01, 1.0)
    seeds = tuple(range(1, args.seeds + 1))
    rows = []
    for start in range(0, amplitudes.size, 27):
        chunk = amplitudes[start:start + 27]
        sweep = model.sweep(chunk, args.tone_bin, k, errors, seeds, length=args.length)
        for amplitude, sndr, x2 in zip(chunk, sweep.sndr_db, sweep.x2_peak):
            print(f"model_sweep: {amplitude:6.1f} dBFS  {sndr:6.2f} dB  x2 peak {x2:.3f}", flush=True)
            rows.append((amplitude, sndr, x2))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(out, rows, delimiter=",", fmt="%.4f", header="amplitude_dbfs,sndr_db,x2_peak", comments="")
    best = max(rows, key=lambda row: row[1])
    print(f"model_sweep: peak {best[1]:.2f} dB at {best[0]:.1f} dBFS, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
