"""In-band SNDR"""

import math
from dataclasses import dataclass

import numpy as np

OSR = 40


@dataclass
class Spectrum:
    power: np.ndarray
    tone_bin: int
    band_bins: int
    signal_bins: list
    counted_bins: list
    signal_power: float
    noise_power: float

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal_power / self.noise_power)


def band_edge_bin(length, osr=OSR):
    return length // (2 * osr)


# Cosine-sum windows: coefficients and the neighbour bins into which a coherent tone leaks
WINDOWS = {
    "hann": (0.5, 0.5),
    "blackman-harris": (0.35875, 0.48829, 0.14128, 0.01168),
}


def cosine_window(length, name="hann"):
    """Periodic cosine-sum window, so a coherent tone leaks into exactly its neighbour bins."""
    if name not in WINDOWS:
        raise ValueError(f"unknown window {name}; known are {', '.join(WINDOWS)}")
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** index * coefficient * np.cos(index * phase)
               for index, coefficient in enumerate(WINDOWS[name]))


def hann(length):
    return cosine_window(length, "hann")


def blackman_harris(length):
    return cosine_window(length, "blackman-harris")


def leakage(name):
    """Power of a coherent tone in each neighbour bin, against its own bin."""
    coefficients = WINDOWS[name]
    return [(coefficient / (2 * coefficients[0])) ** 2 for coefficient in coefficients[1:]]


def coherent_tone(length, tone_bin, amplitude, phase=0.0, settle=0):
    """Sine at tone_bin of the record, with settle samples ahead of it and phase at the first."""
    n = np.arange(settle + length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / length + phase)


def analyse(samples, tone_bin, osr=OSR, window="hann"):
    """Windowed in-band spectrum of a coherent record.

    The band is bins 1 to B, with B = floor(N / (2 OSR)). A periodic cosine-sum window of K + 1 terms
    spreads a coherent tone over its own bin and K neighbours each side (K = 1 for Hann, 3 for
    Blackman-Harris). Bins 0 to K carry the leakage of DC and bins k-K to k+K the tone, and they are
    left out. Every other band bin, harmonics included, is counted. Each left-out band bin is given
    the power of the nearest counted bin (the lower one on a tie), so shaped noise is not spread into
    the quiet bins near DC. Bin B also counts the share of its power that the window leaks past the
    band edge (a quarter for Hann), so a spur centred on it counts in full. White noise of variance
    s^2 therefore reads s^2 (2B + 2L) / N, L being that share.
    A spur in the bin that fills the left-out ones is copied with it, which errs on the safe side.
    The fill comes from below for a tone near the band edge, where shaped noise is loudest, so such a
    tone reads high. The signal power is the sum of the tone's bins. Powers are one-sided and
    normalised by the window's sum of squares, so a tone of amplitude A reads A^2 / 2.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError("record must be a one-dimensional sequence of at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite sample")
    length = samples.size
    band_bins = band_edge_bin(length, osr)
    spread = len(WINDOWS.get(window, ())) - 1
    if spread < 1:
        raise ValueError(f"unknown window {window}; known are {', '.join(WINDOWS)}")
    if tone_bin < spread + 2 or tone_bin > band_bins - spread:
        raise ValueError(f"tone bin {tone_bin} must lie in bins {spread + 2} to {band_bins - spread}")

    # Window and transform
    weights = cosine_window(length, window)
    spectrum = np.fft.rfft(samples * weights)
    power = 2 * np.abs(spectrum) ** 2 / (length * np.sum(weights ** 2))

    # Split the band
    signal_bins = list(range(tone_bin - spread, tone_bin + spread + 1))
    excluded = {*range(spread + 1), *signal_bins}
    counted_bins = [b for b in range(1, band_bins + 1) if b not in excluded]
    if not counted_bins:
        raise ValueError("no band bin left to estimate the noise")

    # Fill the left-out bins from their nearest counted neighbours
    band = {b: float(power[b]) for b in counted_bins}
    for left_out in sorted(excluded & set(range(1, band_bins + 1))):
        nearest = min(counted_bins, key=lambda b: (abs(b - left_out), b))
        band[left_out] = float(power[nearest])

    # Add the band-edge leakage
    noise_power = sum(band.values()) + band[band_bins] * sum(leakage(window))

    signal_power = float(np.sum(power[signal_bins]))
    if signal_power <= 0 or noise_power <= 0:
        raise ValueError("record has no signal or no noise in the band")
    return Spectrum(power, tone_bin, band_bins, signal_bins, counted_bins, signal_power, noise_power)


def sndr_db(samples, tone_bin, osr=OSR, window="hann"):
    return analyse(samples, tone_bin, osr, window).sndr_db


def worst(values):
    """Lowest SNDR of a mapping (label to dB) or a sequence, as (label, dB)."""
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise ValueError("no SNDR values to compare")
    for label, value in items:
        if not math.isfinite(value):
            raise ValueError(f"SNDR of {label} is not finite")
    return min(items, key=lambda item: item[1])


def dc_error_pct(codes, level, start, length=200):
    """Mean code over [start, start + length) against the input level, in % of full scale."""
    codes = np.asarray(codes, dtype=float)
    if start < 0 or length <= 0:
        raise ValueError("window start must be at least 0 and its length positive")
    if start + length > codes.size:
        raise ValueError(f"window ends at {start + length}, past the {codes.size} codes")
    return 100.0 * (float(np.mean(codes[start:start + length])) - level)
