"""Ideal loop tests"""

import control
import numpy as np
import pytest

from spradel import loop, spectrum

SETTLE = 64
RECORD = 1024
TONE = 3
LEVEL = 10 ** (-6 / 20)


def sine_bench_reading(phase):
    u = spectrum.coherent_tone(RECORD, TONE, LEVEL, phase=phase, settle=SETTLE)
    return spectrum.analyse(loop.simulate(u).v[SETTLE:], TONE)


@pytest.fixture(scope="module")
def long_record_sndr():
    length, tone_bin = 1 << 16, 193
    u = spectrum.coherent_tone(length, tone_bin, LEVEL, settle=SETTLE)
    reading = spectrum.sndr_db(loop.simulate(u).v[SETTLE:], tone_bin)
    print(f"ideal loop, 2^16 points at -6 dBFS: {reading:.2f} dB")
    return reading


def test_derived_ntf_is_second_order_difference():
    derived = loop.derived_ntf()
    ideal = loop.ideal_ntf()
    print(f"derived NTF {derived.num[0][0]} / {derived.den[0][0]}")
    assert loop.same_transfer(derived, ideal)
    assert np.allclose(derived.num[0][0], [1, -2, 1]) and np.allclose(derived.den[0][0], [1, 0, 0])


@pytest.mark.parametrize("change", [{"a1": 0.3}, {"a2": 1.1}, {"c1": 7.0}, {"c2": 4.4}])
def test_wrong_coefficient_changes_ntf(change):
    assert not loop.same_transfer(loop.derived_ntf(loop.LoopCoefficients(**change)), loop.ideal_ntf())


def test_ntf_deviation_of_ideal_coefficients_is_zero():
    assert abs(loop.ntf_deviation_db()) < 1e-9


@pytest.mark.parametrize("c2, expected", [(3.0, 2.5), (5.0, -1.94)])
def test_ntf_deviation_follows_second_path_weight(c2, expected):
    deviation = loop.ntf_deviation_db(loop.LoopCoefficients(c2=c2))
    print(f"c2 = {c2}: NTF {deviation:+.2f} dB against (1 - z^-1)^2")
    assert deviation == pytest.approx(expected, abs=0.1)


def test_ntf_deviation_picks_largest_in_either_direction():
    raised = loop.ntf_deviation_db(loop.LoopCoefficients(a1=0.25 * 0.9))
    lowered = loop.ntf_deviation_db(loop.LoopCoefficients(a1=0.25 * 1.1))
    assert raised > 0.5 and lowered < -0.5


def test_ntf_deviation_rejects_bad_band():
    with pytest.raises(ValueError):
        loop.ntf_deviation_db(band=30e6)
    with pytest.raises(ValueError):
        loop.ntf_deviation_db(loop.LoopCoefficients(c2=float("nan")))


def test_transfers_of_other_sample_rates_differ():
    assert not loop.same_transfer(loop.ideal_ntf(dt=1 / 20e6), loop.ideal_ntf())


def test_stf_is_unity():
    unity = control.tf([1.0], [1.0], loop.ideal_ntf().dt)
    assert loop.same_transfer(loop.derived_stf(), unity)


def test_ideal_loop_at_sine_bench_length(long_record_sndr):
    # One 1024-point record holds only eight noise bins, so its reading moves with the tone's phase.
    readings = [sine_bench_reading(phase) for phase in np.arange(8) * np.pi / 8]
    values = [reading.sndr_db for reading in readings]
    print("ideal loop, 1024 after 64, by phase: " + " ".join(f"{value:.2f}" for value in values))

    # Pool signal and noise over the phases
    pooled = 10 * np.log10(sum(r.signal_power for r in readings) / sum(r.noise_power for r in readings))
    print(f"pooled {pooled:.2f} dB, median {np.median(values):.2f} dB")
    assert abs(pooled - long_record_sndr) < 1.0
    assert all(abs(value - long_record_sndr) < 6.0 for value in values)
    assert values[0] == pytest.approx(61.62, abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: the phase-0 record reads 61.6 dB; one 1024-point "
                   "record holds eight noise bins, and the ideal loop reads 66.0 dB over 2^16 points")
def test_ideal_loop_at_sine_bench_reads_68_db():
    assert sine_bench_reading(0.0).sndr_db == pytest.approx(68, abs=2)


def test_ideal_loop_first_integrator_swing():
    u = spectrum.coherent_tone(RECORD, TONE, 10 ** (-3 / 20), settle=SETTLE)
    peak = np.max(np.abs(loop.simulate(u).x1))
    print(f"peak x1 at -3 dBFS: {peak:.3f} of the reference")
    assert 0.1 < peak < 0.35


def test_recorded_states_follow_the_difference_equations():
    u = spectrum.coherent_tone(RECORD, TONE, 10 ** (-3 / 20), settle=SETTLE)
    run = loop.simulate(u)
    k = loop.IDEAL
    assert np.allclose(np.diff(run.x1), k.a1 * (u - run.v)[:-1], atol=1e-12)
    assert np.allclose(np.diff(run.x2), k.a2 * run.x1[:-1], atol=1e-12)
    assert np.allclose(run.y, u + k.c1 * run.x1 + k.c2 * run.x2, atol=1e-12)


def test_ideal_loop_dc_window_aligned():
    run = loop.simulate(np.full(200, 0.707))
    error = spectrum.dc_error_pct(run.v, 0.707, start=0)
    print(f"ideal loop, 200 codes at 0.707: {error:+.2f} %")
    assert abs(error) < 2.0


def test_loop_rejects_bad_input():
    with pytest.raises(ValueError):
        loop.simulate(np.array([0.1, np.nan]))
