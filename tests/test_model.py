"""Error-budget model tests"""

import math
from pathlib import Path

import control
import numpy as np
import pytest

from spradel import loop, model, spectrum

ROOT = Path(__file__).resolve().parents[1]
AMPLITUDES = np.arange(-6.0, -0.99, 0.5)
TONE = 131
KIT = model.MimKit(area=2e-15, edge=0.15)


def ideal_model_ntf():
    """NTF of the model's linear loop, built from its own coefficients in python-control."""
    k = model.IDEAL
    dt = model.PERIOD
    z1 = control.tf([1.0], [1.0, -1.0], dt)
    first = k.a1 * z1
    second = k.a2 * z1
    filter_ = k.c1 * first + k.c2 * second * first
    return control.feedback(control.tf([1.0], [1.0], dt), filter_)


def test_ideal_ntf_is_second_order_difference():
    ntf = ideal_model_ntf()
    print(f"model NTF: {ntf}")
    assert loop.same_transfer(ntf, loop.ideal_ntf())


def test_wrong_coefficient_moves_ntf():
    k = model.Coefficients(c1=7.0)
    z1 = control.tf([1.0], [1.0, -1.0], model.PERIOD)
    filter_ = k.c1 * k.a1 * z1 + k.c2 * k.a2 * k.a1 * z1 * z1
    ntf = control.feedback(control.tf([1.0], [1.0], model.PERIOD), filter_)
    assert not loop.same_transfer(ntf, loop.ideal_ntf())


def reference_peak(tone_bin):
    """Peak SQNR of the scalar loop of spradel.loop, one amplitude at a time."""
    best = -math.inf
    for amplitude in AMPLITUDES:
        u = model.sine_inputs([amplitude], tone_bin)[0]
        codes = loop.simulate(u).v[model.SETTLE:]
        best = max(best, spectrum.sndr_db(codes, tone_bin, window="blackman-harris"))
    return best


@pytest.mark.parametrize("tone_bin", [53, TONE])
def test_ideal_peak_matches_scalar_loop(tone_bin):
    peak = model.sweep(AMPLITUDES, tone_bin, seeds=(1,)).peak[1]
    reference = reference_peak(tone_bin)
    print(f"bin {tone_bin}: model {peak:.2f} dB, scalar loop {reference:.2f} dB")
    assert abs(peak - reference) < 0.5


def noisy():
    return model.Errors(sampling_variance=(25e-6 / model.REFERENCE) ** 2 * model.OSR)


@pytest.mark.xfail(reason="the peak of a 0.5 dB amplitude grid moves by 0.4 dB between two sets of "
                          "eight seeds, because shaped quantization noise changes with the dither")
def test_seed_sets_agree():
    first = model.sweep(AMPLITUDES, TONE, errors=noisy(), seeds=range(1, 9)).peak[1]
    second = model.sweep(AMPLITUDES, TONE, errors=noisy(), seeds=range(9, 17)).peak[1]
    print(f"seed sets: {first:.2f} dB and {second:.2f} dB")
    assert abs(first - second) < 0.2


def test_noise_lowers_sndr():
    ideal = model.sweep([-20.0], TONE, seeds=(1,)).sndr_db[0]
    loud = model.Errors(sampling_variance=(300e-6 / model.REFERENCE) ** 2 * model.OSR)
    reading = model.sweep([-20.0], TONE, errors=loud, seeds=(1, 2)).sndr_db[0]
    signal = 0.1 ** 2 / 2
    expected = 10 * math.log10(signal / ((300e-6 / model.REFERENCE) ** 2 + signal / 10 ** (ideal / 10)))
    print(f"ideal {ideal:.1f} dB, with 300 uVrms in band {reading:.1f} dB, expected {expected:.1f} dB")
    assert abs(reading - expected) < 0.5


def test_flicker_inband_power():
    rng = np.random.default_rng(3)
    samples = model.flicker((4, 1 << 14), 1e-8, 1.0, rng)
    power = np.abs(np.fft.rfft(samples, axis=1)) ** 2
    band = np.fft.rfftfreq(1 << 14) <= 0.5 / model.OSR
    inband = 2 * np.sum(power[:, band]) / samples.size / (1 << 14)
    print(f"flicker in band {inband:.3g}, asked 1e-08")
    assert abs(inband / 1e-8 - 1) < 0.1


def test_settle_linear_and_slewing():
    step = np.array([0.01, -0.01, 1.0])
    reached = model.settle(step, 10e-9, 1e-9, 1e8)
    assert np.allclose(reached[:2], step[:2] * (1 - math.exp(-10)))
    assert math.isclose(reached[2], 1.0 - 1e8 * 1e-9 * math.exp(-(10e-9 - (1.0 / 1e8 - 1e-9)) / 1e-9))
    still = model.settle(np.array([5.0]), 10e-9, 1e-9, 1e8)
    assert math.isclose(still[0], 1.0)


