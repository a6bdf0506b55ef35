"""Trip finder and side rules"""

from pathlib import Path

import numpy as np
import pytest

from bleta import deck
from bleta.curves import MissingCurve, read_curve
from bleta.finder import (
    CurveError, FlatCurve, GarbledCurve, NoFlip, Sweep, Trip, TruncatedCurve, combine, find_trip,
)

CASES = Path(__file__).parent / "cases"
STEP = 0.001


def srrv_curve(vdd=1.8, trip=0.640, step=STEP, end=0.0):
    """Read current that sags as VDDC falls, then drops to a few uA at the trip."""
    x = np.round(np.arange(vdd, end - step / 2, -step), 9)
    y = 40e-6 * (0.6 + 0.4 * x / vdd)
    y = np.where(x < trip, 3e-6 + 1e-6 * x, y)
    return x, y


def wwtv_curve(vdd=1.62, trip=1.50, step=STEP):
    """Access current that rises with VWL, then drops when the cell is written."""
    x = np.round(np.arange(0.0, vdd + step / 2, step), 9)
    y = 1e-12 + 80e-6 * np.clip(x - 0.45, 0, None) ** 1.3
    if trip is not None:
        y = np.where(x > trip, 2e-8, y)
    return x, y


def test_srrv_trip_point_and_margin():
    x, y = srrv_curve(trip=0.640)
    result = find_trip(x, y, Sweep.planned("srrv", 1.8), "bl")
    assert isinstance(result, Trip)
    assert result.supply == pytest.approx(0.640, abs=STEP)
    assert result.margin_mv == pytest.approx(1160.0, abs=1.0)
    assert result.label == "schematic"


def test_wwtv_trip_point_and_margin():
    x, y = wwtv_curve(trip=1.230)
    result = find_trip(x, y, Sweep.planned("wwtv", 1.62), "blc", label="extracted")
    assert isinstance(result, Trip)
    assert result.supply == pytest.approx(1.230, abs=STEP)
    assert result.margin_mv == pytest.approx(390.0, abs=1.0)
    assert result.label == "extracted"


def test_drop_at_five_millivolt_steps():
    x, y = srrv_curve(trip=0.902, step=0.005)
    result = find_trip(x, y, Sweep.planned("srrv", 1.8), "bl")
    assert result.supply == pytest.approx(0.900, abs=0.003)


@pytest.mark.parametrize("metric", ["srrv", "wwtv"])
def test_drop_across_one_time_step(metric):
    # Linearized output spreads a flip over the supply step of one maximum time step
    vdd, trip = 1.8, 1.1234
    sweep = Sweep.planned(metric, vdd, max_step=deck.TRIP_STEP[metric])
    x = np.round(np.arange(sweep.start, sweep.end + sweep.direction * STEP / 2, sweep.direction * STEP), 9)
    before = 50e-6 if metric == "srrv" else 30e-6
    progress = np.clip((x - trip) * sweep.direction / deck.TRIP_STEP[metric], 0, 1)
    y = before * (1 - 0.95 * progress) + 1e-9 * x
    result = find_trip(x, y, sweep, "bl")
    assert isinstance(result, Trip)
    assert abs(result.supply - trip) <= deck.TRIP_STEP[metric]
    assert result.margin_mv == pytest.approx((vdd - trip) * 1e3, abs=deck.TRIP_STEP[metric] * 1e3)


def test_rise_is_not_a_drop():
    x, y = srrv_curve(trip=0.640)
    rising = 50e-6 - y
    result = find_trip(x, rising, Sweep.planned("srrv", 1.8), "bl")
    assert isinstance(result, NoFlip)


def test_smooth_bend_is_no_flip():
    x = np.round(np.arange(1.8, -STEP / 2, -STEP), 9)
    y = 40e-6 / (1 + np.exp(-(x - 0.7) / 0.05)) + 1e-6
    result = find_trip(x, y, Sweep.planned("srrv", 1.8), "blc")
    assert isinstance(result, NoFlip)
    assert result.supply_end == pytest.approx(0.0)


def test_smeared_drop_is_found():
    x, y = srrv_curve(trip=0.800)
    # Spread the drop over 3 mV, as the SMU loop does
    smear = np.convolve(y, np.ones(3) / 3, mode="same")
    smear[0], smear[-1] = y[0], y[-1]
    result = find_trip(x, smear, Sweep.planned("srrv", 1.8), "bl")
    assert result.supply == pytest.approx(0.800, abs=0.003)


def test_flat_curve_fails():
    x = np.round(np.arange(1.8, -STEP / 2, -STEP), 9)
    with pytest.raises(FlatCurve):
        find_trip(x, np.full_like(x, 2e-12), Sweep.planned("srrv", 1.8), "bl")


