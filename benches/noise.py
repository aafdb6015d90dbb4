#!/usr/bin/env python3
# In-band input-referred noise estimate
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import noise  # noqa: E402
from spradel.model import VCM, VCMO, VREFN, VREFP  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OSR = 40
BAND = 500e3

# Fit floor and flicker where the closed p2 loop is flat
FIT_LOW = 10e3
FIT_HIGH = 10e6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Levels of the clock, DAC and reset lines in p2 for each DAC code
CODES = {
    "plus": {"p1": 0, "p1e": 0, "p2": 1, "p2e": 1, "selp": 1, "seln": 0, "selz": 0, "rst": 0},
    "zero": {"p1": 0, "p1e": 0, "p2": 1, "p2e": 1, "selp": 0, "seln": 0, "selz": 1, "rst": 0},
}


def fail(message):
    print(f"noise: error: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(path):
    """Port names and body lines of every subcircuit of a netlist, by lower-case name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            ports = [field for field in fields[2:] if "=" not in field]
            cells[current] = {"ports": [port.lower() for port in ports], "body": []}
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current]["body"].append(fields)
    return cells


def instance(cells, name, cell, nets):
    """Instance line of cell with each port connected by name."""
    if cell not in cells:
        fail(f"{cell} is not in the netlist")
    ports = cells[cell]["ports"]
    missing = [port for port in ports if port not in nets]
    unknown = [port for port in nets if port not in ports]
    if missing or unknown:
        fail(f"{cell} ports {ports} do not match the bench (missing {missing}, unknown {unknown})")
    return " ".join([name, *(nets[port] for port in ports), cell])


def capacitors(cells, cell, first, second):
    """MIM instances of a cell between two of its nodes."""
    nodes = {first.lower(), second.lower()}
    found = [fields for fields in cells[cell]["body"]
             if fields[0].lower().startswith("x") and len(fields) > 3
             and "sky130_fd_pr__cap_mim_m3_1" in (field.lower() for field in fields)
             and {fields[1].lower(), fields[2].lower()} == nodes]
    if not found:
        fail(f"no MIM capacitor between {first} and {second} in {cell}")
    return found


def probe(cells, label, cell, first, second):
    lines = [f"VPROBE_{label} probe_{label.lower()} 0 DC 0 AC 1"]
    for fields in capacitors(cells, cell, first, second):
        lines.append(" ".join([f"XPROBE_{label}_{fields[0]}", f"probe_{label.lower()}", "0", *fields[3:]]))
    return "\n".join(lines)


def top_wires(names):
    """Estimated wire loads of the top level, renamed onto the bench nets."""
    path = ROOT / "netlist" / "spradel.spice"
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            found[fields[0].lower()] = fields
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no {', '.join(missing)} in {path}")
    return "\n".join(f"{found[name][0]} {net} 0 {found[name][3]}" for name, net in names.items())


def loop_fields(cells, levels, header, netlist, vdd):
    """Format fields of the p2 loop that the noise and step decks share, at static line levels."""
    # Tie each line high or low
    lines, nets = [], {}
    for line, high in sorted(levels.items()):
        nets[line] = "high" if high else "low"
        nets[line + "b"] = "low" if high else "high"
    for name in ("high", "low"):
        lines.append(f"R{name.upper()} {name}_source {name} 50")

    # Place the integrator, its OTA and the bias
    integ1 = instance(cells, "XI1", "integ1", {
        "vdd": "vdd", "vss": "0", "vinp": "vinp", "vinn": "vinn", "vrefp": "vrefp", "vrefn": "vrefn",
        "vcm": "vcm", "sump": "sump", "sumn": "sumn", "outp": "x1p", "outn": "x1n",
        "p1": nets["p1"], "p1b": nets["p1b"], "p1e": nets["p1e"], "p1eb": nets["p1eb"],
        "p2": nets["p2"], "p2b": nets["p2b"], "p2e": nets["p2e"], "p2eb": nets["p2eb"],
        "selp": nets["selp"], "selpb": nets["selpb"], "seln": nets["seln"], "selnb": nets["selnb"],
        "selz": nets["selz"], "selzb": nets["selzb"], "rst": nets["rst"], "rstb": nets["rstb"],
    })
    ota1 = instance(cells, "XOTA", "ota1", {
        "vdd": "vdd", "vss": "0", "inp": "sumn", "inn": "sump", "outp": "x1p", "outn": "x1n",
        "vcmo": "vcmo", "p1": nets["p1"], "p1b": nets["p1b"], "p2": nets["p2"], "p2b": nets["p2b"],
        "vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn",
    })
    bias = instance(cells, "XBIAS", "bias", {
        "vdd": "vdd", "vss": "0", "vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn"})

    # Load x1 as the top level does
    samplers = [instance(cells, f"XSAMPLE{index}{side.upper()}", "tgate_narrow", {
        "a": f"x1{side}", "b": "vcmo", "en": nets["p1"], "enb": nets["p1b"], "vdd": "vdd", "vss": "0"})
        for index in range(3) for side in ("p", "n")]
    wires = top_wires({"cw_x1p": "x1p", "cw_x1n": "x1n", "cw_sum1p": "sump", "cw_sum1n": "sumn"})
    return {"header": header, "netlist": netlist, "vdd": vdd, "vcm": VCM, "vcmo": VCMO, "vrefp": VREFP,
            "vrefn": VREFN, "levels": "\n".join(lines), "bias": bias, "integ1": integ1, "ota1": ota1,
            "wires": wires, "samplers": "\n".join(samplers)}


def deck(cells, code, header, netlist, vdd):
    levels = CODES[code]
    fields = loop_fields(cells, levels, header, netlist, vdd)

    # The zero code leaves the Cs1 bottom plates on each other alone, so they need a hold too.
    bottom_hold = ""
    if levels["selz"]:
        bottom_hold = ("LHOLD_BOTP xi1.botp hold_sum 1e12\n"
                       "LHOLD_BOTN xi1.botn hold_sum 1e12")
    probes = "\n".join([probe(cells, "CS1", "integ1", "topp", "botp"),
                        probe(cells, "CI1", "integ1", "sump", "outp"),
                        probe(cells, "CS2", "integ2", "topp", "botp")])
    template = (ROOT / "benches" / "noise.sp").read_text()
    return template.format(**fields, bottom_hold=bottom_hold, probes=probes, code=code)


def simulate(run, cells, code, header, netlist, vdd):
    """Spectrum across Cs1 in p2 for one DAC code, and the capacitor values."""
    path = run / f"noise_{code}.sp"
    path.write_text(deck(cells, code, header, netlist, vdd))
    print(f"noise: running the p2 loop of the first integrator, DAC code {code}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"noise_{code}.log").write_text(log)
    lowered = log.lower()
    if result.returncode != 0 or "noise_error" in log or "singular matrix" in lowered \
            or "transient op" in lowered:
        fail(f"simulation of code {code} failed, see noise_{code}.log")
    for line in log.splitlines():
        if line.startswith("operating_point:"):
            print(f"noise: code {code} {line}")

    # Read the capacitors and the spectrum
    match = re.search(r"^capacitors: (\S+) (\S+) (\S+)", log, re.M)
    if not match:
        fail(f"no capacitor values in noise_{code}.log")
    total = re.search(r"onoise_total\s*=\s*(\S+)", log)
    if not total:
        fail(f"no onoise_total in noise_{code}.log")
    try:
        values = [float(value) for value in match.groups()]
        table = np.loadtxt(run / f"noise_{code}.txt", skiprows=1)
        reported = float(total.group(1)) ** 2
    except (OSError, ValueError) as error:
        fail(f"noise_{code}: {error}")
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        fail(f"noise_{code}.txt is not a usable table")
    if not all(math.isfinite(value) and value > 0 for value in values):
        fail(f"capacitor values {values} are not positive")
    return table[:, 0], table[:, 1] ** 2, values, reported


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(f"signoff environment incomplete ({error})")
    cells = subcircuits(netlist)
    (run / ".spiceinit").write_text(SPICEINIT)

    # Simulate the p2 loop at each DAC code
    integrating, flicker = {}, {}
    for code in CODES:
        frequency, density, (cs1, ci1, cs2), reported = simulate(run, cells, code, header, netlist, vdd)
        variance = noise.integrate(frequency, density)
        if not math.isclose(variance, reported, rel_tol=0.02):
            fail(f"integrated spectrum {variance:.4g} V^2 disagrees with onoise_total {reported:.4g} V^2")
        thermal, flicker[code], (floor, _, exponent) = noise.split_flicker(
            frequency, density, BAND, FIT_LOW, FIT_HIGH)
        integrating[code] = thermal
        above = noise.integrate(frequency[frequency >= 1e9], density[frequency >= 1e9]) / variance
        print(f"noise: code {code}, across Cs1 {noise.uvrms(variance):.1f} uVrms in all, "
              f"{noise.uvrms(thermal):.1f} thermal, floor {1e9 * math.sqrt(floor):.2f} nV/rtHz, "
              f"flicker as 1/f^{exponent:.2f}, {100 * above:.1f}% above 1 GHz")

    # Keep the noisier code
    code = max(integrating, key=integrating.get)
    print(f"noise: Cs1 {1e12 * cs1:.3f} pF, Ci1 {1e12 * ci1:.3f} pF, Cs2 {1e12 * cs2:.3f} pF at "
          f"{temp:g} C, code {code} kept")

    # Refer every term to the input, in band
    sampling = noise.ktc_variance(temp, cs1)
    excess = integrating[code] / sampling
    second = noise.ktc_variance(temp, cs2) * (1 + excess)
    terms = {
        "noise_sampling_uvrms": noise.folded_inband(sampling, OSR),
        "noise_integrating_uvrms": noise.folded_inband(integrating[code], OSR),
        "noise_second_uvrms": noise.referred_through_first(second, cs1 / ci1, OSR),
    }
    thermal = sum(terms.values())
    print("noise: kT/C of Cs1 in p1 (both sides), thermal noise across Cs1 at the end of p2 "
          "from .noise, folded, and integ2's sampled noise referred through integ1")
    print(f"noise: integ2 in p2 is taken at {excess:.2f} times its p1 kT/C, as integ1 is, "
          "because OTA2 is not in this bench")
    try:
        for name, variance in terms.items():
            print(f"{name} = {noise.uvrms(variance):.3f}")
        print("noise: thermal estimate from .noise plus kT/C")
        print(f"inband_uvrms = {noise.uvrms(thermal):.3f}")
        print("noise: OTA1 flicker estimate in band from .noise")
        print(f"flicker_uvrms = {noise.uvrms(flicker[code]):.3f}")
        print("noise: thermal and flicker estimate from .noise plus kT/C")
        print(f"total_uvrms = {noise.uvrms(thermal + flicker[code]):.3f}")
    except ValueError as error:
        fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