def test_finite_gain_leaks():
    pole, gain = model.leakage(0.25, model.Stage(gain=1000.0))
    print(f"pole {pole:.6f}, gain {gain:.6f}")
    assert 0.9997 < pole < 1.0 and 0.2495 < gain < 0.25
    assert model.leakage(0.25, model.Stage()) == (1.0, 0.25)


def test_offsets_move_decisions():
    u = np.full((2, 64), 0.0)
    x = model.simulate(u, errors=model.Errors(offset_high=np.array([0.0, -0.61]), offset_low=0.0))
    assert np.all(x.v[0] == 0) and x.v[1, 0] == 1


def test_coefficients_from_netlist():
    cells = model.subcircuits(ROOT / "netlist" / "integ1.spice", ROOT / "netlist" / "integ2.spice",
                              ROOT / "netlist" / "adder.spice")
    k = model.coefficients(cells, KIT)
    print(f"a1 {k.a1:.4f} a2 {k.a2:.4f} c1 {k.c1:.3f} c2 {k.c2:.3f} threshold {k.threshold:.4f}")
    assert math.isclose(k.a1, 0.25) and math.isclose(k.a2, 1.0)
    assert math.isclose(k.threshold, 0.5)
    assert abs(k.c1 - 8) < 0.2 and math.isclose(k.c1 / k.c2, 2.0)


def test_one_threshold_piece_halves_threshold(tmp_path):
    text = (ROOT / "netlist" / "adder.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(("XCTP2", "XCTN2"))]
    (tmp_path / "adder.spice").write_text("\n".join(lines))
    cells = model.subcircuits(ROOT / "netlist" / "integ1.spice", ROOT / "netlist" / "integ2.spice",
                              tmp_path / "adder.spice")
    k = model.coefficients(cells, KIT)
    assert math.isclose(k.threshold, 0.25)


def test_missing_capacitor_fails(tmp_path):
    (tmp_path / "adder.spice").write_text(".subckt adder YP BUP\n.ends adder\n")
    cells = model.subcircuits(tmp_path / "adder.spice")
    with pytest.raises(model.NetlistError):
        model.plate(cells, "adder", "yp", "btp", KIT)


def test_kit_read_from_header(tmp_path):
    parameters = tmp_path / "parameters_cap_nom.spice"
    parameters.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + x\n"
                          ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + y\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f".param corner_factor=1\n.include {parameters}\n")
    kit = model.read_kit(deck)
    assert math.isclose(kit.area, 2e-15) and math.isclose(kit.edge, 0.15)
    assert math.isclose(kit.capacitance(22.36, 22.36), 2e-15 * 22.51 ** 2)
    deck.write_text(".param corner_factor=1\n")
    with pytest.raises(model.NetlistError):
        model.read_kit(deck)


def test_recovered_output_keeps_what_p1_leaves():
    stage = model.Stage(kick_p1=0.5, tau_p1=2e-9, slew_p1=math.inf)
    x = np.array([0.25, -0.25])
    seen = model.recovered(x, stage, 10e-9)
    expected = x * (1 - 0.5 * math.exp(-5))
    assert np.allclose(seen, expected)
    assert np.allclose(model.recovered(x, model.Stage(), 10e-9), x)


def test_cross_kick_left_on_x2():
    tenth = 10e-9 / math.log(10)
    stage = model.Stage(cross_kick_p1=0.2, cross_tau_p1=tenth)
    left = model.crossed(np.array([0.25, -0.25]), stage, 10e-9)
    print(f"left on x2: {left}")
    assert np.allclose(left, [0.005, -0.005])
    assert np.all(model.crossed(np.array([0.25]), model.Stage(), 10e-9) == 0)


def test_adder_sees_cross_kick_on_x2():
    tenth = 10e-9 / math.log(10)
    errors = model.Errors(second=model.Stage(cross_kick_p1=0.2, cross_tau_p1=tenth), settle_time=10e-9)
    u = model.sine_inputs([-3.0], TONE, length=512, settle=0)
    k = model.IDEAL
    run = model.simulate(u, errors=errors, record=True)
    expected = u + k.c1 * run.x1 + k.c2 * (run.x2 + 0.02 * run.x1)
    print(f"largest cross term in y {np.max(np.abs(k.c2 * 0.02 * run.x1)):.4f}")
    assert np.allclose(run.y, expected)
    assert not np.allclose(run.y, u + k.c1 * run.x1 + k.c2 * run.x2)
