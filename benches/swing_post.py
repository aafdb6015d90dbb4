#!/usr/bin/env python3
"""Swing bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import stream, swing  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = run_dir / "swing.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
