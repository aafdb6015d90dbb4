"""In-band noise of the sampled loop"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def ktc_variance(temp_c, capacitance, sides=2):
    """Sampled kT/C voltage variance across a capacitor, summed over the sides of a differential pair."""
    if capacitance <= 0 or not math.isfinite(capacitance):
        raise ValueError(f"capacitance {capacitance} must be positive and finite")
    return sides * BOLTZMANN * (temp_c + KELVIN) / capacitance


def integrate(frequency, density):
    """Variance of a one-sided power spectral density (V^2/Hz) on its frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be one-dimensional and of equal length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not increasing")
    return float(np.trapezoid(density, frequency))


def fit_flicker(frequency, density, low, high, exponents=np.arange(0.5, 1.505, 0.01)):
    """Floor A, coefficient K and exponent of density = A + K / f^exponent between low and high.

    Each exponent of the grid gets a linear fit weighted by the density, and the best one is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"fewer than five points between {low:g} and {high:g} Hz")
    f, d = frequency[inside], density[inside]
    best = None
    for exponent in exponents:
        basis = np.column_stack([np.ones_like(f), f ** -exponent]) / d[:, None]
        (floor, coefficient), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
        residual = float(np.sum((basis @ [floor, coefficient] - 1) ** 2))
        if floor > 0 and coefficient >= 0 and (best is None or residual < best[0]):
            best = (residual, float(floor), float(coefficient), float(exponent))
    if best is None:
        raise ValueError("no floor and flicker fit the spectrum")
    return best[1:]


def split_flicker(frequency, density, band, fit_low, fit_high):
    """Thermal variance of the whole spectrum, flicker variance in the band, and the fit.

    The floor A and the flicker K / f^exponent are fitted where the loop is flat. Both pass the same
    closed loop, so at every frequency the thermal share of the density is A / (A + K / f^exponent).
    In the band the flicker is the density above the floor.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    floor, coefficient, exponent = fit_flicker(frequency, density, fit_low, fit_high)
    share = floor / (floor + coefficient * frequency ** -exponent)
    thermal = integrate(frequency, density * share)
    inband = frequency <= band
    if np.count_nonzero(inband) < 2:
        raise ValueError(f"fewer than two points below the {band:g} Hz band edge")
    flicker_band = integrate(frequency[inband], np.clip(density[inband] - floor, 0, None))
    return thermal, flicker_band, (floor, coefficient, exponent)


def folded_inband(variance, osr):
    """In-band share of white samples of the given variance, passed with unity gain."""
    if osr <= 1:
        raise ValueError("oversampling ratio must exceed 1")
    return variance / osr


def referred_through_first(variance, a1, osr):
    """In-band input-referred share of white samples added at the second integrator's input.

    Such samples reach the output as z^-1 (1 - z^-1) / a1 times the input, so their in-band power
    is 2 variance / (fs a1^2) times the integral of 4 sin^2(pi f / fs) from 0 to fs / (2 osr).
    """
    if a1 <= 0 or osr <= 1:
        raise ValueError("a1 must be positive and the oversampling ratio above 1")
    edge = math.pi / osr
    shaped = 2 * (edge - math.sin(edge)) / math.pi
    return variance * shaped / a1 ** 2


def uvrms(variance):
    if not math.isfinite(variance) or variance < 0:
        raise ValueError(f"variance {variance} is negative or not finite")
    return 1e6 * math.sqrt(variance)
