"""Model agreement tests"""

from dataclasses import replace

import numpy as np
import pytest

from spradel import agreement, model

SCALE = 0.044
CYCLES = 200


def ideal_record(level=0.7072, reference=0.6, offset=0.0, scale=SCALE):
    """States of the ideal loop at a DC input, as a transistor run would record them."""
    u = np.full((1, CYCLES + 1), level)
    run = model.simulate(u + offset / model.REFERENCE, record=True)
    ref = model.REFERENCE
    x1, x2, y = run.x1[0] * ref, run.x2[0] * ref, run.y[0] * ref
    threshold = model.IDEAL.threshold * ref
    measured_y = y - offset
    return agreement.Record(
        u=u[0, :CYCLES] * ref, x1=x1[:CYCLES], x2=x2[:CYCLES], x1_next=x1[1:], x2_next=x2[1:],
        high=scale * (measured_y[:CYCLES] - threshold), low=scale * (measured_y[:CYCLES] + threshold),
        codes=run.v[0, :CYCLES].astype(int))


def test_ideal_record_agrees():
    result = agreement.check(ideal_record(), model.IDEAL)
    print(f"model {result.model_pct:.3f}% against {result.transistor_pct:.3f}%, scale {result.scale:.4f}")
    assert not result.failures
    assert result.agreement_pct < 0.01
    assert abs(result.scale - SCALE) < 1e-9
    assert result.checked_codes > 100


def test_threshold_error_fails():
    wrong = replace(model.IDEAL, threshold=0.7)
    result = agreement.check(ideal_record(), wrong)
    print(f"threshold 0.7: {result.failures}")
    assert any("comparator input" in failure for failure in result.failures)


def test_weight_error_fails():
    result = agreement.check(ideal_record(), replace(model.IDEAL, c2=3.0))
    print(f"c2 = 3: {result.failures}")
    assert result.failures


@pytest.mark.parametrize("name, value", [("a1", 0.3), ("a2", 0.8)])
def test_integrator_error_fails(name, value):
    result = agreement.check(ideal_record(), replace(model.IDEAL, **{name: value}))
    print(f"{name} = {value}: {result.failures}")
    assert any(name[1] in failure and "prediction" in failure for failure in result.failures)


def test_wrong_code_fails():
    record = ideal_record()
    clear = np.nonzero(np.abs(np.abs(record.high + record.low) / (2 * SCALE) - 0.36) > 0.1)[0]
    record.codes[clear[5]] = -record.codes[clear[5]] if record.codes[clear[5]] else 1
    result = agreement.check(record, model.IDEAL)
    assert result.code_misses


