"""Tree against direct figures"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bleta import deck
from bleta.finder import CurveError
from bleta.match import DISAGREEMENT_MV, evaluate, figures

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.62


def write_sweep(folder, metric, row, column, side, mode, trip, start_ok=True, other_line=0.002,
                settling=0.0, run_on=None, flag=None):
    """A wrdata file as the bench writes it, with the hold and a 0.5 mV ramp, stopped run_on volts
    past the trip when given."""
    step = 0.0005
    ramp = np.round(np.arange(step, VDD + step / 2, step), 9)
    hold_time = deck.HOLD[metric]
    hold = np.round(np.arange(0, hold_time * (1 + 1e-9), deck.OUTPUT_STEP), 12)
    time = np.concatenate((hold, hold_time + ramp / deck.RAMP_RATE))
    if metric == "srrv":
        supply = np.concatenate((np.full_like(hold, VDD), VDD - ramp))
        force = 40e-6 * (0.6 + 0.4 * supply / VDD)
        flipped = supply < trip if trip is not None else np.zeros_like(supply, bool)
        column_name = "v(vddc)"
    else:
        supply = np.concatenate((np.zeros_like(hold), ramp))
        force = 1e-12 + 80e-6 * np.clip(supply - 0.45, 0, None) ** 1.3
        flipped = supply > trip if trip is not None else np.zeros_like(supply, bool)
        column_name = "v(vwl)"
    force = np.where(flipped, 2e-8, force)
    # Let the hold end on a current still moving by the given fraction
    force = force * (1 + settling * np.clip(1 - time / hold_time, 0, None))
    low = np.where(flipped, VDD, 0.1) if start_ok else np.full_like(supply, VDD)
    high = np.where(flipped, 0.05, VDD) if start_ok else np.full_like(supply, 0.05)
    node = deck.measured_node(side)
    names = ["time", column_name, "force", deck.storage_node(row, column, node),
             deck.storage_node(row, column, "qb" if node == "q" else "q")]
    table = [time, supply, force, low, high]
    if metric == "wwtv":
        names.append(f"v({deck.line_net('blc' if side == 'bl' else 'bl', column)})")
        table.append(np.full_like(supply, other_line))
    stopped = run_on is not None
    names.append("stop_flag")
    table.append(np.full_like(supply, float(stopped)))
    if flag is not None:
        table[-1][len(hold) + 10] = flag
    if stopped:
        ramp = supply[len(hold):]
        kept = ramp >= trip - run_on if metric == "srrv" else ramp <= trip + run_on
        keep = np.concatenate((np.full(len(hold), True), kept))
        table = [column[keep] for column in table]
    with open(Path(folder) / deck.curve_name(metric, row, column, side, mode), "w") as out:
        out.write(" " + "  ".join(names) + "\n")
        for values in zip(*table):
            out.write(" " + "  ".join(f"{v:.10e}" for v in values) + "\n")


def write_all(folder, metric, trips):
    for (row, column) in deck.NAMED_CELLS:
        for side in ("bl", "blc"):
            for mode in ("tree", "direct"):
                write_sweep(folder, metric, row, column, side, mode, trips(row, column, side, mode))


def test_srrv_match_within_a_millivolt(tmp_path):
    write_all(tmp_path, "srrv", lambda r, c, s, m: 0.700 + (0.004 if m == "direct" and r == 3 else 0.0)
              + (0.02 if s == "blc" else 0.0))
    report = evaluate(tmp_path, "srrv", VDD, progress=print)
    assert report.diff_mv == pytest.approx(4.0, abs=1.0)
    assert report.minimum_mv == pytest.approx(VDD * 1e3 - 720.0 - 4.0, abs=1.0)
    assert "diff_mv = " in figures(report)[0]


def test_diff_compares_each_side(tmp_path):
    # A direct blc trip 6 mV off hides behind the weaker bl side in the cell margins
    write_all(tmp_path, "srrv", lambda r, c, s, m: 0.720 if s == "bl" else
              (0.700 + (0.006 if m == "direct" and r == 12 else 0.0)))
    report = evaluate(tmp_path, "srrv", VDD)
    assert report.diff_mv == pytest.approx(6.0, abs=1.0)


@pytest.mark.parametrize("worst, other", [((0, 0), (15, 15)), ((15, 15), (0, 0))])
def test_worst_cell_sets_diff_and_minimum(tmp_path, worst, other):
    # The worst cell differs by 7 mV and flips highest, the other by 3 mV, in either order
    def trips(row, column, side, mode):
        base = 0.650 if (row, column) == worst else 0.600
        if mode == "direct":
            base += 0.007 if (row, column) == worst else 0.003 if (row, column) == other else 0.0
        return base if side == "bl" else None
    write_all(tmp_path, "srrv", trips)
    report = evaluate(tmp_path, "srrv", VDD)
    assert report.diff_mv == pytest.approx(7.0, abs=1.0)
    assert report.minimum_mv == pytest.approx((VDD - 0.657) * 1e3, abs=1.0)
    assert report.failures == 0


def test_figures_give_each_cell(tmp_path):
    def trips(row, column, side, mode):
        if (row, column) == (3, 7) and side == "bl":
            return None
        return 1.30
    write_all(tmp_path, "wwtv", trips)
    lines = figures(evaluate(tmp_path, "wwtv", VDD))
    assert "r3c7_tree_write_failure = 1" in lines
    assert "r3c7_direct_write_failure = 1" in lines
    for cell in ("r0c0", "r12c0", "r15c15"):
        for mode in ("tree", "direct"):
            line = next(line for line in lines if line.startswith(f"{cell}_{mode}_mv = "))
            assert float(line.split("=")[1]) == pytest.approx(320.0, abs=1.0)


def test_wwtv_write_failure_both_agree(tmp_path):
    def trips(row, column, side, mode):
        if (row, column) == (12, 0) and side == "blc":
            return None
        return 1.30
    write_all(tmp_path, "wwtv", trips)
    report = evaluate(tmp_path, "wwtv", VDD, progress=print)
    assert report.diff_mv == pytest.approx(0.0, abs=1.0)
    assert report.failures == 1
    assert report.minimum_mv == pytest.approx(320.0, abs=1.0)
    lines = figures(report)
    assert "write_failures = 1" in lines
    assert "blc_mv = 2.000" in lines


def test_wwtv_disagreement_is_large(tmp_path):
    def trips(row, column, side, mode):
        if (row, column) == (15, 15) and side == "bl" and mode == "direct":
            return None
        return 1.30
    write_all(tmp_path, "wwtv", trips)
    report = evaluate(tmp_path, "wwtv", VDD)
    assert report.diff_mv == DISAGREEMENT_MV


@pytest.mark.parametrize("metric", ["srrv", "wwtv"])
def test_sweeps_stopped_after_the_trip(tmp_path, metric):
    write_all(tmp_path, metric, lambda r, c, s, m: 1.1)
    write_sweep(tmp_path, metric, 12, 0, "bl", "tree", 1.1, run_on=0.1)
    report = evaluate(tmp_path, metric, VDD)
    assert report.diff_mv <= 1.0




def post(tmp_path, metric):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "benches/match_post.py", "--metric", metric], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_post_script_prints_figures(tmp_path):
    write_all(tmp_path, "wwtv", lambda r, c, s, m: 1.30)
    result = post(tmp_path, "wwtv")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("diff_mv = ")
    assert all(" = " in line for line in lines)


def test_post_script_fails_on_missing_curve(tmp_path):
    write_all(tmp_path, "srrv", lambda r, c, s, m: 0.7)
    (tmp_path / deck.curve_name("srrv", 15, 15, "blc", "direct")).unlink()
    result = post(tmp_path, "srrv")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""


# One bad sweep among good ones: the hold still moving, a cell that starts in the wrong state, a
# sweep stopped too soon after its trip, and a stop_flag column that changes within a file
@pytest.mark.parametrize("metric, trip, place, bad, match", [
    ("srrv", 0.7, (0, 0, "bl", "direct"), {"settling": 0.5}, "still moves"),
    ("srrv", 0.7, (3, 7, "blc", "tree"), {"start_ok": False}, "did not start"),
    ("wwtv", 1.1, (12, 0, "bl", "tree"), {"run_on": 0.03}, "past its trip"),
    ("srrv", 0.7, (0, 0, "blc", "direct"), {"flag": 1.0}, "stop_flag"),
], ids=["unsettled_hold", "wrong_start_state", "stopped_sweep_cut_short", "mixed_stop_flag"])
def test_bad_sweep_fails(tmp_path, metric, trip, place, bad, match):
    write_all(tmp_path, metric, lambda r, c, s, m: trip)
    write_sweep(tmp_path, metric, *place, trip, **bad)
    with pytest.raises(CurveError, match=match):
        evaluate(tmp_path, metric, VDD)
