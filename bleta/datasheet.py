"""Datasheet generator"""

import csv
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bleta import budget, deck
from bleta.curves import read_curve
from bleta.finder import SIDES, CurveError, combine
from bleta.match import load_side, swept_column
from bleta.model_fit import ModelError, fit_record, load_fit

GENERATOR = "bleta/datasheet.py (python3 -m bleta datasheet, make datasheet)"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RECORD_KEYS = ("command", "commit", "date")
# The sign-off tool marks the flow's figures "configured": they come from the routed logic, not a netlist of the IP
LABEL_MARKS = {"schematic": "S", "extracted": "E", "model": "M", "configured": "F"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)

PLOT_CELL = (3, 7)
PLOT_MAX_BYTES = 60_000
ZOOM_V = 0.03


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    value: float
    unit: str
    label: str
    condition: str = ""

    @property
    def place(self):
        return f"{self.corner} {self.condition}".strip()


@dataclass(frozen=True)
class TableRow:
    about: str
    worst: float
    where: str
    status: str


@dataclass(frozen=True)
class SpecRow:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: tuple = ()

    @property
    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        text = " and ".join(parts) + (f" {self.unit}" if self.unit else "")
        return text + (f" at {', '.join(self.corners)}" if self.corners else "")


@dataclass
class Run:
    folder: Path
    mark: str
    command: str
    commit: str
    date: str
    values: list
    table: dict

    def name(self):
        return f"run {self.mark}"


def say(text):
    print(f"datasheet: {text}", flush=True)


# Read the sign-off configuration

def read_config(path):
    """Corners and spec rows of a configuration, those of its included file first."""
    path = Path(path)
    root = path.resolve().parent.parent
    rows, corners = {}, {}

    def read(current, depth):
        if depth > 4:
            raise DatasheetError(f"configuration includes nest deeper than 4 at {current}")
        if not current.is_file():
            raise DatasheetError(f"configuration {current} not found")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"configuration {current} is not TOML: {error}") from None
        if isinstance(data.get("include"), str):
            read(root / data["include"], depth + 1)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = SpecRow(row["name"], row["figure"], row.get("about", row["name"]),
                                        row.get("unit", ""), row.get("min"), row.get("max"),
                                        bool(row.get("stretch", False)), tuple(row.get("corners", ())))

    read(path, 0)
    if not rows or not corners:
        raise DatasheetError(f"configuration {path} holds no spec rows or no corners")
    return rows, corners


# Read a run folder

def read_record(folder):
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} not found; every run folder needs its record of command, "
                             f"commit and date (make datasheet-runs and make signoff write one)")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon or not value.strip():
            raise DatasheetError(f"{path} line {number} is not 'key: value': {line!r}")
        record[key.strip()] = value.strip()
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return record


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} not found; the run left no figures")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} has {len(row)} fields, expected {len(VALUES_HEADER)}")
        name, corner, text, unit, label = (field.strip() for field in row)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value {text!r} is not finite")
        if label not in LABEL_MARKS:
            raise DatasheetError(f"{path} line {number}: netlist {label!r} is not one of {', '.join(LABEL_MARKS)}")
        if not name or not corner:
            raise DatasheetError(f"{path} line {number} has no row or no corner")
        # Split a condition such as temp=85 from the corner
        corner, _, condition = corner.partition(" ")
        values.append(Value(name, corner, value, unit, label, condition.strip()))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(folder):
    """Rows of spec/table.md by their words, with the worst figure and where it is."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or _cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not start with the table header {' | '.join(TABLE_HEADER)}")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number} is not a row of {len(TABLE_HEADER)} cells: {line!r}")
        about, _, worst, _, where, _, _, status = cells
        try:
            worst_value = float(worst)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: worst figure {worst!r} is not a number") from None
        rows[about] = TableRow(about, worst_value, where, status)
    return rows


def read_run(folder, mark):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"run folder {folder} not found")
    record = read_record(folder)
    return Run(folder, mark, record["command"], record["commit"], record["date"],
               read_values(folder), read_table(folder))


def bench_figures(folder, bench):
    """Figures that a bench printed in each corner's log, by corner."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return {}
    out = {}
    for log in sorted(base.glob("*/run.log")):
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        out[log.parent.name] = figures
    return out


# Pick worst corners