def test_truncated_sweep_fails():
    x, y = srrv_curve()
    keep = x > 0.5
    with pytest.raises(TruncatedCurve, match="planned end"):
        find_trip(x[keep], y[keep], Sweep.planned("srrv", 1.8), "bl")


def test_sweep_stopped_after_its_trip():
    # The bench runs on for 100 mV, and the finder asks for 20 of the bench's steps (2 mV in SRRV,
    # 4 mV in WWTV)
    x, y = srrv_curve(trip=0.640, end=0.540)
    result = find_trip(x, y, Sweep.planned("srrv", 1.8, max_step=deck.TRIP_STEP["srrv"]), "bl", stopped=True)
    assert result.supply == pytest.approx(0.640, abs=STEP)
    x, y = wwtv_curve(trip=1.230)
    keep = x <= 1.330
    result = find_trip(x[keep], y[keep], Sweep.planned("wwtv", 1.62, max_step=deck.TRIP_STEP["wwtv"]), "blc",
                       stopped=True)
    assert result.supply == pytest.approx(1.230, abs=STEP)


def test_stopped_sweep_without_a_trip_fails():
    x, y = srrv_curve(trip=0.300, end=0.540)
    with pytest.raises(TruncatedCurve, match="no trip"):
        find_trip(x, y, Sweep.planned("srrv", 1.8), "bl", stopped=True)


def test_stopped_sweep_too_soon_after_its_trip_fails():
    # 10 of the bench's 2 mV steps after the trip, where the finder asks for 20
    x, y = srrv_curve(trip=0.640, end=0.620)
    with pytest.raises(TruncatedCurve, match="past its trip"):
        find_trip(x, y, Sweep.planned("srrv", 1.8, max_step=deck.TRIP_STEP["srrv"]), "bl", stopped=True)


def test_stopped_flag_on_a_whole_sweep_fails():
    x, y = srrv_curve(trip=0.640)
    with pytest.raises(TruncatedCurve, match="stopped early"):
        find_trip(x, y, Sweep.planned("srrv", 1.8), "bl", stopped=True)


def test_too_few_points_fail():
    x = np.linspace(1.8, 0.0, 10)
    with pytest.raises(TruncatedCurve, match="fewer"):
        find_trip(x, np.linspace(1e-5, 2e-5, 10), Sweep.planned("srrv", 1.8), "bl")


def test_nan_fails():
    x, y = srrv_curve()
    y[100] = np.nan
    with pytest.raises(TruncatedCurve, match="NaN"):
        find_trip(x, y, Sweep.planned("srrv", 1.8), "bl")


def test_non_monotonic_supply_fails():
    x, y = srrv_curve()
    x[200], x[201] = x[201], x[200]
    with pytest.raises(TruncatedCurve, match="monotonic"):
        find_trip(x, y, Sweep.planned("srrv", 1.8), "bl")


def test_negative_current_fails():
    x, y = srrv_curve()
    with pytest.raises(GarbledCurve, match="never positive"):
        find_trip(x, -y, Sweep.planned("srrv", 1.8), "bl")


def test_coarse_step_at_trip_fails():
    x, y = srrv_curve(step=0.010)
    with pytest.raises(CurveError, match="coarser"):
        find_trip(x, y, Sweep.planned("srrv", 1.8, max_step=0.005), "bl")


def test_trip_in_the_fast_part_of_the_srrv_ramp_fails():
    # The bench ramps the first FAST_SPAN four times faster, so a trip there has a coarse step.
    # (The fast part of the WWTV ramp lies below any write, where the current is too small to drop.)
    metric, vdd = "srrv", 1.8
    sweep = Sweep.planned(metric, vdd, max_step=deck.TRIP_STEP[metric])
    fine = deck.TRIP_STEP[metric]
    coarse = fine * deck.FAST_RATE / deck.RAMP_RATE
    knee = sweep.start + sweep.direction * deck.FAST_SPAN[metric]
    x = np.round(np.concatenate((np.arange(sweep.start, knee - sweep.direction * fine, sweep.direction * coarse),
                                 np.arange(knee, sweep.end + sweep.direction * fine / 2,
                                           sweep.direction * fine))), 9)
    inside = sweep.start + sweep.direction * deck.FAST_SPAN[metric] / 2
    below = sweep.start + sweep.direction * (deck.FAST_SPAN[metric] + 0.1)
    for trip, fails in ((inside, True), (below, False)):
        y = np.where(x < trip, 3e-6, 40e-6 * (0.6 + 0.4 * x / vdd))
        if fails:
            with pytest.raises(CurveError, match="coarser"):
                find_trip(x, y, sweep, "bl")
        else:
            assert find_trip(x, y, sweep, "bl").supply == pytest.approx(trip, abs=fine)


