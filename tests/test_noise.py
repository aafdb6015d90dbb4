"""Noise estimate tests"""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spradel import noise

ROOT = Path(__file__).resolve().parents[1]
KT = noise.BOLTZMANN * (27 + noise.KELVIN)


def rc_density(frequency, resistance, capacitance, temp_c=27):
    """Voltage noise density across the capacitor of an RC low-pass."""
    kt = noise.BOLTZMANN * (temp_c + noise.KELVIN)
    return 4 * kt * resistance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)


def log_grid(low=1e3, high=1e12, per_decade=40):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


# kT/C and integration

def test_ktc_of_both_sides():
    assert noise.ktc_variance(27, 1e-12) == pytest.approx(2 * KT / 1e-12, rel=1e-12)
    assert noise.ktc_variance(27, 1e-12, sides=1) == pytest.approx(KT / 1e-12, rel=1e-12)
    assert noise.ktc_variance(85, 2e-12) / noise.ktc_variance(-40, 2e-12) == pytest.approx(
        (85 + 273.15) / (-40 + 273.15), rel=1e-12)


@pytest.mark.parametrize("capacitance", [0.0, -1e-12, float("nan")])
def test_ktc_rejects_bad_capacitance(capacitance):
    with pytest.raises(ValueError):
        noise.ktc_variance(27, capacitance)


@pytest.mark.parametrize("resistance, capacitance", [(100.0, 2e-12), (1e3, 0.4e-12)])
def test_rc_spectrum_integrates_to_kt_over_c(resistance, capacitance):
    frequency = log_grid()
    variance = noise.integrate(frequency, rc_density(frequency, resistance, capacitance))
    print(f"R {resistance:g} Ohm, C {capacitance * 1e12:g} pF: {variance / (KT / capacitance):.4f} of kT/C")
    assert variance == pytest.approx(KT / capacitance, rel=0.01)


@pytest.mark.parametrize(
    "frequency, density",
    [([1.0, 2.0], [1.0]), ([1.0, 2.0, 2.0], [1.0, 1.0, 1.0]), ([2.0, 1.0], [1.0, 1.0]),
     ([1.0, 2.0], [1.0, float("nan")]), ([1.0, 2.0], [1.0, -1.0]), ([1.0], [1.0])],
    ids=["lengths", "repeated", "decreasing", "nan", "negative", "one point"],
)
def test_integrate_rejects_bad_spectra(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


# Flicker and thermal split

def closed_loop_spectrum(floor=1e-16, corner=3e6, exponent=0.85, pole=120e6):
    frequency = log_grid(high=1e11)
    flicker = floor * corner ** exponent * frequency ** -exponent
    return frequency, flicker, (floor + flicker) / (1 + (frequency / pole) ** 2), floor, pole


def test_split_recovers_floor_flicker_and_thermal():
    frequency, flicker, density, floor, pole = closed_loop_spectrum()
    thermal, flicker_band, (fitted, _, exponent) = noise.split_flicker(frequency, density, 500e3, 10e3, 10e6)
    expected_thermal = noise.integrate(frequency, floor / (1 + (frequency / pole) ** 2))
    band = frequency <= 500e3
    expected_flicker = noise.integrate(frequency[band], flicker[band])
    print(f"thermal {thermal / expected_thermal:.4f}, flicker {flicker_band / expected_flicker:.4f} "
          f"of expected, exponent {exponent:.2f}")
    assert fitted == pytest.approx(floor, rel=0.01)
    assert exponent == pytest.approx(0.85, abs=0.011)
    assert thermal == pytest.approx(expected_thermal, rel=0.01)
    assert flicker_band == pytest.approx(expected_flicker, rel=0.01)


def test_split_of_white_spectrum_has_no_flicker():
    frequency = log_grid(high=1e11)
    density = 1e-16 / (1 + (frequency / 1e8) ** 2)
    thermal, flicker_band, _ = noise.split_flicker(frequency, density, 500e3, 10e3, 10e6)
    assert flicker_band < 0.01 * 1e-16 * 500e3
    assert thermal == pytest.approx(noise.integrate(frequency, density), rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e9, 2e9), (5e6, 5.1e6)])