def worst_value(values, row):
    """The value of a row that is worst against its limit; the larger for a max, the smaller
    for a min, the first met on a tie."""
    if not values:
        raise DatasheetError(f"row {row.name} has no values")
    if row.maximum is not None:
        return max(values, key=lambda value: value.value)
    if row.minimum is not None:
        return min(values, key=lambda value: value.value)
    raise DatasheetError(f"row {row.name} has neither min nor max")


def meets(row, value):
    if row.maximum is not None and value > row.maximum:
        return False
    if row.minimum is not None and value < row.minimum:
        return False
    return True


def collect(runs, rows):
    """Values of each spec row over the runs: at a corner, the worst of a run's values (its mismatch
    samples, for one), and later runs replacing earlier ones."""
    by_row = {}
    for run in runs:
        per_corner = {}
        for value in run.values:
            if value.row not in rows:
                raise DatasheetError(f"{run.folder}: row {value.row!r} is not in the configuration")
            per_corner.setdefault((value.row, value.corner), []).append(value)
        for (name, corner), values in per_corner.items():
            by_row.setdefault(name, {})[corner] = (worst_value(values, rows[name]), run)
    return by_row


def check_against_table(run, rows):
    """The worst corner of each row in a run, checked against the run's own table."""
    per_row = {}
    for value in run.values:
        per_row.setdefault(value.row, []).append(value)
    for name, values in per_row.items():
        row = rows[name]
        worst = worst_value(values, row)
        entry = run.table.get(row.about)
        if entry is None:
            raise DatasheetError(f"{run.folder}: table.md has no row for {name} ({row.about!r})")
        if not math.isclose(entry.worst, worst.value, rel_tol=1e-3, abs_tol=1e-12):
            raise DatasheetError(f"{run.folder}: worst of {name} is {worst.value:g} at {worst.place} in "
                                 f"values.csv but {entry.worst:g} at {entry.where} in table.md")


# Format

def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 0.01:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}"
    return f"{value:.2g}"


