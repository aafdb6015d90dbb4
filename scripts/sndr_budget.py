#!/usr/bin/env python3
# Peak SNDR budget, term by term
import argparse
import os
import sys
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

# Keep numpy to one thread a process, as the processes share the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_sweep import open_run  # noqa: E402
from spradel import model  # noqa: E402


NOISE = ("sampling_variance", "integrating_variance", "second_variance", "adder_variance")


def with_thermal(base, errors):
    return replace(base, **{name: getattr(errors, name) for name in NOISE})


def with_flicker(base, errors):
    return replace(base, flicker_inband=errors.flicker_inband, flicker_exponent=errors.flicker_exponent)


def terms(errors):
    """Error terms of a run, each alone on the ideal loop, by name."""
    ideal = model.IDEAL_ERRORS
    return {
        "thermal": with_thermal(ideal, errors),
        "flicker": with_flicker(ideal, errors),
        "gain, settling and kicks": replace(ideal, first=errors.first, second=errors.second,
                                            settle_time=errors.settle_time),
        "jitter": replace(ideal, jitter=errors.jitter),
    }


def steps(errors):
    """Error terms added one after the other, from the ideal loop to the run, with the sigma flag.

    Jitter comes first: it is far below the other terms, but it breaks the ideal loop's idle
    patterns, which alone move the noiseless figure by a few tenths of a dB.
    """
    ideal = model.IDEAL_ERRORS
    jitter = replace(ideal, jitter=errors.jitter)
    thermal = with_thermal(jitter, errors)
    flicker = with_flicker(thermal, errors)
    return [("+ jitter", jitter, False), ("+ offsets", jitter, True), ("+ thermal", thermal, True),
            ("+ flicker", flicker, True), ("+ gain, settling and kicks", errors, True)]


def describe(case):
    return f"{case.frequency / 1e3:.1f} kHz, {case.pair}, {case.sweep.peak[0]:.2f} dBFS"


def evaluate(task):
    label, k, errors, sigma = task
    return label, model.worst_case(k, errors, sigma)


def main():
    parser = argparse.ArgumentParser(description="Peak SNDR of the model with each error term alone")
    parser.add_argument("figures", help="command.log of a model bench run")
    parser.add_argument("--sigma-mv", type=float, help="threshold sigma at the modulator input "
                        "(default: the run's threshold_sigma_mv)")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")
    figures, k, errors = open_run(args.figures, "sndr_budget")
    sigma = 1e-3 * (args.sigma_mv if args.sigma_mv is not None else figures["threshold_sigma_mv"])
    print(f"sndr_budget: threshold {k.threshold:.4f}, sigma {1e3 * sigma:.2f} mV, worst over "
          f"{len(model.TONE_BINS)} tones and both 3 sigma pairs", flush=True)

    # Run the ideal loop, each term alone, all together, and the terms added in turn
    singles = [("offsets", model.IDEAL_ERRORS, sigma)]
    singles += [(label, term, 0.0) for label, term in terms(errors).items()]
    added = [(label, term, sigma if with_sigma else 0.0) for label, term, with_sigma in steps(errors)]
    tasks = [(label, k, term, spread) for label, term, spread in
             [("ideal", model.IDEAL_ERRORS, 0.0), *singles, ("all", errors, sigma), *added]]
    results = {}
    with Pool(args.jobs) as pool:
        for label, case in pool.imap(evaluate, tasks):
            results[label] = case
            print(f"sndr_budget: {label} done", flush=True)

    # Print each term's cost against the ideal loop
    ideal = results["ideal"].peak
    print(f"sndr_budget: {'term alone':<26} {'peak dB':>8} {'cost dB':>8}  worst case")
    for label in ("ideal", *(label for label, *_ in singles), "all"):
        print(f"sndr_budget: {label:<26} {results[label].peak:8.2f} {ideal - results[label].peak:8.2f}  "
              f"{describe(results[label])}")
    parts = sum(ideal - results[label].peak for label, *_ in singles)
    print(f"sndr_budget: sum of the single terms {parts:.2f} dB, all together {ideal - results['all'].peak:.2f} dB")

    # Print the terms added one after the other
    print(f"sndr_budget: {'added in turn':<26} {'peak dB':>8} {'step dB':>8}  worst case")
    previous = ideal
    for label, *_ in added:
        print(f"sndr_budget: {label:<26} {results[label].peak:8.2f} {results[label].peak - previous:8.2f}  "
              f"{describe(results[label])}")
        previous = results[label].peak
    return 0


if __name__ == "__main__":
    sys.exit(main())