def test_bad_side_and_label():
    x, y = srrv_curve()
    with pytest.raises(ValueError, match="side"):
        find_trip(x, y, Sweep.planned("srrv", 1.8), "left")
    with pytest.raises(ValueError, match="label"):
        find_trip(x, y, Sweep.planned("srrv", 1.8), "bl", label="measured")


def srrv_side(side, trip):
    x, y = srrv_curve(trip=trip)
    return find_trip(x, y, Sweep.planned("srrv", 1.8), side)


def wwtv_side(side, trip, vdd=1.62):
    x, y = wwtv_curve(vdd=vdd, trip=trip)
    return find_trip(x, y, Sweep.planned("wwtv", vdd), side)


@pytest.mark.parametrize("bl_trip, blc_trip, side, margin", [
    (0.700, 0.550, "bl", 1100.0),
    (0.550, 0.700, "blc", 1100.0),
])
def test_srrv_takes_lower_margin(bl_trip, blc_trip, side, margin):
    cell = combine("srrv", srrv_side("bl", bl_trip), srrv_side("blc", blc_trip))
    assert cell.status == "trip"
    assert cell.side == side
    assert cell.margin_mv == pytest.approx(margin, abs=1.0)


@pytest.mark.parametrize("bl_trip, blc_trip, side, margin", [
    (1.20, 1.35, "blc", 270.0),
    (1.35, 1.20, "bl", 270.0),
])
def test_wwtv_takes_lower_margin(bl_trip, blc_trip, side, margin):
    cell = combine("wwtv", wwtv_side("bl", bl_trip), wwtv_side("blc", blc_trip))
    assert cell.status == "trip"
    assert cell.side == side
    assert cell.margin_mv == pytest.approx(margin, abs=1.0)


@pytest.mark.parametrize("failing", ["bl", "blc"])
def test_wwtv_write_failure_either_side(failing):
    flips = wwtv_side("blc" if failing == "bl" else "bl", 1.50)
    stuck = wwtv_side(failing, None)
    assert isinstance(stuck, NoFlip)
    assert flips.margin_mv == pytest.approx(120.0, abs=1.0)
    sides = {flips.side: flips, stuck.side: stuck}
    cell = combine("wwtv", sides["bl"], sides["blc"])
    assert cell.status == "write_failure"
    assert cell.write_failure
    assert cell.margin is None
    assert cell.failing_sides == (failing,)
    assert "write failure" in cell.describe()


@pytest.mark.parametrize("stable", ["bl", "blc"])
def test_srrv_no_flip_side_reports_other(stable):
    other = "blc" if stable == "bl" else "bl"
    x = np.round(np.arange(1.8, -STEP / 2, -STEP), 9)
    smooth = find_trip(x, 30e-6 * (0.2 + x), Sweep.planned("srrv", 1.8), stable)
    assert isinstance(smooth, NoFlip)
    sides = {stable: smooth, other: srrv_side(other, 0.610)}
    cell = combine("srrv", sides["bl"], sides["blc"])
    assert cell.status == "trip"
    assert cell.side == other
    assert cell.margin_mv == pytest.approx(1190.0, abs=1.0)


def test_srrv_fails_when_neither_side_flips():
    x = np.round(np.arange(1.8, -STEP / 2, -STEP), 9)
    sides = [find_trip(x, 30e-6 * (0.2 + x), Sweep.planned("srrv", 1.8), side) for side in ("bl", "blc")]
    cell = combine("srrv", *sides)
    assert cell.failed
    assert cell.status == "no_flip"


def test_combine_checks_sides_and_labels():
    bl = srrv_side("bl", 0.6)
    with pytest.raises(ValueError, match="carries side"):
        combine("srrv", bl, bl)
    x, y = srrv_curve()
    extracted = find_trip(x, y, Sweep.planned("srrv", 1.8), "blc", label="extracted")
    with pytest.raises(ValueError, match="labels"):
        combine("srrv", bl, extracted)


def test_garbled_file_fails():
    with pytest.raises(GarbledCurve):
        read_curve(CASES / "garbled_curve.dat")
    with pytest.raises(GarbledCurve):
        read_curve(CASES / "not_a_curve.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MissingCurve):
        read_curve(tmp_path / "absent.dat")


def test_truncated_file_fails():
    columns = read_curve(CASES / "truncated_srrv.dat", ["time", "v(vddc)", "force"])
    ramp = columns["time"] >= 1e-4
    with pytest.raises(TruncatedCurve):
        find_trip(columns["v(vddc)"][ramp], columns["force"][ramp], Sweep.planned("srrv", 1.8), "bl")
