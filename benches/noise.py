#!/usr/bin/env python3
# In-band input-referred thermal noise estimate
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])

OSR = 40
BAND = 500e3
BOLTZMANN = 1.380649e-23

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECK = """* OTA1 noise in the integrating phase
.include {header}
.include {netlist}

* supply and levels
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VCMO_SOURCE vcmo_source 0 0.6
RCMO vcmo_source vcmo 10k
VCM_SOURCE vcm_source 0 0.4
RCM vcm_source vcm 10
VDAC_SOURCE dac_source 0 0.4
RDAC dac_source dac 10

* integrating phase, switch gates static
VON on 0 {vdd}
VOFF off 0 0

XBIAS vdd 0 vbp vbpc vbnc vbn bias
XOTA vdd 0 gatep gaten outp outn vcmo off on on off vbp vbpc vbnc vbn ota1

* loop broken at the gates, differential
VBREAK gatep sumb DC 0 AC 0.5
EBREAK gaten suma gatep sumb -1

* one side: Cs through its top-plate gate, Ci across the OTA
.subckt side sum out vcm dac on off vdd
XTOP top sum on off vdd 0 tgate_narrow
XDAC bottom dac on off vdd 0 tgate_wide
{capacitors}
Cw_out out 0 20f
.ends side
XSIDEA suma outp vcm dac on off vdd side
XSIDEB sumb outn vcm dac on off vdd side

* capacitor-only nodes held for DC only
* An inductor is a DC short and an open circuit above a millihertz, and it makes no noise, where
* a resistive hold would either add noise or let junction leakage move the node.
VHOLD_SUMA hold_suma 0 0.4
VHOLD_SUMB hold_sumb 0 0.4
VHOLD_CONTROL hold_control 0 0.7
LHOLD_SUMA suma hold_suma 1e12
LHOLD_SUMB sumb hold_sumb 1e12
LHOLD_CONTROL xota.control hold_control 1e12

* MIM density and edge of the corner, from two sizes
VPROBE1 probe1 0 DC 0 AC 1
XPROBE1 probe1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VPROBE2 probe2 0 DC 0 AC 1
XPROBE2 probe2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
* set the output common mode with the held control node
dc VHOLD_CONTROL 0.3 1.2 1m
let vocm = (v(outp) + v(outn)) / 2
let control = -1
meas dc control find v(hold_control) when vocm=0.6
if control < 0
  echo "noise_error: no control voltage gives the output common mode"
  quit 1
end
let low = control - 2m
let high = control + 2m
dc VHOLD_CONTROL $&low $&high 1u
let vocm = (v(outp) + v(outn)) / 2
meas dc control find v(hold_control) when vocm=0.6
alter VHOLD_CONTROL dc = $&control
op

let vocm_op = (v(outp) + v(outn)) / 2
echo "noise: output common mode $&vocm_op V"
if abs(vocm_op - 0.6) > 0.02
  echo "noise_error: output common mode off VCMO"
  quit 1
end

* loop gain and capacitance probe
ac dec 40 1k 10G
let loop = -(v(sumb) - v(suma)) / (v(gatep) - v(gaten))
let small = mag(i(VPROBE1)) / (2 * pi * real(frequency))
let large = mag(i(VPROBE2)) / (2 * pi * real(frequency))
set wr_singlescale
set wr_vecnames
wrdata loop.txt real(loop) imag(loop) small large

* input-referred noise at the break
noise v(outp,outn) VBREAK dec 40 1k 10G
setplot previous
let spectrum = 2 * inoise_spectrum
wrdata noise.txt spectrum
quit 0
.endc
.end
"""


