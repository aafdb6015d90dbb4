#!/usr/bin/env python3
"""Extracted netlist for simulation"""

import argparse
import re
import sys
from pathlib import Path


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not match:
        raise ValueError(f"no .subckt {cell}")
    return (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()


def convert(extracted, schematic, cell):
    text = Path(extracted).read_text()
    ports = subckt_ports(Path(schematic).read_text(), cell)

    # Name the ports in the schematic's order; the layout's labels name their nets
    nets = set(re.findall(r"[^\s=]+", " ".join(line for line in text.splitlines() if line.startswith(("X", "C")))))
    unused = [port for port in ports if port not in nets]
    lines = []
    for line in text.replace("\n+", " ").splitlines():
        if line.lower().startswith(".subckt"):
            line = f".subckt {cell} " + " ".join(ports)
        else:
            # Give the kit's mismatch the merged area as well as the multiplier
            line = re.sub(r"\bM=(\d+)\b", r"M=\1 mult=\1", line)
        lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{extracted} holds no .subckt {cell}")
    devices = sum(1 for line in lines if line.startswith("X"))
    if devices == 0:
        raise ValueError(f"{extracted} holds no device")
    return "\n".join(lines) + "\n", devices, unused


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text, devices, unused = convert(args.extracted, args.schematic, args.cell)
    except (OSError, ValueError) as error:
        print(f"extracted_netlist: {error}", file=sys.stderr)
        return 1
    header = (f"* {args.cell}, extracted from its layout by Magic (layout/extract.tcl) and written by "
              "scripts/extracted_netlist.py. Do not edit.\n")
    Path(args.output).write_text(header + text)
    print(f"extracted_netlist: wrote {args.output}, {devices} devices")
    if unused:
        print(f"extracted_netlist: ports with no device in the layout: {' '.join(unused)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
