#!/usr/bin/env python3
"""Spradel datasheet"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import area  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP_NETLIST = "netlist/spradel.spice"
TOP = "spradel"

# Figures that a transistor bench prints but the model makes
MODEL_FIGURES = {"swing.swing_agreement_pct"}
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

PINS = {
    "VDD": ("supply", "1.71 to 1.89 V"),
    "VSS": ("supply", "ground"),
    "VINP": ("input", "positive input, 0.40 V common mode, ±0.3 V at full scale"),
    "VINN": ("input", "negative input, as VINP"),
    "VREFP": ("input", "upper reference, 0.70 V"),
    "VREFN": ("input", "lower reference, 0.10 V"),
    "CLK": ("input", "sampling clock, 40 MHz"),
    "RST_N": ("input", "asynchronous reset, active low"),
    "DOUT1": ("output", "output code, upper bit"),
    "DOUT0": ("output", "output code, lower bit"),
}

PLOTS = {
    "spectrum": "plot_spectrum.png",
    "noise": "plot_noise.png",
    "ota1_loop": "plot_ota1_loop.png",
    "layout_integ1": "layout_integ1.png",
    "layout_ota1": "layout_ota1.png",
}
MODEL_PLOT = "plot_sndr_amplitude.png"


class DatasheetError(ValueError):
    pass


@dataclass
class Spec:
    name: str
    about: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    corners: list = None
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Row:
    configuration: str
    spec: Spec
    status: str
    worst: float = None
    where: str = ""
    values: list = field(default_factory=list)
    typical: float = None
    typical_note: str = ""
    source: str = ""
    pending: str = None

    @property
    def key(self):
        return f"{self.configuration}:spec:{self.spec.name}"


@dataclass
class Configuration:
    name: str
    folder: Path
    report: dict
    specs: list
    layout_cells: set
    corners: list
    rows: list = field(default_factory=list)
    model_figures: dict = field(default_factory=dict)


@dataclass
class Run:
    build: Path
    root: Path
    commit: str
    configurations: list
    pending: dict
    pins: list
    area_lines: list
    area_ratios: dict


def figure_text(value):
    """A figure to four significant digits, never in exponent form."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


def read_configuration(path, root):
    """Name, rows and drawn cells of a sign-off configuration and the files that it includes."""
    data = read_toml(path)
    parts = []
    include = data.get("include")
    for included in [include] if isinstance(include, str) else include or []:
        parts.append(read_toml(root / included))
    parts.append(data)

    # Collect the rows
    specs = []
    for part in parts:
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] without name or figure")
            specs.append(Spec(
                name=entry["name"], about=entry.get("about", entry["name"]), figure=entry["figure"],
                minimum=entry.get("min"), maximum=entry.get("max"), unit=entry.get("unit", ""),
                stretch=bool(entry.get("stretch", False)), corners=entry.get("corners"),
                samples=int(entry.get("samples", 0))))
    if not specs:
        raise DatasheetError(f"{path}: no [[spec]] rows")

    # Find the drawn cells
    layout_cells = set()
    library = data.get("library", {})
    for cell in data.get("cell", []):
        if cell.get("layout", library.get("layout", "")):
            layout_cells.add(cell["name"])
    corners = [corner for part in parts for corner in part.get("corner", [])]
    return data.get("name", path.stem), specs, layout_cells, corners


