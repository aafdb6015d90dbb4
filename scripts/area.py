#!/usr/bin/env python3
"""Spradel area"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Allowances of the estimate, in um
# A transistor gets its source and drain diffusion along the length and the diffusion end caps
# across its width. A MIM capacitor gets the capm spacing and its metal3 enclosure on each edge.
# A poly resistor gets its contact heads and the spacing to its neighbour.
DIFFUSION_LENGTH = 0.6
DIFFUSION_WIDTH = 0.4
CAPACITOR_SPACING = 1.2
RESISTOR_HEAD = 1.5
RESISTOR_SPACING = 1.0

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class AreaError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Line:
    block: str
    cell: str
    count: int
    area_um2: float
    method: str


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise AreaError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError(f"{path}: continuation before any line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def read_subcircuits(path):
    """Every .subckt of a SPICE file, with its X elements."""
    subcircuits = {}
    current = None
    for line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(fields[1], [port for port in fields[2:] if "=" not in port])
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            words = [word for word in fields[1:] if "=" not in word]
            parameters = {}
            for word in fields[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            if not words:
                raise AreaError(f"{path}: element without a model: {line}")
            current.elements.append(Element(fields[0], words[:-1], words[-1], parameters))
    if not subcircuits:
        raise AreaError(f"{path}: no .subckt")
    return subcircuits


def liberty_areas(path):
    """Cell areas of a Liberty file."""
    text = Path(path).read_text()
    areas = {}
    for match in re.finditer(r'cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{(.*?)\barea\s*:\s*([0-9.eE+-]+)',
                             text, re.S):
        areas[match.group(1)] = float(match.group(3))
    if not areas:
        raise AreaError(f"{path}: no cell area found")
    return areas


def multiplier(element, where):
    count = element.parameters.get("m", element.parameters.get("mult", "1"))
    value = number(count, where)
    if value < 1 or value != int(value):
        raise AreaError(f"{where}: m={count} is not a whole count")
    return int(value)


def device_area(element, where):
    """Estimated area of one kit device with its allowances, in um2."""
    model = element.model.lower()
    for key in ("w", "l"):
        if key not in element.parameters:
            raise AreaError(f"{where}: {element.name} has no {key}")
    width = number(element.parameters["w"], where)
    length = number(element.parameters["l"], where)
    count = multiplier(element, where)
    if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        fingers = int(number(element.parameters.get("nf", "1"), where))
        return count * fingers * (length + 2 * DIFFUSION_LENGTH) * (width / fingers + DIFFUSION_WIDTH)
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return count * (width + CAPACITOR_SPACING) * (length + CAPACITOR_SPACING)
    if model.startswith("sky130_fd_pr__res_"):
        return count * (width + RESISTOR_SPACING) * (length + 2 * RESISTOR_HEAD)
    raise AreaError(f"{where}: no area rule for {element.model}")


class Estimator:
    def __init__(self, subcircuits, drawn, kit_areas):
        self.subcircuits = subcircuits
        self.drawn = drawn
        self.kit_areas = kit_areas

    def estimate(self, cell, trail=()):
        """Device and kit-cell estimates of a cell, through its own subcircuits, in um2."""
        if cell in trail:
            raise AreaError(f"{cell} instantiates itself through {' > '.join(trail)}")
        if cell.startswith(KIT_PREFIX):
            return 0.0, self.kit_area(cell)
        if cell not in self.subcircuits:
            raise AreaError(f"no netlist of {cell}")
        devices, kit = 0.0, 0.0
        for element in self.subcircuits[cell].elements:
            if element.model.startswith("sky130_fd_pr__"):
                devices += device_area(element, cell)
            else:
                more_devices, more_kit = self.estimate(element.model, trail + (cell,))
                devices += more_devices
                kit += more_kit
        return devices, kit

    def kit_area(self, cell):
        if cell not in self.kit_areas:
            raise AreaError(f"{cell} is not in the Liberty file")
        return self.kit_areas[cell]

    def lines(self, top):
        """One line per block at the top level, drawn blocks at their layout's area."""
        counts = {}
        devices = 0.0
        for element in self.subcircuits[top].elements:
            if element.model.startswith("sky130_fd_pr__"):
                devices += device_area(element, top)
            else:
                counts[element.model] = counts.get(element.model, 0) + 1
        result = []
        for cell, count in counts.items():
            if cell in self.drawn:
                result.append(Line(cell, cell, count, count * self.drawn[cell], "drawn"))
            elif cell.startswith(KIT_PREFIX):
                result.append(Line(cell, cell, count, count * self.kit_area(cell), "kit cell (Liberty)"))
            else:
                devices_area, kit_area = self.estimate(cell)
                result.append(Line(cell, cell, count, count * (devices_area + kit_area),
                                   method(devices_area, kit_area)))
        if devices:
            result.append(Line("top-level resistors and capacitors", top, 1, devices,
                               method(devices, 0.0)))
        return result