def capacitors(cell, prefix):
    """MIM instance lines of one subcircuit whose names start with prefix."""
    text = Path(NETLIST).read_text()
    match = re.search(rf"^\.subckt {cell}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        sys.exit(f"noise: {cell} is not in the netlist")
    lines = [line.split() for line in match.group(1).splitlines()]
    found = [fields for fields in lines
             if fields and fields[0].lower().startswith(prefix) and "sky130_fd_pr__cap_mim_m3_1" in fields]
    if not found:
        sys.exit(f"noise: no {prefix} capacitors in {cell}")
    return found


def capacitance(cell, prefix, density, edge):
    total = 0.0
    for fields in capacitors(cell, prefix):
        size = dict(field.split("=") for field in fields if "=" in field)
        total += density * (float(size["w"]) + edge) * (float(size["l"]) + edge)
    return total


def read_columns(path, count):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != count or table.shape[0] < 100:
        sys.exit(f"noise: {path.name} is not a usable table")
    return table.T


def main():
    # Copy each side's capacitors from the netlist
    side = "\n".join(" ".join([fields[0], nodes, *fields[3:]])
                     for prefix, nodes in (("xcsp", "top bottom"), ("xcip", "sum out"))
                     for fields in capacitors("integ1", prefix))

    # Run the deck
    (RUN / ".spiceinit").write_text(SPICEINIT)
    deck = RUN / "noise.sp"
    deck.write_text(DECK.format(header=HEADER, netlist=NETLIST, vdd=VDD, capacitors=side))
    print("noise: running OTA1 loop gain and noise", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (RUN / "noise.log").write_text(log)
    if result.returncode != 0 or "noise_error" in log or "singular matrix" in log.lower():
        sys.exit("noise: simulation failed, see noise.log")

    frequency, loop_real, loop_imag, small, large = read_columns(RUN / "loop.txt", 5)
    noise_frequency, spectrum = read_columns(RUN / "noise.txt", 2)
    if not np.allclose(frequency, noise_frequency, rtol=1e-6):
        sys.exit("noise: loop and noise sweeps disagree")
    loop = loop_real + 1j * loop_imag
    # Solve C = density (w + edge)^2 from the 10 um and 20 um probes
    ratio = math.sqrt(float(np.median(large)) / float(np.median(small)))
    edge = (20 - 10 * ratio) / (ratio - 1)
    density = float(np.median(small)) / (10 + edge) ** 2

    # Fold the OTA noise that the virtual ground holds at the end of p2
    closed = np.abs(loop / (1 + loop)) ** 2
    sampled = np.trapezoid(spectrum ** 2 * closed, frequency)
    ota_inband = sampled / OSR

    # Separate the flicker noise in band
    floor = float(np.min(spectrum[(frequency > 5e6) & (frequency < 50e6)] ** 2))
    band = frequency <= BAND
    flicker = float(np.trapezoid(np.clip(spectrum[band] ** 2 - floor, 0, None), frequency[band]))

    # Add kT/C of both phases and both sides
    kt = BOLTZMANN * (TEMP + 273.15)
    sampling = capacitance("integ1", "xcsp", density, edge)
    integrating = capacitance("integ1", "xcip", density, edge)
    second = capacitance("integ2", "xcsp", density, edge)
    ktc_first = 4 * kt / sampling / OSR
    shaping = (2 * math.sin(math.pi / (2 * OSR)) * integrating / sampling) ** 2
    ktc_second = 4 * kt / second * shaping / OSR

    total = ota_inband + ktc_first + ktc_second
    print(f"noise: Cs1 {1e12 * sampling:.3f} pF, Ci1 {1e12 * integrating:.3f} pF, "
          f"Cs2 {1e12 * second:.3f} pF at {TEMP:g} C")
    print(f"noise_ota_uvrms = {1e6 * math.sqrt(ota_inband):.3f}")
    print(f"noise_ktc1_uvrms = {1e6 * math.sqrt(ktc_first):.3f}")
    print(f"noise_ktc2_uvrms = {1e6 * math.sqrt(ktc_second):.3f}")
    print(f"flicker_uvrms = {1e6 * math.sqrt(flicker):.3f}")
    print(f"inband_uvrms = {1e6 * math.sqrt(total):.3f}")


if __name__ == "__main__":
    main()
