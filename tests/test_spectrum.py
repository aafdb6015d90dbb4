"""Spectrum and DC error tests"""

import math

import numpy as np
import pytest

from spradel import spectrum

LONG = 1 << 16
LONG_TONE = 193
RECORD = 1024
TONE = 3


def white_noise_record(length, tone_bin, amplitude, sndr_db, seed):
    """Coherent tone plus white noise whose in-band power gives sndr_db."""
    band_bins = spectrum.band_edge_bin(length)
    variance = (amplitude ** 2 / 2) / (10 ** (sndr_db / 10) * 2 * band_bins / length)
    rng = np.random.default_rng(seed)
    tone = spectrum.coherent_tone(length, tone_bin, amplitude, phase=0.3)
    return tone, rng.normal(0.0, math.sqrt(variance), length)


def quiet_record_with_spur(spur_bin, spur_dbc):
    """Tone at bin 3 with a spur and a noise floor far below it."""
    amplitude = 0.5
    tone, floor = white_noise_record(RECORD, TONE, amplitude, 150.0, seed=7)
    spur = spectrum.coherent_tone(RECORD, spur_bin, amplitude * 10 ** (spur_dbc / 20), phase=1.1)
    return tone + floor + spur


@pytest.mark.parametrize("target", [45.0, 60.0, 75.0])
def test_white_noise_sndr_recovered(target):
    tone, noise = white_noise_record(LONG, LONG_TONE, 0.5, target, seed=11)
    reading = spectrum.sndr_db(tone + noise, LONG_TONE)
    print(f"white noise at {target:.1f} dB reads {reading:.2f} dB")
    assert abs(reading - target) < 0.5


def test_doubled_amplitude_reads_6db_higher():
    tone, noise = white_noise_record(LONG, LONG_TONE, 0.25, 60.0, seed=12)
    single = spectrum.sndr_db(tone + noise, LONG_TONE)
    double = spectrum.sndr_db(2 * tone + noise, LONG_TONE)
    print(f"amplitude A reads {single:.2f} dB, 2A reads {double:.2f} dB")
    assert abs(double - single - 20 * math.log10(2)) < 0.05


def test_tone_inside_band_is_counted():
    band_bins = spectrum.band_edge_bin(RECORD)
    reading = spectrum.sndr_db(quiet_record_with_spur(band_bins - 1, -60.0), TONE)
    print(f"spur at bin {band_bins - 1} reads {reading:.2f} dB")
    assert abs(reading - 60.0) < 0.05


def test_third_harmonic_is_counted_once():
    reading = spectrum.sndr_db(quiet_record_with_spur(3 * TONE, -60.0), TONE)
    print(f"third harmonic reads {reading:.2f} dB")
    assert abs(reading - 60.0) < 0.05


def test_second_harmonic_is_counted_at_least_once():
    # Bin 5 holds a sixth of this harmonic and fills the four left-out bins, so 5/3 of it counts.
    reading = spectrum.sndr_db(quiet_record_with_spur(2 * TONE, -60.0), TONE)
    print(f"second harmonic reads {reading:.2f} dB")
    assert abs(reading - (60.0 - 10 * math.log10(5 / 3))) < 0.05


def test_tone_outside_band_is_not_counted():
    band_bins = spectrum.band_edge_bin(RECORD)
    reading = spectrum.sndr_db(quiet_record_with_spur(band_bins + 2, -60.0), TONE)
    print(f"spur at bin {band_bins + 2} reads {reading:.2f} dB")
    assert reading > 120.0


def test_tone_one_bin_outside_band_counts_only_its_leakage():
    # Hann leaks a sixth of the spur's power into the last band bin.
    band_bins = spectrum.band_edge_bin(RECORD)
    reading = spectrum.sndr_db(quiet_record_with_spur(band_bins + 1, -60.0), TONE)
    print(f"spur at bin {band_bins + 1} reads {reading:.2f} dB")
    assert abs(reading - (60.0 + 10 * math.log10(6))) < 0.05


def test_band_edge_is_bin_12_at_sine_length():
    assert spectrum.band_edge_bin(RECORD) == 12


@pytest.mark.parametrize("values", [{"tt": 66.0, "ss_cold": 61.5}, {"ss_cold": 61.5, "tt": 66.0}])
def test_worst_of_mapping_either_order(values):
    assert spectrum.worst(values) == ("ss_cold", 61.5)


@pytest.mark.parametrize("values, expected", [([61.5, 66.0], (0, 61.5)), ([66.0, 61.5], (1, 61.5))])
def test_worst_of_sequence_either_order(values, expected):
    assert spectrum.worst(values) == expected


@pytest.mark.parametrize("values", [[], {"tt": float("nan"), "ss_hot": 60.0}])
def test_worst_rejects_empty_or_nan(values):
    with pytest.raises(ValueError):
        spectrum.worst(values)


def test_bad_records_raise():
    tone, noise = white_noise_record(RECORD, TONE, 0.5, 60.0, seed=3)
    record = tone + noise
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, spectrum.band_edge_bin(RECORD))
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 1)
    record[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, TONE)


def dc_pattern(level, length):
    """Codes of +1 and 0 whose running mean tracks level."""
    n = np.arange(length + 1)
    return np.diff(np.floor(n * level)).astype(int)


def test_dc_error_four_zero_prefix_fails_and_aligned_passes():
    level, limit = 0.707, 2.0
    aligned = dc_pattern(0.70, 400)
    prefixed = np.concatenate([np.zeros(4, dtype=int), aligned])

    # Read both windows from the start of each stream
    aligned_error = spectrum.dc_error_pct(aligned, level, start=0)
    prefixed_error = spectrum.dc_error_pct(prefixed, level, start=0)
    print(f"aligned {aligned_error:+.2f} %, four-zero prefix {prefixed_error:+.2f} %")
    assert aligned_error == pytest.approx(-0.70, abs=1e-9)
    assert prefixed_error == pytest.approx(-2.20, abs=1e-9)
    assert abs(aligned_error) <= limit < abs(prefixed_error)

    # Start the window after the prefix
    assert spectrum.dc_error_pct(prefixed, level, start=4) == pytest.approx(aligned_error, abs=1e-9)


def test_dc_error_window_past_end_raises():
    with pytest.raises(ValueError):
        spectrum.dc_error_pct(np.ones(199), 0.5, start=0)
    with pytest.raises(ValueError):
        spectrum.dc_error_pct(np.ones(300), 0.5, start=101)
    with pytest.raises(ValueError):
        spectrum.dc_error_pct(np.ones(300), 0.5, start=-1)