def method(devices, kit):
    if devices and kit:
        return "estimated, devices and kit cells (Liberty)"
    if kit:
        return "estimated, kit cells (Liberty)"
    return "estimated, devices"


def read_netlists(paths):
    subcircuits = {}
    for path in paths:
        for name, subcircuit in read_subcircuits(path).items():
            subcircuits.setdefault(name, subcircuit)
    return subcircuits


def included(path, trail=()):
    """A netlist and the files that it includes, relative to its folder, depth first."""
    path = Path(path)
    if path in trail:
        raise AreaError(f"{path} includes itself")
    files = [path]
    for line in logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".include" and len(fields) > 1:
            other = path.parent / fields[1].strip("'\"")
            if not other.exists():
                raise AreaError(f"{path}: included {other} does not exist")
            files += included(other, trail + (path,))
    return files


def top_name(path):
    """The one subcircuit of a file that no other in it instantiates."""
    subcircuits = read_subcircuits(path)
    used = {element.model for subcircuit in subcircuits.values() for element in subcircuit.elements}
    tops = [name for name in subcircuits if name not in used]
    if len(tops) != 1:
        raise AreaError(f"{path}: expected one top subcircuit, found {tops}")
    return tops[0], subcircuits[tops[0]]


def drawn_areas(report_path):
    """CELL.area_um2 figures of a sign-off report."""
    report = json.loads(Path(report_path).read_text())
    areas = {}
    for name, value in report.get("figures", {}).items():
        if name.endswith(".area_um2"):
            areas[name.split(".")[0]] = float(value)
    if not areas:
        raise AreaError(f"{report_path}: no CELL.area_um2 figure")
    return areas


def liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set, so the kit cells' Liberty areas cannot be read")
    path = Path(root) / LIBERTY
    if not path.exists():
        raise AreaError(f"no Liberty file at {path}")
    return path


def area_lines(top_netlist, cell_netlists, drawn_report, liberty):
    """Area lines of the top level, and the drawn cells' ratio of layout to device estimate."""
    top, _ = top_name(top_netlist)
    subcircuits = read_netlists(included(top_netlist) + sorted(cell_netlists))
    drawn = drawn_areas(drawn_report)
    estimator = Estimator(subcircuits, drawn, liberty_areas(liberty))
    lines = estimator.lines(top)
    ratios = {cell: area / sum(estimator.estimate(cell)) for cell, area in drawn.items()
              if cell in subcircuits}
    return lines, ratios


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--top", default="netlist/spradel.spice")
    args = parser.parse_args()

    build = Path(args.build)
    cells = list((build / "spradel" / "netlists").glob("*.spice"))
    try:
        if not cells:
            raise AreaError(f"no cell netlists in {build / 'spradel' / 'netlists'}")
        lines, ratios = area_lines(Path(args.top), cells, build / "integ1" / "report.json",
                                   liberty_path())
    except (OSError, AreaError) as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"{line.block:40s} {line.count:3d} {line.area_um2:12.0f} um2  {line.method}")
    print(f"{'total':40s}     {sum(line.area_um2 for line in lines):12.0f} um2")
    for cell, ratio in ratios.items():
        print(f"area: {cell} drawn at {ratio:.2f} times its device estimate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
