#!/usr/bin/env python3
# Peak SNDR against the nominal threshold
import argparse
import os
import sys
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

# Keep numpy to one thread a process, as the processes share the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_sweep import open_run  # noqa: E402
from spradel import model  # noqa: E402

IDEAL_TONE = 131


def evaluate(task):
    """Worst peak with the run's error terms, and the ideal loop's peak at the middle tone."""
    threshold, k, errors, sigma = task
    worst = model.worst_case(replace(k, threshold=threshold), errors, sigma)
    ideal = model.sweep(model.PEAK_AMPLITUDES, IDEAL_TONE, replace(model.IDEAL, threshold=threshold),
                        seeds=(1,))
    return threshold, worst, ideal.peak


def main():
    parser = argparse.ArgumentParser(description="Peak SNDR of the model against the nominal threshold")
    parser.add_argument("figures", help="command.log of a model bench run")
    parser.add_argument("--sigma-mv", type=float, default=3.0, help="threshold sigma at the modulator input")
    parser.add_argument("--start", type=float, default=0.45)
    parser.add_argument("--stop", type=float, default=0.60)
    parser.add_argument("--step", type=float, default=0.025)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/threshold_sweep/threshold_sweep.csv")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")

    # Rebuild the run and list the thresholds
    _, k, errors = open_run(args.figures, "threshold_sweep")
    sigma = args.sigma_mv * 1e-3
    count = int(round((args.stop - args.start) / args.step)) + 1
    thresholds = np.round(args.start + args.step * np.arange(count), 6)
    print(f"threshold_sweep: netlist threshold {k.threshold:.4f}, c1 {k.c1:.4f}, c2 {k.c2:.4f}, "
          f"sigma {args.sigma_mv:g} mV, {count} thresholds on {args.jobs} processes", flush=True)
    print(f"threshold_sweep: {'threshold':>9}  {'worst dB':>8}  {'dBFS':>6}  {'tone kHz':>8}  {'pair':<8}  "
          f"{'ideal 159.9 kHz dB':>18}", flush=True)

    # Run each threshold in its own process
    rows = []
    tasks = [(float(threshold), k, errors, sigma) for threshold in thresholds]
    with Pool(args.jobs) as pool:
        for threshold, worst, (ideal_amplitude, ideal_peak) in pool.imap(evaluate, tasks):
            amplitude = worst.sweep.peak[0]
            print(f"threshold_sweep: {threshold:9.3f}  {worst.peak:8.2f}  {amplitude:6.2f}  "
                  f"{worst.frequency / 1e3:8.1f}  {worst.pair:<8}  {ideal_peak:18.2f}", flush=True)
            rows.append((threshold, worst.peak, amplitude, worst.frequency / 1e3, worst.pair, ideal_peak,
                         ideal_amplitude))

    # Write the table
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = ["threshold,worst_peak_db,worst_amplitude_dbfs,worst_tone_khz,worst_pair,ideal_peak_db,"
             "ideal_amplitude_dbfs"]
    lines += [f"{t:.3f},{p:.3f},{a:.2f},{f:.1f},{pair},{i:.3f},{ia:.2f}" for t, p, a, f, pair, i, ia in rows]
    out.write_text("\n".join(lines) + "\n")
    best = max(rows, key=lambda row: row[1])
    print(f"threshold_sweep: best worst-case peak {best[1]:.2f} dB at threshold {best[0]:.3f}, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