def shown(path):
    """A path relative to the working folder where it lies below it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return "\n".join(lines)


# Plots

def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed; pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 90, "savefig.dpi": 90})
    return pyplot


def save_plot(figure, path, pyplot):
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_MAX_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_MAX_BYTES}")
    say(f"wrote {path} ({size} bytes)")


def plot_model(model, out_folder, pyplot):
    resistance_path = Path(out_folder) / "datasheet_rpath.png"
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    for index, corner in enumerate(model.values()):
        color = f"C{index}"
        axes.plot(corner.voltage, [ohm / 1e3 for ohm in corner.model_ohm], color=color, label=f"{corner.name}, model")
        axes.plot(corner.voltage, [ohm / 1e3 for ohm in corner.transistor_ohm], color=color, linestyle="none",
                  marker=".", label=f"{corner.name}, transistors")
    axes.set_xlabel("bit-line voltage (V)")
    axes.set_ylabel("force-path resistance (kOhm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save_plot(figure, resistance_path, pyplot)

    # Plot the leakage against temperature
    leakage_path = Path(out_folder) / "datasheet_leak.png"
    figure, axes = pyplot.subplots(figsize=(5, 3.2))
    for index, corner in enumerate(model.values()):
        axes.semilogy(corner.temp_c, [max(value, 1e-6) for value in corner.leak_na], color=f"C{index}",
                      label=f"{corner.name}, model")
        if corner.transistor_temp_c:
            axes.semilogy(corner.transistor_temp_c, [max(value, 1e-6) for value in corner.transistor_leak_na],
                          color=f"C{index}", linestyle="none", marker=".", label=f"{corner.name}, transistors")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("off leakage (nA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2)
    save_plot(figure, leakage_path, pyplot)
    return resistance_path.name, leakage_path.name


def sweep_folder(run, metric):
    """The corner folder of a run that holds the sweep files of a metric, tt first."""
    base = run.folder / "spec" / metric
    corners = sorted(path.name for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    for corner in sorted(corners, key=lambda name: name != "tt"):
        folder = base / corner
        if (folder / deck.curve_name(metric, *PLOT_CELL, "bl", "tree")).is_file():
            return folder, corner
    return None, None


@dataclass
class Sweep:
    metric: str
    run: Run
    corner: str
    side: str
    tree: object
    direct: object
    curves: dict


def load_sweep(runs, corners, metric):
    """Force current against the swept supply of one cell, through the tree and direct, from the
    last run that holds its sweep files."""
    for run in reversed(runs):
        folder, corner = sweep_folder(run, metric)
        if folder is not None:
            break
    else:
        raise DatasheetError(f"no run folder holds the {metric} sweep files of "
                             f"{deck.cell_name(*PLOT_CELL)}; run the {metric} bench")
    vdd = float(corners[corner]["vdd"])
    row, column = PLOT_CELL

    # Find the side that gives the cell's figure
    try:
        results = {side: load_side(folder, metric, row, column, side, "tree", vdd).result for side in SIDES}
        cell = combine(metric, results["bl"], results["blc"])
        side = cell.side or "bl"
        direct = load_side(folder, metric, row, column, side, "direct", vdd).result
        curves = {}
        for mode in ("tree", "direct"):
            columns = read_curve(folder / deck.curve_name(metric, row, column, side, mode),
                                 ["time", swept_column(metric), "force"])
            ramp = columns["time"] >= deck.HOLD[metric]
            curves[mode] = (columns[swept_column(metric)][ramp], columns["force"][ramp])
    except CurveError as error:
        raise DatasheetError(f"{metric} sweep of {deck.cell_name(row, column)} in {folder}: {error}") from None
    return Sweep(metric, run, corner, side, results[side], direct, curves)


def plot_sweep(sweep, out_folder, pyplot):
    figure, (full, zoom) = pyplot.subplots(1, 2, figsize=(6, 3.2), gridspec_kw={"width_ratios": [2, 1]})
    trip = getattr(sweep.tree, "supply", None)
    for mode, style in (("tree", "-"), ("direct", "--")):
        supply, force = sweep.curves[mode]
        full.plot(supply, force * 1e6, linestyle=style, label=mode)
        if trip is not None:
            near = abs(supply - trip) <= ZOOM_V
            zoom.plot(supply[near], force[near] * 1e6, linestyle=style, marker=".", markersize=2, label=mode)
    supply_name = "cell supply VDDC (V)" if sweep.metric == "srrv" else "word-line supply VWL (V)"
    full.set_xlabel(supply_name)
    full.set_ylabel("force current (uA)")
    full.set_title(f"{sweep.metric.upper()} of {deck.cell_name(*PLOT_CELL)}, {sweep.side} side, "
                   f"{sweep.corner}, {sweep.run.name()}", fontsize=8)
    zoom.set_xlabel(supply_name)
    zoom.set_title(f"within {ZOOM_V * 1e3:.0f} mV of the trip", fontsize=8)
    for axes in (full, zoom):
        axes.grid(alpha=0.3)
    full.legend(fontsize=7)
    path = Path(out_folder) / f"datasheet_{sweep.metric}.png"
    save_plot(figure, path, pyplot)
    return path.name


# Budget inputs

def budget_figures(collected, runs, rows):
    """Worst figures over the corners for the error budgets, each with the run that gave it."""
    def worst_of(names):
        found = []
        for name in names:
            for value, run in collected.get(name, {}).values():
                found.append((value, run))
        if not found:
            raise DatasheetError(f"the error budget needs the row {' or '.join(names)}, which no run holds")
        value, run = max(found, key=lambda item: abs(item[0].value))
        return value.value, f"{value.row} at {value.place}, {run.name()}"

    figures = {
        "verr_mv": worst_of(["voltage_error"]),
        "noise_rms_uv": worst_of(["sense_noise"]),
    }

    # Take the leak bench's clamp and switch parts and the ierr bench's SMU shortfall from their logs
    logged = (("leak", "leak_switch_na", "leak_switch_na"), ("leak", "leak_clamp_na", "leak_clamp_max_na"),
              ("ierr", "smu_shortfall_1ua_mv", "smu_shortfall_1ua_mv"),
              ("ierr", "smu_shortfall_100ua_mv", "smu_shortfall_100ua_mv"))
    for bench, key, figure in logged:
        found = []
        for run in runs:
            for corner, printed in bench_figures(run.folder, bench).items():
                if figure in printed:
                    found.append((printed[figure], corner, run))
        if not found:
            raise DatasheetError(f"no {bench} bench log prints {figure}; run the {bench} bench")
        value, corner, run = max(found, key=lambda item: abs(item[0]))
        basis = f"{bench} bench {figure} at {corner}, {run.name()}"
        if bench == "ierr":
            basis += ", line at 0.9 V"
        figures[key] = (value, basis)
    return figures


def budget_table(result):
    body = []
    for entry in result.entries:
        if entry.value is None:
            body.append([entry.source, "none", "", entry.basis])
        else:
            body.append([entry.source, number(abs(entry.value)), f"{entry.share(result.limit) * 100:.2g} %", entry.basis])
    verdict = "within" if result.met else "over"
    body.append(["total", number(result.total), f"{result.total / result.limit * 100:.2g} %",
                 f"{verdict} the limit of {result.limit:g} {result.unit}"])
    return table(["source", f"error ({result.unit})", "share of limit", "from"], body)


# Document

STATIC_HEAD = """\
# BLETA datasheet