def test_split_needs_points_in_fit_range(low, high):
    frequency, _, density, _, _ = closed_loop_spectrum()
    frequency = frequency[frequency < 1e8]
    density = density[:frequency.size]
    with pytest.raises(ValueError):
        noise.split_flicker(frequency, density, 500e3, low, high)


# Folding and referral

def test_folded_share_is_one_over_osr():
    assert noise.folded_inband(4e-9, 40) == pytest.approx(1e-10, rel=1e-12)
    with pytest.raises(ValueError):
        noise.folded_inband(4e-9, 1)


@pytest.mark.parametrize("a1, osr", [(0.25, 40), (0.5, 40), (0.25, 16)])
def test_referral_through_first_integrator(a1, osr):
    # Integrate |1 - z^-1|^2 / a1^2 over the band numerically, for white samples of unit variance.
    fs = 40e6
    frequency = np.linspace(0, fs / (2 * osr), 20001)
    shaped = 4 * np.sin(np.pi * frequency / fs) ** 2 / a1 ** 2
    expected = 2 / fs * np.trapezoid(shaped, frequency)
    small_angle = math.pi ** 2 / (3 * osr ** 3) / a1 ** 2
    value = noise.referred_through_first(1.0, a1, osr)
    print(f"a1 {a1}, OSR {osr}: {value:.4e}, numeric {expected:.4e}, small angle {small_angle:.4e}")
    assert value == pytest.approx(expected, rel=1e-6)
    assert value == pytest.approx(small_angle, rel=0.01)


def test_referral_rejects_bad_arguments():
    for a1, osr in ((0.0, 40), (-0.25, 40), (0.25, 1)):
        with pytest.raises(ValueError):
            noise.referred_through_first(1.0, a1, osr)


@pytest.mark.parametrize("variance", [-1e-12, float("nan"), float("inf")])
def test_uvrms_rejects_bad_variance(variance):
    with pytest.raises(ValueError):
        noise.uvrms(variance)


def test_uvrms():
    assert noise.uvrms(4e-10) == pytest.approx(20.0, rel=1e-12)


# Bench deck

@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture()
def cells(bench, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "netlist" / f"{cell}.spice").read_text()
                              for cell in ("bias", "ota1", "integ1", "integ2", "tgate_wide", "tgate_narrow")))
    return bench.subcircuits(path)


@pytest.mark.parametrize("code", ["plus", "zero"])
def test_bench_deck_connects_every_port(bench, cells, code):
    deck = bench.deck(cells, code, "header.spice", "cells.spice", 1.8)
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line and line[0] in "XC"}
    assert len(lines["XI1"]) == len(cells["integ1"]["ports"]) + 2
    assert lines["XOTA"][3:7] == ["sumn", "sump", "x1p", "x1n"]
    assert sum(line.startswith("XPROBE_CS1_") for line in lines) == 2
    assert sum(line.startswith("XPROBE_CI1_") for line in lines) == 8
    assert sum(line.startswith("XPROBE_CS2_") for line in lines) == 1
    assert ("LHOLD_BOTP" in deck) == (code == "zero")


def test_bench_fails_on_unknown_port(bench, cells):
    cells["ota1"]["ports"].append("vbx")
    with pytest.raises(SystemExit) as exit_info:
        bench.deck(cells, "plus", "header.spice", "cells.spice", 1.8)
    assert exit_info.value.code == 1


def test_bench_fails_without_capacitors(bench, cells):
    cells["integ2"]["body"] = [fields for fields in cells["integ2"]["body"]
                               if "sky130_fd_pr__cap_mim_m3_1" not in fields]
    with pytest.raises(SystemExit) as exit_info:
        bench.deck(cells, "plus", "header.spice", "cells.spice", 1.8)
    assert exit_info.value.code == 1


