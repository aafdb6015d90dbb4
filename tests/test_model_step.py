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


def kicked(kick_time, held, fraction, tau, slew, common=0.6):
    """Output held before p1, pulled toward zero by a fraction of itself and recovered."""
    time_ = np.arange(0, kick_time + BENCH.HOLD_LENGTH + 1e-9, 10e-12)
    elapsed = np.clip(time_ - kick_time, 0, None)
    kick = -fraction * held * np.ones_like(time_)
    x = held + np.where(time_ > kick_time, kick - model.settle(kick, elapsed, tau, slew), 0.0)
    return time_, x, np.full_like(time_, common)


@pytest.mark.parametrize("held", [-0.2, 0.25])
def test_known_kick_is_recovered(held):
    time_, x, common = kicked(BENCH.FIRST_KICK, held, 0.4, 2e-9, 30e6)
    fraction, slew, tau, left, final = BENCH.stage_from_kick(time_, x, common, BENCH.FIRST_KICK)
    print(f"kick {fraction:.3f}, slew {slew / 1e6:.1f} V/us, tau {tau * 1e9:.3f} ns, {left * 1e6:.1f} uV left")
    assert fraction == pytest.approx(0.4, rel=0.03)
    assert tau == pytest.approx(2e-9, rel=0.05)
    assert slew == pytest.approx(30e6, rel=0.05)
    assert final == pytest.approx(held, abs=1e-6)


def test_kick_in_second_p1_is_read_there():
    time_, x, common = kicked(BENCH.SECOND_KICK, 0.15, 0.2, 1e-9, 100e6)
    assert BENCH.stage_from_kick(time_, x, common, BENCH.SECOND_KICK)[0] == pytest.approx(0.2, rel=0.03)


def test_kick_with_common_mode_off_fails():
    time_, x, common = kicked(BENCH.FIRST_KICK, -0.15, 0.4, 2e-9, 30e6, common=0.26)
    with pytest.raises(SystemExit):
        BENCH.stage_from_kick(time_, x, common, BENCH.FIRST_KICK)


def test_kick_away_from_zero_fails():
    time_, x, common = kicked(BENCH.FIRST_KICK, -0.15, -0.3, 2e-9, 30e6)
    with pytest.raises(SystemExit):
        BENCH.stage_from_kick(time_, x, common, BENCH.FIRST_KICK)


def test_unrecovered_output_fails():
    time_, x, common = kicked(BENCH.FIRST_KICK, -0.15, 0.4, 2e-9, 30e6)
    x = np.where(time_ > BENCH.FIRST_KICK, x * 0.8, x)
    with pytest.raises(SystemExit):
        BENCH.stage_from_kick(time_, x, common, BENCH.FIRST_KICK)


def crossed(held1, fraction, tau, held2=0.0):
    """x1 held through p1, and x2 kicked by a fraction of x1 when p1 rises and recovered."""
    time_ = np.arange(0, BENCH.FIRST_KICK + BENCH.HOLD_LENGTH + 1e-9, 10e-12)
    elapsed = time_ - BENCH.FIRST_KICK
    x1 = np.full_like(time_, held1)
    x2 = held2 + np.where(elapsed > 0, fraction * held1 * np.exp(-np.clip(elapsed, 0, None) / tau), 0.0)
    return time_, x1, x2


@pytest.mark.parametrize("held", [-0.15, 0.2])
def test_known_cross_kick_is_read(held):
    time_, x1, x2 = crossed(held, 0.15, 2.5e-9)
    fraction, left, tau, *_ = BENCH.cross_kick(time_, x1, x2, BENCH.FIRST_KICK)
    expected = 0.15 * np.exp(-(BENCH.HOLD_EDGE + BENCH.SETTLE_TIME) / 2.5e-9)
    print(f"kick {fraction:.4f}, left {left:.5f} of x1, tau {tau * 1e9:.3f} ns")
    assert fraction == pytest.approx(0.15, rel=0.01)
    assert left == pytest.approx(expected, rel=0.01)
    stage = model.Stage(cross_kick_p1=fraction, cross_tau_p1=tau)
    assert model.crossed(np.array([held]), stage, BENCH.SETTLE_TIME)[0] == pytest.approx(left * held, rel=1e-6)


def test_cross_kick_on_held_x2_fails():
    time_, x1, x2 = crossed(-0.15, 0.15, 2.5e-9, held2=0.01)
    with pytest.raises(SystemExit):
        BENCH.cross_kick(time_, x1, x2, BENCH.FIRST_KICK)


def test_cross_kick_ringing_past_zero_fails():
    time_, x1, x2 = crossed(-0.15, 0.15, 6e-9)
    elapsed = np.clip(time_ - BENCH.FIRST_KICK, 0, None)
    x2 = x2 * np.cos(2 * np.pi * elapsed / 16e-9)
    with pytest.raises(SystemExit):
        BENCH.cross_kick(time_, x1, x2, BENCH.FIRST_KICK)
