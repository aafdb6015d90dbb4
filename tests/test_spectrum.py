"""Spectrum and DC error tests"""

import math

import numpy as np
import pytest

from spradel import loop, spectrum

LONG = 1 << 16
LONG_TONE = 193
RECORD = 1024
TONE = 3


def white_noise_record(length, tone_bin, amplitude, sndr_db, seed):
    """Coherent tone plus white noise whose power in the band (a 1 / OSR share) gives sndr_db."""
    variance = (amplitude ** 2 / 2) / 10 ** (sndr_db / 10) * spectrum.OSR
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
    # A spur next to the band edge also counts the quarter of bin B that stands for the leakage.
    band_bins = spectrum.band_edge_bin(RECORD)
    reading = spectrum.sndr_db(quiet_record_with_spur(band_bins - 1, -60.0), TONE)
    print(f"spur at bin {band_bins - 1} reads {reading:.2f} dB")
    assert abs(reading - (60.0 - 10 * math.log10(25 / 24))) < 0.05


def test_tone_at_band_edge_counts_in_full():
    band_bins = spectrum.band_edge_bin(RECORD)
    reading = spectrum.sndr_db(quiet_record_with_spur(band_bins, -60.0), TONE)
    print(f"spur at bin {band_bins} reads {reading:.2f} dB")
    assert abs(reading - 60.0) < 0.05


def test_fill_takes_lower_bin_on_a_tie():
    # Tone at bin 7: bin 7 is filled from bin 5, not from bin 9 where the spur is, and bin 8 from 9.
    amplitude = 0.5
    tone, floor = white_noise_record(RECORD, 7, amplitude, 150.0, seed=7)
    spur = spectrum.coherent_tone(RECORD, 9, amplitude * 1e-3, phase=1.1)
    reading = spectrum.sndr_db(tone + floor + spur, 7)
    print(f"spur at bin 9 beside a tone at bin 7 reads {reading:.2f} dB")
    assert abs(reading - (60.0 - 10 * math.log10(1.5))) < 0.05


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
    # Hann leaks a sixth of the spur's power into bin B, which counts 5/4 of it.
    band_bins = spectrum.band_edge_bin(RECORD)
    reading = spectrum.sndr_db(quiet_record_with_spur(band_bins + 1, -60.0), TONE)
    print(f"spur at bin {band_bins + 1} reads {reading:.2f} dB")
    assert abs(reading - (60.0 + 10 * math.log10(24 / 5))) < 0.05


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
    for tone_bin in (1, 2, spectrum.band_edge_bin(RECORD), spectrum.band_edge_bin(RECORD) + 1):
        with pytest.raises(ValueError, match="must lie in bins 3 to 11"):
            spectrum.sndr_db(record, tone_bin)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record[:15], TONE)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record.reshape(2, -1), TONE)
    with pytest.raises(ValueError, match="no signal"):
        spectrum.analyse(np.zeros(RECORD), TONE)
    record[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        spectrum.sndr_db(record, TONE)


@pytest.mark.parametrize("tone_bin", [3, 11])
def test_lowest_and_highest_tone_bins_are_accepted(tone_bin):
    tone, noise = white_noise_record(RECORD, tone_bin, 0.5, 60.0, seed=3)
    reading = spectrum.analyse(tone + noise, tone_bin)
    assert reading.signal_bins == [tone_bin - 1, tone_bin, tone_bin + 1]
    assert reading.signal_power == pytest.approx(0.125, rel=0.01)


@pytest.mark.parametrize("tone_bin", [3, 7, 11])
def test_white_noise_calibration_at_sine_length(tone_bin):
    # Pool 400 records, so the left-out and band-edge bins each weigh more than the spread.
    band_bins = spectrum.band_edge_bin(RECORD)
    rng = np.random.default_rng(21)
    tone = spectrum.coherent_tone(RECORD, tone_bin, 0.5)
    noise = sum(spectrum.analyse(tone + rng.normal(0, 1e-3, RECORD), tone_bin).noise_power
                for _ in range(400)) / 400
    expected = 1e-6 * (2 * band_bins + 0.5) / RECORD
    print(f"tone at bin {tone_bin}: white noise reads {noise / expected:.4f} of its expected power")
    assert noise == pytest.approx(expected, rel=0.03)


def test_tone_power_is_half_the_squared_amplitude():
    for amplitude in (0.25, 0.5):
        reading = spectrum.analyse(quiet_record_with_spur(7, -60.0) * amplitude / 0.5, TONE)
        assert reading.signal_power == pytest.approx(amplitude ** 2 / 2, rel=1e-6)


def truth_of_shaped_noise(tone_bin):
    """In-band SNDR of the ideal loop's error v - u over 2^16 points, band cut at exactly 500 kHz."""
    scale = LONG // RECORD
    amplitude = 10 ** (-6 / 20)
    u = spectrum.coherent_tone(LONG, tone_bin * scale, amplitude, settle=64)
    error = (loop.simulate(u).v - u)[64:]
    window = spectrum.hann(LONG)
    power = 2 * np.abs(np.fft.rfft(error * window)) ** 2 / (LONG * np.sum(window ** 2))
    edge = LONG / (2 * spectrum.OSR)
    noise = power[1:int(edge) + 1].sum() + (edge - int(edge)) * power[int(edge) + 1]
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def pooled_sine_length_reading(tone_bin):
    amplitude, readings = 10 ** (-6 / 20), []
    for phase in np.arange(8) * np.pi / 4:
        u = spectrum.coherent_tone(RECORD, tone_bin, amplitude, phase=phase, settle=64)
        readings.append(spectrum.analyse(loop.simulate(u).v[64:], tone_bin))
    return 10 * math.log10(sum(r.signal_power for r in readings) / sum(r.noise_power for r in readings))


def test_shaped_noise_reads_at_or_below_truth_at_bin_3():
    truth, reading = truth_of_shaped_noise(TONE), pooled_sine_length_reading(TONE)
    print(f"ideal loop, tone at bin 3: truth {truth:.2f} dB, 1024-point records read {reading:.2f} dB")
    assert truth - 1.0 < reading < truth + 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: a tone at bin B - 1 of a 1024-point record hides "
                   "the loudest shaped-noise bins and fills them from the quieter bin below, so it "
                   "reads several dB above the truth")