BLETA connects any one of the 32 bit-lines of a 16 by 16 6T SRAM array to a Kelvin pad pair, FORCE
and SENSE, so that a bench SMU can hold the selected bit-line at a set voltage and read its current.
A force tree and a sense tree of g5v0d10v5 transmission gates, two levels deep, make the path. The
pads carry diode clamps, and a high-resistance poly resistor of about 2.2 kOhm sits in series with
SENSE. Level shifters drive the gates from 0 V to VDDH, and the select logic opens every old path
before it makes a new one.

Each row of the array has a word-line boost shifter and driver. A two-stage shifter on a supply
slightly below ground, VNEG, turns the row select into a gate swing from VNEG to VWL, and a
thick-oxide pfet pulls the selected word-line up to VWL. The word-line then follows VWL from 0.3 V
to VDD + 0.4 V, so WWTV can be swept from near 0 V and the word-line can be boosted above VDD for
the word-line read retention voltage (WRRV). The WRRV sweep mode itself is not built yet. An
unselected word-line is held at 0 V by a thick-oxide nfet whatever VWL is. The cells' access gates
see VWL up to 2.38 V, as on the test chip of the reference paper.

Every figure in this datasheet is marked with the netlist it ran on: S (schematic), E (extracted),
M (model) or F (the select logic routed by the stock flow). A figure names its run, and the runs are listed at the end. In every transistor run
here `mux_slice`, both trees and the level shifters of eight bit-lines, is extracted from its
layout with its wiring capacitance. The sign-off tool still marks such a run S, because the pad
clamps, the sense resistor and the SRAM load have no layout and run on their schematics.

## Ports

| port | direction | level | function |
|---|---|---|---|
| FORCE | analog | -0.2 V to 2.4 V, up to 100 uA either way | force pad, carries the cell current |
| SENSE | analog | 0 V to 1.98 V | sense pad, carries no current in Kelvin sense |
| BL0 to BL15, BLC0 to BLC15 | analog | 0 V to VDD | bit-lines of the array |
| clk | input | VDD | select clock |
| rst_n | input | VDD | reset, active low, opens every switch |
| en | input | VDD | make the path of addr |
| addr[4:0] | input | VDD | bit-line, 0 to 15 for BL and 16 to 31 for BLC |
| busy | output | VDD | high while a path is broken or made |

## Supplies

| supply | minimum | typical | maximum | use |
|---|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V | select logic, level-shifter inputs, array |
| VDDH | 4.5 V | 5.0 V | 5.5 V | switch gates, pad clamps and the row shifters' deep n-well |
| VWL | 0 V | VDD | VDD + 0.4 V (2.38 V at most) | word-line high level, swept in WWTV |
| VNEG | -0.5 V | -0.3 V | 0 V | row shifters' low level, which sinks the junction leakage of their isolated p-wells |
| VSS | 0 V | 0 V | 0 V | ground and substrate |

## Operating ranges

| quantity | range |
|---|---|
| temperature | 0 C to 85 C |
| bit-line and pad voltage | 0 V to VDD |
| forced current | 1 uA to 100 uA |
| SMU cable capacitance | up to 150 pF on each lead (45 degrees of Kelvin loop margin at every corner) |
| select dead time | 4 clocks between breaking a path and making the next |

VNEG must be driven at all times, at 0 V when no boost sweep runs. Left open, it charges up from
the deep n-well's leakage and the selected row loses its drive. With VNEG at 0 V the word-line
follows VWL only from about 0.4 V upward, so hold VNEG at -0.3 V or lower for a WWTV sweep that
starts near 0 V.

## Power-up order

1. Ramp VDDH first. The pad clamps and the level shifters need it before any pad is driven.
2. Bring VNEG to its level. The row shifters' isolated p-wells sit on VNEG inside a deep n-well
   on VDDH.
3. Ramp VDD and VWL while rst_n is held low and every row select is low. Reset turns every level
   shifter off, and with VDD ahead of VDDH no switch turns on either.
