"""Model bench step-response tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from spradel import model

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = bench()


def trace(timing, a, gain, tau, slew, sign=1, small=0.01):
    """Output of a p2 loop of known gain, time constant and slew over both steps of a deck."""
    time_ = np.arange(0, timing.small_time + 40e-9, 10e-12)
    large = sign * a * timing.large / (1 + (1 + a) / gain)
    second = sign * a * small / (1 + (1 + a) / gain)
    x = np.zeros_like(time_)
    for start, size in ((timing.large_time, large), (timing.small_time, second)):
        elapsed = np.clip(time_ - start, 0, None)
        x += model.settle(np.full_like(time_, size), elapsed, tau, slew)
    return time_, x


@pytest.mark.parametrize("timing, a, sign", [(BENCH.FIRST, 0.25, -1), (BENCH.SECOND, 1.0, 1)])
def test_known_stage_is_recovered(timing, a, sign):
    time_, x = trace(timing, a, gain=300.0, tau=1.5e-9, slew=80e6, sign=sign)
    gain, slew, tau, *_ = BENCH.stage_from_step(time_, x, a, timing, sign=sign)
    print(f"gain {gain:.1f}, slew {slew / 1e6:.1f} V/us, tau {tau * 1e9:.3f} ns")
    assert gain == pytest.approx(300.0, rel=0.02)
    assert slew == pytest.approx(80e6, rel=0.05)
    assert tau == pytest.approx(1.5e-9, rel=0.05)


def test_halved_time_constant_is_seen():
    slow = BENCH.stage_from_step(*trace(BENCH.SECOND, 1.0, 300.0, 2e-9, 80e6), 1.0, BENCH.SECOND)[2]
    fast = BENCH.stage_from_step(*trace(BENCH.SECOND, 1.0, 300.0, 1e-9, 80e6), 1.0, BENCH.SECOND)[2]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_step_of_wrong_sign_fails():
    time_, x = trace(BENCH.SECOND, 1.0, 300.0, 1.5e-9, 80e6, sign=-1)
    with pytest.raises(SystemExit):
        BENCH.stage_from_step(time_, x, 1.0, BENCH.SECOND)


def test_flat_record_fails():
    time_ = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(SystemExit):
        BENCH.stage_from_step(time_, np.zeros_like(time_), 1.0, BENCH.SECOND)
