#!/usr/bin/env python3
"""Swing bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import agreement, model, stream, swing  # noqa: E402

FAILED_PCT = 100.0


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = run_dir / "swing.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        dcin = run_input()
        waveform = stream.read_dout(path)
        print(f"swing_post: read {waveform.time.size} points from {path}")
        result = swing.measure(waveform, vdd)
    except (KeyError, OSError, ValueError) as error:
        print(f"swing_post: error: {error}", file=sys.stderr)
        return 1

    print(f"swing_post: mean code {result.mean_code:.4f}, input {result.input_fs:.4f} of full scale")
    print(f"swing_pct = {result.swing_pct:.3f}")
    print(f"swing_continuous_pct = {result.continuous_pct:.3f}")
    print(f"dc_error_pct = {result.dc_error_pct:.3f}")
    print(f"power_mw = {result.power_mw['total']:.4f}")
    for pin in ("vdd", "vrefp", "vrefn"):
        print(f"power_{pin}_mw = {result.power_mw[pin]:.4f}")
    for name, value in result.extras.items():
        print(f"{name} = {value:.4f}")
    return compare(run_dir, waveform, vdd, dcin)


def run_input():
    """Differential input of the run, from the dcin that signoff sets for the post script."""
    # Read the input from the environment, because run.sp holds several dcin lines in turn.
    value = os.environ.get("SIGNOFF_DCIN", "").strip()
    if not value:
        raise ValueError("SIGNOFF_DCIN is not set, so the run's input is unknown")
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"SIGNOFF_DCIN is {value!r}, not a number") from None


def compare(run_dir, waveform, vdd, dcin):
    """Model against transistors, for a run with a nonzero input.

    A failed cycle-by-cycle prediction prints the figure as FAILED_PCT, over the row's limit, so the
    run's other figures still stand. A run whose record or netlist cannot be read prints no figure
    and exits non-zero.
    """
    deck = run_dir / "run.sp"
    try:
        if dcin == 0:
            print("swing_post: zero input, no model agreement")
            return 0
        coefficients, kit = model.netlist_coefficients(deck, run_dir / "cells.spice", deck)
        record = agreement.record(waveform, vdd)
        result = agreement.check(record, coefficients)
    except (OSError, ValueError) as error:
        print(f"swing_post: error: model agreement: {error}", file=sys.stderr)
        return 1

    k = coefficients
    print(f"swing_post: model from the run's capacitors, MIM {1e15 * kit.area:.3f} fF/um2, "
          f"edge {kit.edge:.3f} um: a1 {k.a1:.4f}, a2 {k.a2:.4f}, c1 {k.c1:.4f}, c2 {k.c2:.4f}, "
          f"threshold {k.threshold:.4f}")
    print(f"swing_post: effective reference {1e3 * result.reference:.1f} mV, input offset "
          f"{1e3 * result.offset:.2f} mV, adder scale {result.scale:.4f}")
    print(f"model_swing_pct = {result.model_pct:.3f}")
    print(f"x1_prediction_mv = {1e3 * result.x1_error:.3f}")
    print(f"x2_prediction_mv = {1e3 * result.x2_error:.3f}")
    print(f"y_prediction_mv = {1e3 * result.y_error:.3f}")
    print(f"code_misses = {len(result.code_misses)}")
    print(f"swing_post: {result.checked_codes} codes lie clear of the thresholds")
    figure = result.agreement_pct
    for failure in result.failures:
        print(f"swing_post: prediction failed: {failure}")
    if result.failures:
        figure = max(figure, FAILED_PCT)
    print(f"swing_agreement_pct = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