def test_shaped_noise_reads_at_or_below_truth_near_band_edge():
    truth, reading = truth_of_shaped_noise(11), pooled_sine_length_reading(11)
    print(f"ideal loop, tone at bin 11: truth {truth:.2f} dB, 1024-point records read {reading:.2f} dB")
    assert truth - 1.0 < reading < truth + 0.1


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


def test_dc_error_window_starts_at_start():
    codes = np.array([1] + [0] * 199 + [-1] * 10)
    assert spectrum.dc_error_pct(codes, 0.0, start=0) == pytest.approx(0.5, abs=1e-12)
    assert spectrum.dc_error_pct(codes, 0.0, start=1) == pytest.approx(-0.5, abs=1e-12)


def test_short_record_raises_at_any_osr():
    with pytest.raises(ValueError, match="at least 16"):
        spectrum.analyse(np.sin(np.arange(15)), 3, osr=1)


def test_dc_error_window_past_end_raises():
    with pytest.raises(ValueError):
        spectrum.dc_error_pct(np.ones(199), 0.5, start=0)
    with pytest.raises(ValueError):
        spectrum.dc_error_pct(np.ones(300), 0.5, start=101)
    with pytest.raises(ValueError):
        spectrum.dc_error_pct(np.ones(300), 0.5, start=-1)


@pytest.mark.parametrize("target", [50.0, 70.0])
def test_blackman_harris_white_noise_recovered(target):
    tone, noise = white_noise_record(LONG, LONG_TONE, 0.5, target, seed=21)
    reading = spectrum.sndr_db(tone + noise, LONG_TONE, window="blackman-harris")
    print(f"Blackman-Harris, white noise at {target:.1f} dB reads {reading:.2f} dB")
    assert abs(reading - target) < 0.5


def test_blackman_harris_doubled_amplitude():
    tone, noise = white_noise_record(LONG, LONG_TONE, 0.25, 60.0, seed=22)
    single = spectrum.sndr_db(tone + noise, LONG_TONE, window="blackman-harris")
    double = spectrum.sndr_db(2 * tone + noise, LONG_TONE, window="blackman-harris")
    assert abs(double - single - 20 * math.log10(2)) < 0.05


def test_blackman_harris_tone_power_and_edge_spur():
    band_bins = spectrum.band_edge_bin(LONG)
    tone = spectrum.coherent_tone(LONG, LONG_TONE, 0.5, phase=0.3)
    spur = spectrum.coherent_tone(LONG, band_bins, 0.0005, phase=1.1)
    result = spectrum.analyse(tone + spur, LONG_TONE, window="blackman-harris")
    print(f"tone {result.signal_power:.6f}, edge spur reads {result.sndr_db:.2f} dB")
    assert math.isclose(result.signal_power, 0.125, rel_tol=1e-9)
    assert abs(result.sndr_db - 60.0) < 0.05


def test_blackman_harris_catches_spur_next_to_tone():
    # A spur four bins from the tone lies outside the window's leakage and must count.
    tone = spectrum.coherent_tone(LONG, LONG_TONE, 0.5, phase=0.3)
    spur = spectrum.coherent_tone(LONG, LONG_TONE + 4, 0.0005, phase=0.4)
    reading = spectrum.sndr_db(tone + spur, LONG_TONE, window="blackman-harris")
    assert reading < 60.5


def test_unknown_window_fails():
    tone = spectrum.coherent_tone(RECORD, TONE, 0.5)
    with pytest.raises(ValueError):
        spectrum.analyse(tone, TONE, window="nokit")