def shifted_record(reference, offset, hold):
    """An ideal record whose integrator takes reference and offset, with hold added in each p1."""
    record = ideal_record()
    steps = model.IDEAL.a1 * (record.u + offset - reference * record.codes)
    record.x1 = record.x1[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    record.x1_next = record.x1 + steps - hold
    return record


def test_reference_and_offset_are_fitted():
    print("agreement: reference and offset from whole cycles")
    record = shifted_record(0.597, 0.002, 0.0)
    reference, offset = agreement.effective_reference(record, model.IDEAL)
    assert abs(reference - 0.597) < 1e-9 and abs(offset - 0.002) < 1e-9


def test_hold_phase_drift_is_replayed():
    print("agreement: 0.1 mV added in every p1 is replayed as input offset")
    record = shifted_record(0.6, 0.0, 1e-4)
    reference, offset = agreement.effective_reference(record, model.IDEAL)
    states = agreement.replay(record, model.IDEAL, reference, offset)
    assert np.max(np.abs(states[:-1] - record.x1)) < 1e-9


def test_swing_peak_in_either_order():
    record = ideal_record()
    first = record.swing_pct
    record.x1_next = record.x1_next[::-1].copy()
    record.x1 = record.x1[::-1].copy()
    assert record.swing_pct == first


# Cycle-by-cycle prediction

def sine_record(coefficients=model.IDEAL, errors=model.IDEAL_ERRORS, length=600, scale=SCALE):
    """States of the loop at a -6 dBFS sine, as a transistor run would record them."""
    n = np.arange(length + 1)
    u = 0.5 * np.sin(2 * np.pi * 3 * n / 512)
    run = model.simulate(u, coefficients, errors, seeds=[7], record=True)
    ref = model.REFERENCE
    x1, x2, y = run.x1[0] * ref, run.x2[0] * ref, run.y[0] * ref
    threshold = coefficients.threshold * ref
    return agreement.Record(
        u=u[:length] * ref, x1=x1[:length].copy(), x2=x2[:length].copy(), x1_next=x1[1:].copy(),
        x2_next=x2[1:].copy(), high=scale * (y[:length] - threshold), low=scale * (y[:length] + threshold),
        codes=run.v[0, :length].astype(int))


HALF = replace(model.IDEAL, threshold=0.5)


def test_prediction_of_ideal_record_is_exact():
    print("agreement: a sine record of the ideal loop at ±0.5 thresholds")
    prediction = agreement.predict(sine_record(HALF), HALF)
    for name in ("x1_error", "x2_error", "y_error"):
        assert np.max(getattr(prediction, name)) < 1e-12
    assert prediction.scale == pytest.approx(SCALE, rel=1e-12)
    assert prediction.misses.size == 0
    assert np.count_nonzero(prediction.clear) > 300


def test_prediction_reads_planted_errors_with_their_sign():
    record = sine_record(HALF)
    record.x1_next[100] += 4e-3
    record.x2_next[200] -= 6e-3
    record.high[300] += SCALE * 8e-3
    prediction = agreement.predict(record, HALF)
    print(f"agreement: planted +4, -6, +8 mV read as {1e3 * np.max(prediction.x1_error):.3f}, "
          f"{1e3 * np.max(prediction.x2_error):.3f}, {1e3 * np.max(prediction.y_error):.3f} mV")
    assert int(np.argmax(prediction.x1_error)) == 100
    assert record.x1_next[100] - prediction.x1_next[100] == pytest.approx(4e-3, abs=1e-12)
    assert int(np.argmax(prediction.x2_error)) == 200
    assert record.x2_next[200] - prediction.x2_next[200] == pytest.approx(-6e-3, abs=1e-12)
    assert int(np.argmax(prediction.y_error)) == 300
    assert np.max(prediction.y_error) == pytest.approx(8e-3, rel=1e-2)
    assert prediction.measured_y[300] - prediction.y[300] == pytest.approx(4e-3, rel=1e-2)


def test_prediction_of_inverted_x1_is_twice_its_step():
    record = sine_record(HALF)
    record.x1, record.x1_next = -record.x1, -record.x1_next
    prediction = agreement.predict(record, HALF)
    step = HALF.a1 * (record.u - model.REFERENCE * record.codes)
    print(f"agreement: x1 of the wrong sign is off by {1e3 * np.max(prediction.x1_error):.1f} mV")
    assert np.allclose(prediction.x1_error, 2 * np.abs(step), atol=1e-12)


def test_prediction_of_doubled_x2_is_off_by_a2_x1():
    record = sine_record(HALF)
    record.x2, record.x2_next = 2 * record.x2, 2 * record.x2_next
    prediction = agreement.predict(record, HALF)
    print(f"agreement: doubled x2 is off by {1e3 * np.max(prediction.x2_error):.1f} mV")
    assert np.allclose(prediction.x2_error, HALF.a2 * np.abs(record.x1), atol=1e-12)


def test_prediction_at_the_old_threshold_misses_the_adder():
    prediction = agreement.predict(sine_record(HALF), model.IDEAL)
    print(f"agreement: a ±0.5 record read at ±0.6 is off by {1e3 * np.max(prediction.y_error):.1f} mV")
    assert np.max(prediction.y_error) > 0.02


def test_check_keeps_its_figures_from_the_prediction():
    record = sine_record(HALF)
    record.x1_next[50] += 2e-3
    result = agreement.check(record, HALF)
    prediction = agreement.predict(record, HALF)
    assert result.x1_error == np.max(prediction.x1_error)
    assert result.y_error == np.max(prediction.y_error)
    assert result.checked_codes == np.count_nonzero(prediction.clear)


# Residuals taken out of the codes

def shaped(values):
    """(1 - z^-1)^2 applied to a sequence that starts from rest."""
    padded = np.concatenate(([0.0, 0.0], values))
    return padded[2:] - 2 * padded[1:-1] + padded[:-2]


def test_ideal_record_keeps_its_codes():
    record = sine_record(HALF)
    assert np.allclose(agreement.without_residuals(record, HALF), record.codes, atol=1e-12)


def test_integrator_noise_is_taken_out_exactly():
    # Noise drawn into the first integrator alone leaves the input and the shaped error of the
    # run's own decisions, which is (1 - z^-1)^2 (v - y).
    errors = replace(model.IDEAL_ERRORS, sampling_variance=1e-4)
    record = sine_record(errors=errors)
    corrected = agreement.without_residuals(record, model.IDEAL)
    y = (record.high + record.low) / (2 * SCALE) / model.REFERENCE
    u = record.u / model.REFERENCE
    error = np.max(np.abs(corrected - u - shaped(record.codes - y)))
    print(f"agreement: corrected codes differ from input plus shaped error by {error:.2e}")
    assert error < 1e-9
    assert np.max(np.abs(corrected - record.codes)) > 0.01


def test_second_integrator_residual_is_taken_out_exactly():
    record = sine_record(HALF)
    rng = np.random.default_rng(3)
    drift = np.cumsum(rng.normal(0, 1e-3, record.x2.size))
    record.x2 = record.x2 + drift
    y = record.u + HALF.c1 * record.x1 + HALF.c2 * record.x2
    threshold = HALF.threshold * model.REFERENCE
    record.high, record.low = SCALE * (y - threshold), SCALE * (y + threshold)
    both = agreement.without_residuals(record, HALF)
    first = agreement.without_residuals(record, HALF, second=False)
    # Skip the first two codes, which carry x2's step from rest at the start
    error = np.max(np.abs(both - record.u / model.REFERENCE - shaped(record.codes - y / model.REFERENCE))[2:])
    print(f"agreement: with x2 drift, first only off by {np.max(np.abs(first - both)):.3f}, both {error:.2e}")
    assert error < 1e-9
    assert np.max(np.abs(first - both)) > 1e-3