def read_table(path):
    """Rows of a sign-off spec/table.md, each a dict of its columns."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error
    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if not line.startswith("|"):
            raise DatasheetError(f"{path}:{number}: not a table line: {line!r}")
        cells = [cell.strip() for cell in line.strip()[1:-1].split("|")]
        if header is None:
            if cells != TABLE_COLUMNS:
                raise DatasheetError(f"{path}:{number}: unexpected columns {cells}")
            header = cells
        elif set("".join(cells)) <= set("-: "):
            continue
        elif len(cells) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, expected {len(header)}")
        else:
            rows.append(dict(zip(header, cells)))
    if header is None:
        raise DatasheetError(f"{path}: no table")
    return rows


def read_values(path):
    """(row, where, value, unit, netlist) of a sign-off spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUES_COLUMNS:
                raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
            values = []
            for number, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError) as error:
                    raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from error
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not finite")
                values.append((entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error
    return values


def read_pending(path):
    """Key and reason of every row of signoff/pending."""
    pending = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a row without a reason: {line!r}")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, key):
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def read_report(path):
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    return report


def corner_of(where):
    return where.split()[0].rstrip(",") if where.split() else ""


def worst_of(spec, values):
    """The value with the least margin to the row's limit."""
    if spec.minimum is not None and spec.maximum is not None:
        return min(values, key=lambda value: min(value - spec.minimum, spec.maximum - value))
    if spec.minimum is not None:
        return min(values)
    if spec.maximum is not None:
        return max(values)
    raise DatasheetError(f"row {spec.name} has no limit")


def typical(spec, values):
    """Typical figure and its note: the worst at tt, or the mean of the tt samples."""
    at_typical = [(where, value) for where, value in values if corner_of(where) == "tt"]
    if not at_typical:
        return None, "not run at tt"
    samples = [value for where, value in at_typical if re.search(r"\bsample \d+\b", where)]
    if samples and len(samples) == len(at_typical):
        return sum(samples) / len(samples), f"mean of {len(samples)} samples"
    return worst_of(spec, [value for _, value in at_typical]), ""


def extracted_cells(folder, bench):
    """Cells that the runs of a bench simulated extracted, and whether any run folder exists."""
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    cells = set()
    for path in runs:
        for line in path.read_text().splitlines():
            match = re.match(r"^\* (\S+), extracted by the project$", line)
            if match:
                cells.add(match.group(1))
    return cells, bool(runs)


def source_of(configuration, spec, values):
    if spec.bench == "model":
        return "model"
    source = bench_source(configuration, spec.bench, values)
    if spec.figure in MODEL_FIGURES:
        return f"model against {source}"
    return source


def bench_source(configuration, bench, values):
    """Extracted with the drawn cells that the bench's runs used, else schematic."""
    cells, ran = extracted_cells(configuration.folder, bench)
    unknown = cells - configuration.layout_cells
    if unknown:
        raise DatasheetError(f"bench {bench} simulated {sorted(unknown)} extracted, "
                             f"but {configuration.name} gives them no layout")
    if cells:
        return f"extracted ({', '.join(sorted(cells))})"
    if any(netlist == "layout" for *_, netlist in values):
        return "extracted"
    if ran:
        return "schematic"
    return "not run"


def status_of(text, where):
    stretch = text.endswith("(stretch)")
    core = text.replace("(stretch)", "").strip()
    for status in ("met", "missed", "not measured"):
        if core == status or core.startswith(status + " on the "):
            return status, stretch
    raise DatasheetError(f"{where}: unparsed status {text!r}")


def read_model_figures(folder):
    """Figures printed by the model bench, by run folder, or {} when it has not run."""
    model = folder / "spec" / "model"
    if not model.exists():
        return {}
    figures = {}
    for run in sorted(path for path in model.iterdir() if path.is_dir()):
        printed = {}
        for log in ("command.log", "run.log"):
            path = run / log
            if path.exists():
                for line in path.read_text().splitlines():
                    match = FIGURE_LINE.match(line)
                    if match:
                        printed[match.group(1)] = float(match.group(2))
        if not printed:
            raise DatasheetError(f"{run}: the model run printed no figure")
        figures[run.name] = printed
    if not figures:
        raise DatasheetError(f"{model}: no model run folder")
    return figures


def load_configuration(path, build, root, pending):
    name, specs, layout_cells, corners = read_configuration(path, root)
    folder = build / name
    configuration = Configuration(name, folder, read_report(folder / "report.json"), specs,
                                  layout_cells, corners)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    items = {item["name"]: item for item in configuration.report["checks"].get("spec", {}).get("items", [])}

    # Match the table to the rows
    by_about = {}
    for entry in table:
        if entry["Row"] in by_about:
            raise DatasheetError(f"{folder}/spec/table.md: row {entry['Row']!r} appears twice")
        by_about[entry["Row"]] = entry
    names = {spec.name for spec in specs}
    for row_name, *_ in values:
        if row_name not in names:
            raise DatasheetError(f"{folder}/spec/values.csv: row {row_name} is not in {path}")
    if len(table) != len(specs):
        raise DatasheetError(f"{folder}/spec/table.md has {len(table)} rows, {path} {len(specs)}")

    for spec in specs:
        entry = by_about.get(spec.about)
        if entry is None:
            raise DatasheetError(f"{folder}/spec/table.md: no row {spec.name} ({spec.about!r})")
        where = f"{folder}/spec/table.md, row {spec.name}"
        status, stretch = status_of(entry["Status"], where)
        if stretch != spec.stretch:
            raise DatasheetError(f"{where}: stretch in the table and the configuration differ")
        item = items.get(spec.name)
        if item and (item["status"] == "pass") != (status == "met"):
            raise DatasheetError(f"{where}: status {status!r}, but report.json says {item['status']!r}")
        row = Row(name, spec, status, pending=pending_reason(pending, f"{name}:spec:{spec.name}"))

        # Take the figures of a measured row
        row.values = [(where_, value) for row_name, where_, value, _, _ in values if row_name == spec.name]
        if status != "not measured":
            if not row.values:
                raise DatasheetError(f"{where}: measured, but values.csv holds no value of it")
            try:
                printed = float(entry["Worst"])
            except ValueError as error:
                raise DatasheetError(f"{where}: worst figure {entry['Worst']!r} is not a number") from error
            row.worst = worst_of(spec, [value for _, value in row.values])
            if not math.isclose(row.worst, printed, rel_tol=1e-3, abs_tol=1e-9):
                raise DatasheetError(f"{where}: worst {printed} in the table, {row.worst} in values.csv")
            row.where = entry["Where"]
            row.typical, row.typical_note = typical(spec, row.values)
        row.source = source_of(configuration, spec, [v for v in values if v[0] == spec.name])
        configuration.rows.append(row)

    configuration.model_figures = read_model_figures(folder)
    return configuration


def read_pins(path):
    """Ports of the top subcircuit, each with its direction and description."""
    try:
        name, subcircuit = area.top_name(path)
    except (OSError, area.AreaError) as error:
        raise DatasheetError(str(error)) from error
    missing = [port for port in subcircuit.ports if port not in PINS]
    absent = [pin for pin in PINS if pin not in subcircuit.ports]
    if missing or absent:
        raise DatasheetError(f"{path}: pins of {name} differ from the described pins "
                             f"(undescribed {missing}, absent {absent})")
    return [(port, *PINS[port]) for port in subcircuit.ports]


def check_input(report, root, relative):
    """Fail when a file that the run recorded has changed since."""
    recorded = report.get("inputs", {}).get(relative)
    if recorded is None:
        return
    digest = hashlib.sha256((root / relative).read_bytes()).hexdigest()
    if digest != recorded:
        raise DatasheetError(f"{relative} has changed since the run, so its pins and area would not "
                             f"match the run's results")


def load_run(build, root, liberty):
    build, root = Path(build), Path(root)
    if not build.is_dir():
        raise DatasheetError(f"no sign-off run in {build}")
    pending = read_pending(root / "signoff" / "pending")
    paths = sorted(path for path in (root / "signoff").glob("*.toml")
                   if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"no sign-off configuration in {root / 'signoff'}")
    configurations = [load_configuration(path, build, root, pending) for path in paths]
    configurations.sort(key=lambda configuration: configuration.name != TOP)

    commits = {c.report["commit"] for c in configurations if c.report.get("commit")}
    if len(commits) > 1:
        raise DatasheetError(f"the configurations' reports name different commits {sorted(commits)}")

    # Read the pins and the area
    for configuration in configurations:
        check_input(configuration.report, root, TOP_NETLIST)
    pins = read_pins(root / TOP_NETLIST)
    by_name = {c.name: c for c in configurations}
    if TOP not in by_name or "integ1" not in by_name:
        raise DatasheetError(f"the run needs the {TOP} and integ1 configurations")
    cells = sorted((by_name[TOP].folder / "netlists").glob("*.spice"))
    if not cells:
        raise DatasheetError(f"no cell netlists in {by_name[TOP].folder / 'netlists'}")
    try:
        lines, ratios = area.area_lines(root / TOP_NETLIST, cells,
                                        by_name["integ1"].folder / "report.json", liberty)
    except (OSError, area.AreaError) as error:
        raise DatasheetError(f"area: {error}") from error
    return Run(build, root, commits.pop() if commits else None, configurations, pending, pins,
               lines, ratios)


def corner_text(corner):
    try:
        text = f"{corner['name']} ({corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C"
    except KeyError as error:
        raise DatasheetError(f"corner {corner.get('name')} has no {error}") from error
    if corner.get("res") and corner.get("res") == corner.get("cap"):
        text += f", resistors and capacitors {corner['res']}"
    return text + ")"


def corners_text(run):
    top = next(c for c in run.configurations if c.name == TOP)
    if not top.corners:
        raise DatasheetError(f"the {TOP} configuration names no corner")
    texts = [corner_text(corner) for corner in top.corners]
    return ", ".join(texts[:-1]) + " and " + texts[-1] if len(texts) > 1 else texts[0]


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    if spec.minimum is not None and spec.maximum is not None:
        text = f"{spec.minimum:g} to {spec.maximum:g}{unit}"
    elif spec.minimum is not None:
        text = f"≥ {spec.minimum:g}{unit}"
    else:
        text = f"≤ {spec.maximum:g}{unit}"
    if spec.corners:
        text += f", {' and '.join(spec.corners)} only"
    if spec.stretch:
        text += " (stretch)"
    return text


def status_text(row):
    text = {"met": "met", "missed": "not met", "not measured": "not measured"}[row.status]
    if row.status != "met" and row.pending:
        text += ", pending"
    return text


def table_row(row):
    unit = f" {row.spec.unit}" if row.spec.unit else ""
    if row.status == "not measured":
        typical_cell = worst_cell = "not measured"
        where = ""
    else:
        if row.typical is None:
            typical_cell = row.typical_note
        else:
            typical_cell = f"{figure_text(row.typical)}{unit}"
            if row.typical_note:
                typical_cell += f" ({row.typical_note})"
        worst_cell = f"{figure_text(row.worst)}{unit}"
        where = row.where
    name = f"`{row.spec.name}`" if row.configuration == TOP else f"`{row.configuration}`: `{row.spec.name}`"
    return (f"| {row.spec.about} ({name}) | {limit_text(row.spec)} | {typical_cell} | {worst_cell} "
            f"| {where} | {row.source} | {status_text(row)} |")


def model_section(run):
    figures = {}
    for configuration in run.configurations:
        figures.update(configuration.model_figures)
    if not figures:
        reason = pending_reason(run.pending, "spradel:spec:sndr_peak")
        text = ["The error-budget model is not built yet, so this run holds no model figure and no "
                "budget. The peak SNDR row (sndr_peak) and the agreement row (swing_agreement) are "
                "therefore not measured."]
        if reason:
            text.append(f"The pending list gives the reason: {reason}.")
        return "\n".join(text)

    # Tabulate every printed figure of the model, sndr_peak_db first
    corners = sorted(figures)
    names = sorted({name for printed in figures.values() for name in printed},
                   key=lambda name: (name != "sndr_peak_db", name))
    lines = ["The model bench prints the peak SNDR and each term of its budget at every corner. "
             "Each figure below is as the model printed it in this run.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        cells = [figure_text(figures[corner][name]) if name in figures[corner] else "not printed"
                 for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def open_items(run):
    lines = []
    rows = [row for c in run.configurations for row in c.rows]
    unmet = [row for row in rows if row.status != "met" and not row.spec.stretch]
    stretch = [row for row in rows if row.status != "met" and row.spec.stretch]
    if unmet:
        lines += ["| Row | Figure | Reason |", "|---|---|---|"]
        for row in unmet:
            figure = "not measured" if row.worst is None else f"{figure_text(row.worst)} {row.spec.unit} ({row.where})"
            reason = row.pending or "not on the pending list, so the run fails"
            lines.append(f"| {row.spec.name} | {figure.strip()} | {reason} |")
    else:
        lines.append("Every binding row is met.")
    if stretch:
        lines += ["", "Stretch rows gate nothing. Not met in this run: "
                  + ", ".join(f"{row.spec.name} ({status_text(row)})" for row in stretch) + "."]

    # List the open items that are not rows
    row_keys = [row.key for row in rows]
    others = [(key, reason) for key, reason in run.pending.items()
              if not any(fnmatch.fnmatchcase(row_key, key) for row_key in row_keys)]
    if others:
        lines += ["", "These items of the pending list are not rows of the table:", "",
                  "| Item | Reason |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in others]
    return "\n".join(lines)


def area_section(run):
    lines = ["| Block | Count | Area (um²) | Basis |", "|---|---|---|---|"]
    drawn = sum(line.area_um2 for line in run.area_lines if line.method == "drawn")
    estimated = sum(line.area_um2 for line in run.area_lines if line.method != "drawn")
    for line in run.area_lines:
        lines.append(f"| {line.block} | {line.count} | {line.area_um2:,.0f} | {line.method} |")
    lines.append(f"| total | | {drawn + estimated:,.0f} | |")
    low, high = min(run.area_ratios.values()), max(run.area_ratios.values())
    ratios = " and ".join(f"{cell} {ratio:.2f}" for cell, ratio in sorted(run.area_ratios.items()))
    lines += ["", f"Each drawn layout is larger than the device estimate of its own netlist ({ratios} "
              "times). "
              f"At those ratios the blocks that are not drawn would take {estimated * low:,.0f} to "
              f"{estimated * high:,.0f} um², and the whole modulator {drawn + estimated * low:,.0f} "
              f"to {drawn + estimated * high:,.0f} um²."]
    return "\n".join(lines)


@dataclass(frozen=True)
class Origin:
    """Name, commit and date of the sign-off run, as the project's records give them."""
    run: str
    commit: str
    date: str


RUN_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9._-]*")
COMMIT = re.compile(r"[0-9a-f]{7,40}")


def read_origin(run, commit, date):
    """Origin of the given arguments, each checked so that no path or free text slips in."""
    if not run or not RUN_NAME.fullmatch(run):
        raise DatasheetError(f"run name {run!r} is not a name such as L or M2")
    if not commit or not COMMIT.fullmatch(commit):
        raise DatasheetError(f"commit {commit!r} is not a hexadecimal hash of 7 to 40 digits")
    try:
        day = datetime.date.fromisoformat(date)
    except (TypeError, ValueError):
        day = None
    if day is None or day.isoformat() != date:
        raise DatasheetError(f"date {date!r} is not a date such as 2026-12-25")
    return Origin(run, commit, date)


def check_commit(run, origin):
    """A commit that the reports record must be the one given."""
    if run.commit and not (run.commit.startswith(origin.commit) or origin.commit.startswith(run.commit)):
        raise DatasheetError(f"the run's reports record commit {run.commit}, not {origin.commit}")


def render(run, plots, origin):
    """Text of the datasheet. plots maps the names of PLOTS (and 'sndr_amplitude') to file names."""
    verdicts = ", ".join(f"SIGNOFF {c.report['verdict']} for {c.name}" for c in run.configurations)
    pins = "\n".join(f"| {name} | {direction} | {text} |" for name, direction, text in run.pins)
    results = "\n".join(table_row(row) for c in run.configurations for row in c.rows)
    sndr_plot = (f"\n\n![Peak SNDR against input amplitude, model]({plots['sndr_amplitude']})"
                 if "sndr_amplitude" in plots else "")
    return f"""# Spradel datasheet

This datasheet is generated by `scripts/datasheet.py` from run {origin.run}, the sign-off run of commit
{origin.commit} on {origin.date}. Do not edit it. After a new sign-off run, run `make plots` and
`make datasheet` again with that run's folder, name, commit and date (BUILD, RUN, COMMIT and DATE).

Spradel is a second-order switched-capacitor sigma-delta modulator for one baseband channel of a
Bluetooth receiver on the SKY130 PDK. It samples at 40 MHz and converts a 500 kHz band at an
oversampling ratio of 40 into a three-level output code. The loop is a low-distortion feedforward
loop: the input reaches the quantizer through a passive adder with unity signal transfer, so both
integrators carry only shaped quantization noise, and the noise transfer is (1 - z^-1)^2. You supply
a 0.6 V differential reference, and full scale is a 0.6 V differential peak. Every analog block is a
transistor-level netlist, and the control logic is mapped to sky130_fd_sc_hd cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
{pins}

## Operation

Drive CLK with a 40 MHz clock. The modulator makes two non-overlapping phases from it. In p1 (CLK
high) the first integrator samples the input, and the comparators decide when the early phase p1e
falls. In p2 the DAC applies the decision and both integrators transfer their charge, while the
comparators store their own offsets with their inputs held on the common mode.

Hold RST_N low for at least 1 us after the supply is up, so that the bias and the common-mode loops
have settled. While the integrators are held in reset, each integrating capacitor keeps its common-mode
voltage and no differential charge, and the DAC is held at zero. The internal reset is released on
the second rising p1e after RST_N rises, at the start of p1, so the loop starts with a whole p2 and no
code is dropped.

The output register samples the code in the middle of p2, so DOUT1 and DOUT0 change once a cycle and
are stable in the middle of p1. Read them there. The code is valid from the first register clock
after the reset is released, and is two's complement:

| DOUT1 | DOUT0 | Code |
|---|---|---|
| 0 | 1 | +1 |
| 0 | 0 | 0 |
| 1 | 1 | -1 |

The code 10 is not used.

## Results

The run ended {verdicts}. The corners are {corners_text(run)}. The typical figure is the worst at
tt, and the worst figure is the worst over every corner, input and mismatch sample of the row. The
place of the worst figure names its corner, and the input (dcin, V differential), temperature or
sample where the row has several.
The source column tells how the figure was made: "extracted" names the drawn cells that the bench
simulated from their extracted layouts (capacitance only), with every other block as its schematic
netlist, "schematic" means schematic netlists of every block, and "model" means the error-budget
model. In every bench the sky130_fd_sc_hd cells are simulated from their own layouts as Magic
extracts them, with junction areas and in-cell wiring.

| Row | Limit | Typical (tt) | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
{results}

The noise row is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis.
One record of 1024 codes holds only eight in-band noise bins, so the transistor-level SNDR moves by a
few dB from record to record.

![Output spectrum of the transistor-level sine at typical]({plots['spectrum']})

![In-band noise budget at 85 C]({plots['noise']})

![OTA1 loop gain and phase at typical, ota1 bench]({plots['ota1_loop']})

## Error budget

{model_section(run)}{sndr_plot}

## Open items

{open_items(run)}

## Area

Drawn cells are given at their layouts' bounding boxes. Every other block is estimated from its
netlist: each transistor from w and l with {area.DIFFUSION_LENGTH} um of diffusion on either side of
the gate and {area.DIFFUSION_WIDTH} um across its width, each MIM capacitor from w and l plus
{area.CAPACITOR_SPACING} um of spacing, each poly resistor from w and l plus its heads and spacing,
and each kit cell at its Liberty area. The estimate leaves out wells, guard rings and routing.

{area_section(run)}

![First integrator layout]({plots['layout_integ1']})

![OTA1 layout]({plots['layout_ota1']})
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/signoff", help="sign-off output folder")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--output", default=None, help="default: ROOT/doc/datasheet.md")
    parser.add_argument("--liberty", default=None, help="default: the kit's typical Liberty file")
    parser.add_argument("--run", required=True, help="name of the sign-off run, such as L")
    parser.add_argument("--commit", required=True, help="commit that the run was made from")
    parser.add_argument("--date", required=True, help="day of the run, such as 2026-12-25")
    args = parser.parse_args()

    root = Path(args.root)
    output = Path(args.output) if args.output else root / "doc" / "datasheet.md"
    try:
        origin = read_origin(args.run, args.commit, args.date)
        liberty = Path(args.liberty) if args.liberty else area.liberty_path()
        print(f"datasheet: reading run {origin.run} of commit {origin.commit} on {origin.date} in {args.build}")
        run = load_run(Path(args.build), root, liberty)
        check_commit(run, origin)
        for configuration in run.configurations:
            print(f"datasheet: {configuration.name}, {len(configuration.rows)} rows, "
                  f"verdict {configuration.report['verdict']}")

        # Check the plots
        plots = dict(PLOTS)
        if (output.parent / MODEL_PLOT).exists():
            plots["sndr_amplitude"] = MODEL_PLOT
        missing = [name for name in plots.values() if not (output.parent / name).exists()]
        if missing:
            raise DatasheetError(f"no {', '.join(missing)} in {output.parent} (run make plots first)")
        text = render(run, plots, origin)
    except (area.AreaError, DatasheetError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
