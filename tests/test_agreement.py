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
