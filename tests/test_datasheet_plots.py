"""Datasheet plot tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402

NOISE_LOG = """noise: thermal estimate from .noise plus kT/C
noise_sampling_uvrms = 11.045
noise_integrating_uvrms = 18.575
noise_second_uvrms = 8.731
inband_uvrms = 23.308
flicker_uvrms = 13.370
total_uvrms = 26.870
"""


def write_loop(path, crossing_hz, margin_deg):
    """A single-pole loop that crosses 0 dB at crossing_hz with a flat phase for the margin."""
    frequency = np.logspace(3, 10, 281)
    gain = 20 * np.log10(crossing_hz / frequency)
    phase = np.full_like(frequency, margin_deg - 180)
    lines = ["frequency loop_db loop_phase"]
    lines += [f"{f:.6e} {g:.6e} {p:.6e}" for f, g, p in zip(frequency, gain, phase)]
    path.write_text("\n".join(lines) + "\n")


def test_loop_plot(tmp_path, capsys):
    print("plots: loop crossing and margin of a known loop")
    write_loop(tmp_path / "loop_phase2_1.txt", 85e6, 70)
    write_loop(tmp_path / "loop_phase2_0.txt", 60e6, 75)
    plots.loop_plot(tmp_path, tmp_path / "loop.png", "OTA1")
    printed = capsys.readouterr().out
    assert "crossing at 85.0 MHz with 70.0 deg" in printed
    assert "crossing at 60.0 MHz with 75.0 deg" in printed
    assert 0 < (tmp_path / "loop.png").stat().st_size < 80_000


def test_loop_file_with_wrong_columns_fails(tmp_path):
    print("plots: a loop file without its header")
    write_loop(tmp_path / "loop_phase2_1.txt", 85e6, 70)
    (tmp_path / "loop_phase2_0.txt").write_text("1e3 60 -1\n1e4 40 -5\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.loop_plot(tmp_path, tmp_path / "loop.png", "OTA1")


def test_missing_loop_file_fails(tmp_path):
    print("plots: no loop file")
    with pytest.raises(OSError):
        plots.loop_plot(tmp_path, tmp_path / "loop.png", "OTA1")


def test_noise_plot(tmp_path):
    print("plots: noise terms at two corners")
    for corner in ("tt_temp_85", "ss_hot_temp_85"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(NOISE_LOG)
    plots.noise_plot(tmp_path, tmp_path / "noise.png")
    assert 0 < (tmp_path / "noise.png").stat().st_size < 80_000


def test_noise_term_missing_fails(tmp_path):
    print("plots: a noise log without its flicker term")
    (tmp_path / "tt_temp_85").mkdir()
    (tmp_path / "tt_temp_85" / "command.log").write_text(NOISE_LOG.replace("flicker_uvrms", "flicker"))
    with pytest.raises(plots.PlotError, match="flicker_uvrms"):
        plots.noise_plot(tmp_path, tmp_path / "noise.png")


def test_sndr_amplitude_without_model(tmp_path, capsys):
    print("plots: no model sweep leaves the plot out with a note")
    stale = tmp_path / "sndr.png"
    stale.write_bytes(b"old")
    plots.sndr_amplitude_plot(tmp_path / "model", stale)
    assert "note: no sndr_amplitude.txt" in capsys.readouterr().out
    assert not stale.exists()


def test_sndr_amplitude_with_model(tmp_path):
    print("plots: a model sweep gives the plot")
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / plots.SWEEP_FILE).write_text("amplitude_dbfs sndr_db\n-6 66.1\n-3 68.9\n-1 62.0\n")
    plots.sndr_amplitude_plot(tmp_path / "model", tmp_path / "sndr.png")
    assert (tmp_path / "sndr.png").stat().st_size > 0


def test_garbled_sweep_fails(tmp_path):
    print("plots: a garbled model sweep")
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / plots.SWEEP_FILE).write_text("amplitude_dbfs sndr_db\n-6 x\n-3 68.9\n")
    with pytest.raises(plots.PlotError, match="numeric"):
        plots.sndr_amplitude_plot(tmp_path / "model", tmp_path / "sndr.png")


def sine_case(tmp_path, post):
    """A model sweep and a sine run whose post log reads post."""
    run = tmp_path / "model" / "tt"
    run.mkdir(parents=True)
    (run / plots.SWEEP_FILE).write_text("amplitude_dbfs sndr_db\n-6 66.1\n-3 68.9\n-1 62.0\n")
    sine = tmp_path / "sine" / "tt"
    sine.mkdir(parents=True)
    (sine / "post.log").write_text(post)
    return sine


def test_sndr_amplitude_with_sine_point(tmp_path):
    print("plots: the transistor sine point joins the model curve")
    sine = sine_case(tmp_path, "sine_post: read 10 points\nsndr_db = 68.73\n")
    plots.sndr_amplitude_plot(tmp_path / "model", tmp_path / "sndr.png", sine)
    assert (tmp_path / "sndr.png").stat().st_size > 0


def test_sine_point_without_figure_fails(tmp_path):
    print("plots: a sine run without its figure")
    sine = sine_case(tmp_path, "sine_post: read 10 points\n")
    with pytest.raises(plots.PlotError, match="sndr_db"):
        plots.sndr_amplitude_plot(tmp_path / "model", tmp_path / "sndr.png", sine)
