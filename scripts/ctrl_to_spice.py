#!/usr/bin/env python3
"""Mapped netlist to SPICE"""

import argparse
import re
import sys
from pathlib import Path

PORTS = {
    "regclk": "REGCLK",
    "p1e": "P1E",
    "rst_n": "RST_N",
    "pos": "POS",
    "zero": "ZERO",
    "dout[1]": "DOUT1",
    "dout[0]": "DOUT0",
    "int_rst": "INT_RST",
}
SUBCKT_PORTS = ["VDD", "VSS", "REGCLK", "P1E", "RST_N", "POS", "ZERO", "DOUT1", "DOUT0", "INT_RST"]
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
CELL_PREFIX = "sky130_fd_sc_hd__"


def read_kit_pins(kit_spice):
    pins = {}
    for line in Path(kit_spice).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def net_name(raw, aliases):
    raw = raw.strip()
    if raw.startswith("\\"):
        raw = raw[1:].strip()
    raw = aliases.get(raw, raw)
    if re.fullmatch(r"\d+'b[01xz]", raw):
        raise ValueError(f"constant {raw} on a cell pin needs a tie cell")
    if raw in PORTS:
        return PORTS[raw]
    return "n" + re.sub(r"[^A-Za-z0-9]+", "_", raw).strip("_")


def parse_mapped(verilog):
    text = re.sub(r"/\*.*?\*/", "", Path(verilog).read_text(), flags=re.S)

    # Collect aliases from assign statements
    aliases = {}
    for left, right in re.findall(r"assign\s+(\S+)\s*=\s*(\S+?)\s*;", text):
        aliases[left.lstrip("\\")] = right.lstrip("\\")

    # Collect cell instances
    cells = []
    pattern = re.compile(r"^\s*(" + CELL_PREFIX + r"\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
    for cell, instance, body in pattern.findall(text):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body))
        cells.append((cell, instance, pins))
    if not cells:
        raise ValueError(f"no {CELL_PREFIX} cells in {verilog}")

    # Reject leftovers that the mapper did not turn into kit cells
    for other in re.findall(r"^\s*(\\?\$?[\w$]+)\s+\S+\s*\(", text, flags=re.M):
        if not other.startswith(CELL_PREFIX) and other not in ("module",):
            raise ValueError(f"unmapped cell {other} in {verilog}")
    return cells, aliases


def write_spice(cells, aliases, kit_pins, output, wire_load_ff):
    lines = [
        "* Spradel control logic",
        "* Generated from rtl/spradel_ctrl.sv by Yosys (scripts/synth_ctrl.tcl) and "
        "scripts/ctrl_to_spice.py. Do not edit.",
        ".subckt spradel_ctrl " + " ".join(SUBCKT_PORTS),
    ]
    internal = set()
    for index, (cell, instance, pins) in enumerate(cells):
        if cell not in kit_pins:
            raise ValueError(f"{cell} is not in the kit's SPICE library")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                node = net_name(pins[pin], aliases)
                nodes.append(node)
                if node not in SUBCKT_PORTS:
                    internal.add(node)
            else:
                raise ValueError(f"{instance} ({cell}) leaves pin {pin} open")
        lines.append(f"X{index} " + " ".join(nodes) + f" {cell}")

    # Add estimated wire loads
    lines.append(f"* estimated wire load, {wire_load_ff:g} fF per internal net")
    for node in sorted(internal):
        lines.append(f"Cw_{node} {node} VSS {wire_load_ff:g}f")

    lines.append(".ends spradel_ctrl")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--wire-load-ff", type=float, default=2.0)
    args = parser.parse_args()

    try:
        cells, aliases = parse_mapped(args.verilog)
        kit_pins = read_kit_pins(args.kit_spice)
        write_spice(cells, aliases, kit_pins, args.output, args.wire_load_ff)
    except (OSError, ValueError) as error:
        print(f"ctrl_to_spice: {error}", file=sys.stderr)
        return 1

    # Report the kit cells used
    used = sorted({cell for cell, _, _ in cells})
    print(f"ctrl_to_spice: wrote {args.output}, {len(cells)} instances")
    print("kit cells used: " + " ".join(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
