"""Ideal modulator loop"""

from dataclasses import dataclass

import control
import numpy as np

SAMPLE_RATE = 40e6


@dataclass(frozen=True)
class LoopCoefficients:
    a1: float = 0.25
    a2: float = 1.0
    c1: float = 8.0
    c2: float = 4.0
    threshold: float = 0.6


@dataclass
class LoopRun:
    v: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    y: np.ndarray


IDEAL = LoopCoefficients()


def quantize(y, threshold):
    if y > threshold:
        return 1
    if y < -threshold:
        return -1
    return 0


def simulate(u, coefficients=IDEAL, x1_start=0.0, x2_start=0.0):
    """Run the loop on input u (units of the reference) from the given integrator states.

    Both integrators are delaying, so x1[n] and x2[n] are the states that the quantizer sees at
    sample n, before v[n] is fed back.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a finite one-dimensional sequence")
    k = coefficients
    v = np.zeros(u.size, dtype=int)
    x1 = np.zeros(u.size)
    x2 = np.zeros(u.size)
    y = np.zeros(u.size)
    state1, state2 = x1_start, x2_start

    # Step the difference equations
    for n, un in enumerate(u):
        x1[n], x2[n] = state1, state2
        y[n] = un + k.c1 * state1 + k.c2 * state2
        v[n] = quantize(y[n], k.threshold)
        state1, state2 = state1 + k.a1 * (un - v[n]), state2 + k.a2 * state1
    return LoopRun(v=v, x1=x1, x2=x2, y=y)


def ideal_ntf(dt=1 / SAMPLE_RATE):
    """(1 - z^-1)^2 as a transfer function in z."""
    return control.tf([1.0, -2.0, 1.0], [1.0, 0.0, 0.0], dt)


def loop_filter(coefficients=IDEAL, dt=1 / SAMPLE_RATE):
    """H(z) from the integrator outputs to y, so that y = u + H (u - v)."""
    k = coefficients
    first_path = np.array([k.c1 * k.a1, -k.c1 * k.a1])
    second_path = np.array([k.c2 * k.a1 * k.a2])
    numerator = np.polyadd(first_path, second_path)
    denominator = np.polymul([1.0, -1.0], [1.0, -1.0])
    return control.tf(numerator, denominator, dt)


def derived_ntf(coefficients=IDEAL, dt=1 / SAMPLE_RATE):
    """NTF of the linear model, with the quantizer replaced by v = y + e."""
    return control.feedback(control.tf([1.0], [1.0], dt), loop_filter(coefficients, dt))


def derived_stf(coefficients=IDEAL, dt=1 / SAMPLE_RATE):
    """STF of the linear model, which is 1 for any coefficients of this feedforward loop."""
    unity = control.tf([1.0], [1.0], dt)
    return (unity + loop_filter(coefficients, dt)) * derived_ntf(coefficients, dt)


def ntf_deviation_db(coefficients=IDEAL, band=500e3, points=64, dt=1 / SAMPLE_RATE):
    """In-band gain of the NTF against (1 - z^-1)^2, in dB, at the frequency where it differs most.

    The grid starts at band / points, because both transfers vanish at DC.
    """
    if not (0 < band < 0.5 / dt) or points < 2:
        raise ValueError("band must lie between DC and half the sample rate, over two points or more")
    derived, ideal = derived_ntf(coefficients, dt), ideal_ntf(dt)
    frequencies = np.linspace(band / points, band, points)
    deviation = []
    for frequency in frequencies:
        point = np.exp(2j * np.pi * frequency * dt)
        deviation.append(20 * np.log10(abs(complex(derived(point))) / abs(complex(ideal(point)))))
    deviation = np.array(deviation)
    if not np.all(np.isfinite(deviation)):
        raise ValueError("the NTF is not finite in the band")
    return float(deviation[np.argmax(np.abs(deviation))])


def same_transfer(first, second, tolerance=1e-9):
    """True when two discrete transfer functions agree in gain, poles and zeros."""
    if first.dt != second.dt:
        return False
    grid = np.exp(1j * np.linspace(0.01, np.pi - 0.01, 64))
    response1 = np.array([complex(first(point)) for point in grid])
    response2 = np.array([complex(second(point)) for point in grid])
    scale = np.max(np.abs(response2))
    return bool(np.max(np.abs(response1 - response2)) <= tolerance * max(scale, 1.0))