4. Release rst_n once VDD is valid.
5. Make a path while the array's precharge holds the bit-line, and start a read or write stress only
   after busy falls.
6. Keep the SMU in local sense until the path is made and the sense lead has charged (about 20 us
   for the first path after power-up, 5 us after), then switch to Kelvin sense.
7. End the stress and let the precharge hold the line before you break the path, because the
   falling switch gates can pull a floating line down by up to about 1 V.
"""


def results_section(collected, rows, corners):
    names = list(corners)
    body = []
    missing = []
    unmet = []
    for row in rows.values():
        if row.name not in collected:
            missing.append(row)
            continue
        entries = collected[row.name]
        cells = []
        for corner in names:
            if corner in entries:
                value, run = entries[corner]
                cells.append(f"{number(value.value)} {LABEL_MARKS[value.label]} ({run.mark})")
            else:
                cells.append("")
        judged = [value for value, _ in entries.values() if not row.corners or value.corner in row.corners]
        if judged:
            worst = worst_value(judged, row)
            state = "met" if meets(row, worst.value) else "not met"
            if state == "not met":
                unmet.append((row, worst, entries[worst.corner][1]))
            if row.stretch:
                state += ", stretch"
            verdict = f"{worst.corner} ({state})"
        else:
            verdict = f"not run at {', '.join(row.corners)}"
        conditions = sorted({value.condition for value, _ in entries.values() if value.condition})
        about = row.about + (f" ({', '.join(conditions)})" if conditions else "")
        body.append([about, row.limit_text] + cells + [verdict])
    text = ["## Results", "",
            "Each cell gives the figure, its netlist mark and its run in parentheses. The last column "
            "names the worst corner against the limit, among the corners that the row names where it "
            "names any. The figures at the other corners are given for information.", "",
            table(["row", "limit"] + names + ["worst"], body)]
    if unmet:
        text += ["", "These rows are not met in the runs of this datasheet:", ""]
        for row, worst, run in unmet:
            goal = "stretch goal" if row.stretch else "limit"
            text.append(f"- {row.name} ({row.about}): {number(worst.value)} {row.unit} at {worst.place} in "
                        f"{run.name()}, against the {goal} of {row.limit_text}; not met.".replace("  ", " "))
    if missing:
        text += ["", "These rows of the specification are not in the runs of this datasheet:", ""]
        text += [f"- {row.name}: {row.about}" for row in missing]
    return "\n".join(text)


def model_section(model, model_path, plots):
    resistance_plot, leakage_plot = plots
    record = fit_record(model_path)
    if record:
        made = "It was made by " + ", ".join(f"{key} {value}" for key, value in record.items()) + "."
    else:
        made = "The file records no command, commit or date, so the model figures name only its run folders."
    low = min(min(corner.temp_c) for corner in model.values())
    high = max(max(corner.temp_c) for corner in model.values())
    body = []
    for corner in model.values():
        errors = ", ".join(f"{key} {number(value)}" for key, value in corner.errors.items())
        body.append([corner.name, number(min(corner.model_ohm) / 1e3), number(max(corner.model_ohm) / 1e3),
                     number(max(corner.leak_na)), errors, corner.run])
    return "\n".join([
        "## Path model",
        "",
        f"The Verilog-A path model `bleta_path` is fitted at each corner to the transistors. The figures "
        f"below are from `{shown(model_path)}` (M). {made}",
        "",
        table(["corner", "R min (kOhm)", "R max (kOhm)", f"largest leakage, {low:g} to {high:g} C (nA)", "errors",
               "run"], body),
        "",
        f"![Force-path resistance against bit-line voltage, model and transistors]({resistance_plot})",
        "",
        f"![Off leakage against temperature, model and transistors]({leakage_plot})",
    ])


def sweep_section(sweeps, plots):
    text = ["## SRRV and WWTV through the tree", "",
            "The curves show the force current of one cell as its supply is ramped, read through the "
            "multiplexer and by direct probing of the bit-line. The sudden drop is the trip point."]
    for sweep in sweeps:
        text += ["", f"{sweep.metric.upper()} of {deck.cell_name(*PLOT_CELL)}, {sweep.side} side, at "
                     f"{sweep.corner} ({sweep.run.name()}): through the tree {sweep.tree.describe()}, "
                     f"direct {sweep.direct.describe()}.", "",
                 f"![{sweep.metric.upper()} through the tree and direct]({plots[sweep.metric]})"]
    return "\n".join(text)


def budget_section(budgets, smu):
    text = ["## Error budget", "",
            "Each source is counted at the worst corner of its figure, and the sources add linearly. "
            f"Noise is counted at {budget.NOISE_SIGMAS} times its rms over 1 Hz to 55 kHz, the noise "
            "bandwidth of the SMU's Kelvin loop.",
            "",
            f"The bench SMU model is an integrating loop with a DC gain of {smu.dc_gain:.0f}, so the "
            "sensed voltage falls short of the set point by the loop's output voltage divided by that gain. "
            "The budget takes that shortfall as the ierr bench measured it, with the line at 0.9 V. "
            "It grows in proportion to the SMU's output voltage, so a higher line or a larger forced current "
            "raises it. "
            "It holds no offset and meters its current exactly. The offset, gain error and noise of a "
            "real SMU are outside the IP and must be added from its own data."]
    for result in budgets:
        text += ["", f"### {result.title[0].upper()}{result.title[1:]}", "", budget_table(result)]
    return "\n".join(text)


def runs_section(runs, model_path):
    body = [[run.mark, f"`{run.command}`", run.commit, run.date, f"`{shown(run.folder)}`"] for run in runs]
    return "\n".join(["## Runs", "", table(["run", "command", "commit", "date", "folder"], body), "",
                      f"The model figures are from `{shown(model_path)}`. Each corner of the model names its own "
                      "run folder in the path model table."])


def generate(run_folders, model_path, config_path, smu_path, out_path):
    say(f"reading {config_path}")
    rows, corners = read_config(config_path)
    runs = []
    for index, folder in enumerate(run_folders):
        say(f"reading run folder {folder}")
        run = read_run(folder, chr(ord("A") + index))
        check_against_table(run, rows)
        runs.append(run)
    if not runs:
        raise DatasheetError("no run folder given")
    collected = collect(runs, rows)

    say(f"reading {model_path}")
    try:
        model = load_fit(model_path)
    except ModelError as error:
        raise DatasheetError(str(error)) from None
    say(f"reading {smu_path}")
    if not Path(smu_path).is_file():
        raise DatasheetError(f"SMU model {smu_path} not found")
    try:
        smu = budget.parse_smu(Path(smu_path).read_text())
    except budget.BudgetError as error:
        raise DatasheetError(f"{smu_path}: {error}") from None

    say("reading the SRRV and WWTV sweeps")
    sweeps = [load_sweep(runs, corners, metric) for metric in ("srrv", "wwtv")]

    # Sum the budgets
    say("summing the error budgets")
    try:
        figures = budget_figures(collected, runs, rows)
        budgets = []
        for current in (1e-6, 100e-6):
            budgets += budget.measurement_budgets(figures, smu, current)
        for metric, row in (("srrv", "srrv_match"), ("wwtv", "wwtv_match")):
            entries = collected.get(row)
            if not entries:
                raise DatasheetError(f"the {metric} budget needs the row {row}, which no run holds")
            value, run = max(entries.values(), key=lambda item: item[0].value)
            budgets.append(budget.trip_budget(metric, {
                "diff_mv": (value.value, f"{row} at {value.place}, {run.name()}"),
                "noise_rms_uv": figures["noise_rms_uv"]}))
    except budget.BudgetError as error:
        raise DatasheetError(str(error)) from None

    # Draw the plots beside the datasheet
    out_folder = Path(out_path).parent
    out_folder.mkdir(parents=True, exist_ok=True)
    pyplot = _pyplot()
    model_plots = plot_model(model, out_folder, pyplot)
    sweep_plots = {sweep.metric: plot_sweep(sweep, out_folder, pyplot) for sweep in sweeps}

    # Write the document
    first = f"<!-- Generated by {GENERATOR}; do not edit. -->"
    parts = [first, STATIC_HEAD, results_section(collected, rows, corners), model_section(model, model_path, model_plots),
             sweep_section(sweeps, sweep_plots), budget_section(budgets, smu), runs_section(runs, model_path)]
    Path(out_path).write_text("\n\n".join(part.rstrip("\n") for part in parts) + "\n")
    say(f"wrote {out_path}")
    return 0


def commit_text(root):
    """Short commit of a checkout, marked when it has local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=root).returncode != 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit of {root}: {error}") from None
    return commit + (" with local changes" if dirty else "")
