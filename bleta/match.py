"""Tree against direct comparison"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bleta import deck
from bleta.curves import read_curve
from bleta.finder import SIDES, CurveError, Sweep, check_metric, combine, find_trip

# a cell that one path flips and the other does not
DISAGREEMENT_MV = 1000.0


@dataclass
class SideCurve:
    result: object
    other_line_max: float | None


def swept_column(metric):
    return "v(vddc)" if metric == "srrv" else "v(vwl)"


def load_side(folder, metric, row, column, side, mode, vdd, label="schematic"):
    """Finder result for one sweep file, after checking the cell started with '0' on this side."""
    check_metric(metric)
    name = deck.curve_name(metric, row, column, side, mode)
    measured = deck.storage_node(row, column, deck.measured_node(side))
    opposite = deck.storage_node(row, column, "qb" if deck.measured_node(side) == "q" else "q")
    other_line = f"v({deck.line_net('blc' if side == 'bl' else 'bl', column)})"
    required = ["time", swept_column(metric), "force", measured, opposite]
    if metric == "wwtv":
        required.append(other_line)
    columns = read_curve(Path(folder) / name, required)

    # Drop the hold before the ramp
    ramp = columns["time"] >= deck.HOLD * (1 - 1e-6)
    if np.count_nonzero(ramp) < 2:
        raise CurveError(f"{name} ends before its ramp starts")
    start_low, start_high = columns[measured][ramp][0], columns[opposite][ramp][0]
    if not (start_low < 0.5 * vdd < start_high):
        raise CurveError(f"{name}: cell did not start with '0' on {side} "
                         f"(nodes {start_low:.3f} V and {start_high:.3f} V)")

    sweep = Sweep.planned(metric, vdd, srrv_end=deck.SRRV_END)
    result = find_trip(columns[swept_column(metric)][ramp], columns["force"][ramp], sweep, side, label)
    other = float(np.max(columns[other_line][ramp])) if metric == "wwtv" else None
    return SideCurve(result, other)


def load_cell(folder, metric, row, column, mode, vdd, label="schematic", sides=SIDES):
    curves = {side: load_side(folder, metric, row, column, side, mode, vdd, label) for side in sides}
    return curves


def compare(tree, direct):
    """Difference in mV between two cell results, 0 when both fail the same way."""
    if tree.status == "trip" and direct.status == "trip":
        return abs(tree.margin_mv - direct.margin_mv)
    if tree.status == direct.status:
        return 0.0
    return DISAGREEMENT_MV


@dataclass
class MatchReport:
    metric: str
    diff_mv: float
    minimum_mv: float | None
    failures: int
    other_line_mv: float | None
    lines: list


def evaluate(folder, metric, vdd, label="schematic", cells=deck.NAMED_CELLS, progress=None):
    check_metric(metric)
    diff = 0.0
    margins = []
    failures = 0
    other_max = None
    lines = []
    for row, column in cells:
        results = {}
        for mode in deck.MODES:
            curves = load_cell(folder, metric, row, column, mode, vdd, label)
            for curve in curves.values():
                if progress:
                    progress(f"{deck.cell_name(row, column)} {mode}: {curve.result.describe()}")
                if curve.other_line_max is not None:
                    other_max = curve.other_line_max if other_max is None else max(other_max, curve.other_line_max)
            results[mode] = combine(metric, curves["bl"].result, curves["blc"].result)
            if results[mode].status == "trip":
                margins.append(results[mode].margin_mv)
        tree, direct = results["tree"], results["direct"]
        cell_diff = compare(tree, direct)
        if tree.failed and direct.failed and cell_diff == 0.0:
            failures += 1
        diff = max(diff, cell_diff)
        line = (f"{deck.cell_name(row, column)}: tree {tree.describe()}, direct {direct.describe()}, "
                f"diff {cell_diff:.1f} mV")
        lines.append(line)
        if progress:
            progress(line)
    minimum = min(margins) if margins else None
    other_mv = None if other_max is None else other_max * 1e3
    return MatchReport(metric, diff, minimum, failures, other_mv, lines)


def figures(report):
    """Figure lines as name = number."""
    out = [f"diff_mv = {report.diff_mv:.3f}"]
    if report.minimum_mv is not None:
        out.append(f"{report.metric}_mv_min = {report.minimum_mv:.3f}")
    if report.metric == "wwtv":
        out.append(f"write_failures = {report.failures}")
        out.append(f"blc_mv = {report.other_line_mv:.3f}")
    else:
        out.append(f"no_flip_cells = {report.failures}")
    return out