# Bench arithmetic, with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
code = re.search(r"wrdata noise_(\\w+)\\.txt", deck).group(1)
mode = "{mode}"
frequency = np.logspace(3, 11, 321)
density = {loud}[code] * ({floor} + {floor} * 3e6 ** 0.85 * frequency ** -0.85) / (1 + (frequency / {pole}) ** 2)
if mode == "nan":
    density[10] = np.nan
with open(f"noise_{{code}}.txt", "w") as table:
    table.write(" frequency onoise_spectrum\\n")
    for row in zip(frequency, np.sqrt(density)):
        table.write(" %.10e %.10e\\n" % row)
print("operating_point: vocm 0.6 vod 0 vcs 0")
print("capacitors: {cs1} {ci1} {cs2}")
print("onoise_total = %.10e" % np.sqrt(np.trapezoid(density, frequency)))
if mode == "error":
    print("noise_error: output common mode off VCMO")
if mode == "crash":
    sys.exit(1)
"""
FLOOR, POLE, CS1, CI1, CS2 = 1e-16, 120e6, 2e-12, 8e-12, 0.4e-12


def run_noise_bench(tmp_path, mode="pass", loud=None):
    loud = loud or {"plus": 1.0, "zero": 1.05}
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, loud=loud, floor=FLOOR,
                                        pole=POLE, cs1=CS1, ci1=CI1, cs2=CS2))
    fake.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "netlist" / f"{cell}.spice").read_text()
                                 for cell in ("bias", "ota1", "integ1", "integ2", "tgate_wide", "tgate_narrow")))
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, PATH=f"{binary}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8",
                       SIGNOFF_TEMP="85")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(output):
    pairs = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("loud", [{"plus": 1.0, "zero": 1.05}, {"plus": 1.05, "zero": 1.0}],
                         ids=["zero louder", "plus louder"])
def test_noise_bench_adds_its_terms(tmp_path, loud):
    result = run_noise_bench(tmp_path, loud=loud)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = printed(result.stdout)

    # Work out every term by hand
    kt = noise.BOLTZMANN * (85 + 273.15)
    scale = max(loud.values())
    sampling = 2 * kt / CS1 / 40
    integrating = scale * FLOOR * POLE * (math.pi / 2 - math.atan(1e3 / POLE)) / 40
    theta = math.pi / 40
    excess = integrating * 40 / (2 * kt / CS1)
    second = 2 * kt / CS2 * (1 + excess) * 2 * (theta - math.sin(theta)) / math.pi / (CS1 / CI1) ** 2
    band = np.logspace(3, math.log10(500e3), 2000)
    flicker = scale * np.trapezoid(FLOOR * 3e6 ** 0.85 * band ** -0.85, band)
    expected = {
        "noise_sampling_uvrms": sampling, "noise_integrating_uvrms": integrating,
        "noise_second_uvrms": second, "inband_uvrms": sampling + integrating + second,
        "flicker_uvrms": flicker, "total_uvrms": sampling + integrating + second + flicker,
    }
    for name, variance in expected.items():
        print(f"{name}: {values[name]:.3f} printed, {1e6 * math.sqrt(variance):.3f} by hand")
        assert values[name] == pytest.approx(1e6 * math.sqrt(variance), rel=0.01)
    kept = max(loud, key=loud.get)
    assert f"code {kept} kept" in result.stdout
    assert result.stdout.count("estimate from .noise plus kT/C") == 2


@pytest.mark.parametrize("mode", ["crash", "nan", "error"])
def test_noise_bench_fails_on_a_bad_simulation(tmp_path, mode):
    result = run_noise_bench(tmp_path, mode=mode)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "inband_uvrms" not in result.stdout
    assert "noise: error:" in result.stderr and "Traceback" not in result.stderr
