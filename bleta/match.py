"""Tree against direct comparison"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bleta import deck
from bleta.curves import read_curve
from bleta.finder import SIDES, CurveError, Sweep, Trip, check_metric, combine, find_trip

# a cell that one path flips and the other does not
DISAGREEMENT_MV = 1000.0

# hold settling, checked over its last 20 us
SETTLE_SPAN = 20e-6
SETTLE_RELATIVE = 0.01
SETTLE_ABSOLUTE = 20e-9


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
    required = ["time", swept_column(metric), "force", measured, opposite, "stop_flag"]
    if metric == "wwtv":
        required.append(other_line)
    columns = read_curve(Path(folder) / name, required)

    # Check the hold settled, since each sweep starts from initial conditions
    time, force = columns["time"], columns["force"]
    hold = deck.HOLD[metric]
    ramp = time >= hold * (1 - 1e-6)
    if np.count_nonzero(ramp) < 2:
        raise CurveError(f"{name} ends before its ramp starts")
    before = time <= (hold - SETTLE_SPAN) * (1 + 1e-6)
    if not np.any(before):
        raise CurveError(f"{name} holds no point {SETTLE_SPAN * 1e6:g} us before its ramp")
    settled, earlier = force[ramp][0], force[before][-1]
    if abs(settled - earlier) > SETTLE_RELATIVE * abs(settled) + SETTLE_ABSOLUTE:
        raise CurveError(f"{name}: force current still moves at the end of the hold "
                         f"({earlier * 1e6:.4f} uA to {settled * 1e6:.4f} uA)")

    # Drop the hold before the ramp
    start_low, start_high = columns[measured][ramp][0], columns[opposite][ramp][0]
    if not (start_low < 0.5 * vdd < start_high):
        raise CurveError(f"{name}: cell did not start with '0' on {side} "
                         f"(nodes {start_low:.3f} V and {start_high:.3f} V)")

    # Take an early end as planned only where the bench says it stopped the sweep
    flags = set(columns["stop_flag"].tolist())
    if flags not in ({0.0}, {1.0}):
        raise CurveError(f"{name}: stop_flag must be 0 or 1 throughout, found {sorted(flags)}")
    stopped = flags == {1.0}

    sweep = Sweep.planned(metric, vdd, srrv_end=deck.SRRV_END, max_step=deck.TRIP_STEP[metric])
    result = find_trip(columns[swept_column(metric)][ramp], columns["force"][ramp], sweep, side, label,
                       stopped=stopped)
    other = float(np.max(columns[other_line][ramp])) if metric == "wwtv" else None
    return SideCurve(result, other)


def load_cell(folder, metric, row, column, mode, vdd, label="schematic", sides=SIDES):
    curves = {side: load_side(folder, metric, row, column, side, mode, vdd, label) for side in sides}
    return curves


def compare(tree, direct):
    """Difference in mV between two side results, 0 when neither flips."""
    if isinstance(tree, Trip) and isinstance(direct, Trip):
        return abs(tree.margin_mv - direct.margin_mv)
    if type(tree) is type(direct):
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
    cells: dict = field(default_factory=dict)


def evaluate(folder, metric, vdd, label="schematic", cells=deck.NAMED_CELLS, progress=None):
    check_metric(metric)
    diff = 0.0
    margins = []
    failures = 0
    other_max = None
    lines = []
    outcomes = {}
    for row, column in cells:
        name = deck.cell_name(row, column)
        results = {}
        sides = {}
        for mode in deck.MODES:
            curves = load_cell(folder, metric, row, column, mode, vdd, label)
            for side, curve in curves.items():
                if progress:
                    progress(f"{name} {mode}: {curve.result.describe()}")
                if curve.other_line_max is not None:
                    other_max = curve.other_line_max if other_max is None else max(other_max, curve.other_line_max)
            sides[mode] = {side: curve.result for side, curve in curves.items()}
            results[mode] = combine(metric, curves["bl"].result, curves["blc"].result)
            outcomes[(name, mode)] = results[mode]
            if results[mode].status == "trip":
                margins.append(results[mode].margin_mv)

        # Compare each side, tree against direct
        side_diffs = {side: compare(sides["tree"][side], sides["direct"][side]) for side in SIDES}
        cell_diff = max(side_diffs.values())
        tree, direct = results["tree"], results["direct"]
        if tree.failed and direct.failed and tree.status == direct.status:
            failures += 1
        diff = max(diff, cell_diff)
        per_side = ", ".join(f"{side} {value:.1f} mV" for side, value in side_diffs.items())
        line = f"{name}: tree {tree.describe()}, direct {direct.describe()}, diff {per_side}"
        lines.append(line)
        if progress:
            progress(line)
    minimum = min(margins) if margins else None
    other_mv = None if other_max is None else other_max * 1e3
    return MatchReport(metric, diff, minimum, failures, other_mv, lines, outcomes)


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

    # Give each cell its margin, or a flag where it has none
    for (cell, mode), result in report.cells.items():
        if result.status == "trip":
            out.append(f"{cell}_{mode}_mv = {result.margin_mv:.3f}")
        else:
            out.append(f"{cell}_{mode}_{result.status} = 1")
    return out
