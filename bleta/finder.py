"""Trip point finder"""

from dataclasses import dataclass, field

import numpy as np

LABELS = ("schematic", "extracted", "model")
METRICS = ("srrv", "wwtv")
SIDES = ("bl", "blc")

# A drop loses a tenth of the current within one step span (max_step) and
# falls five times faster than the curve does within eight spans around it.
DROP_FRACTION = 0.1
STEP_RATIO = 5.0
CONTEXT = 8

# curve sanity limits
FLAT_FLOOR = 1e-9
FLAT_RELATIVE = 1e-3
MIN_POINTS = 20
END_TOLERANCE = 1e-4

# A sweep stopped after its cell flipped must run on this many step spans past the trip. The
# bench runs on for 100 mV, 50 SRRV or 25 WWTV spans; 20 still shows the curve flat after the
# drop, and a file cut sooner is refused.
STOPPED_SPANS = 20


class CurveError(ValueError):
    """A curve that cannot give a trip point or a clean no-flip."""


class GarbledCurve(CurveError):
    pass


class TruncatedCurve(CurveError):
    pass


class FlatCurve(CurveError):
    pass


@dataclass(frozen=True)
class Sweep:
    metric: str
    vdd: float
    start: float
    end: float
    max_step: float = 0.005

    def __post_init__(self):
        check_metric(self.metric)
        if not self.vdd > 0:
            raise ValueError(f"vdd must be positive, got {self.vdd}")
        if self.start == self.end:
            raise ValueError("a sweep needs distinct start and end")
        if not self.max_step > 0:
            raise ValueError(f"max_step must be positive, got {self.max_step}")

    @classmethod
    def planned(cls, metric, vdd, srrv_end=0.0, max_step=0.005):
        check_metric(metric)
        if metric == "srrv":
            return cls(metric, vdd, vdd, srrv_end, max_step)
        return cls(metric, vdd, 0.0, vdd, max_step)

    @property
    def direction(self):
        return 1.0 if self.end > self.start else -1.0


@dataclass(frozen=True)
class Trip:
    metric: str
    side: str
    label: str
    supply: float
    margin: float

    @property
    def margin_mv(self):
        return self.margin * 1e3

    def describe(self):
        return (f"{self.metric} {self.side}: trip at {self.supply:.4f} V, "
                f"{self.margin_mv:.1f} mV ({self.label})")


@dataclass(frozen=True)
class NoFlip:
    metric: str
    side: str
    label: str
    supply_end: float

    def describe(self):
        direction = "down" if self.metric == "srrv" else "up"
        return (f"{self.metric} {self.side}: no flip on this side {direction} to "
                f"{self.supply_end:.4f} V ({self.label})")


@dataclass(frozen=True)
class CellResult:
    metric: str
    label: str
    status: str
    sides: dict = field(compare=False)
    side: str | None = None
    margin: float | None = None
    failing_sides: tuple = ()

    @property
    def margin_mv(self):
        return None if self.margin is None else self.margin * 1e3

    @property
    def write_failure(self):
        return self.status == "write_failure"

    @property
    def failed(self):
        return self.status != "trip"

    def describe(self):
        if self.status == "trip":
            return f"{self.metric} = {self.margin_mv:.1f} mV on {self.side} ({self.label})"
        if self.status == "write_failure":
            sides = " ".join(self.failing_sides)
            return f"wwtv write failure on {sides} ({self.label})"
        return f"srrv failed: no flip on either side ({self.label})"


def check_metric(metric):
    if metric not in METRICS:
        raise ValueError(f"unknown metric {metric!r}; valid: {', '.join(METRICS)}")


def check_side(side):
    if side not in SIDES:
        raise ValueError(f"unknown side {side!r}; valid: {', '.join(SIDES)}")


def check_label(label):
    if label not in LABELS:
        raise ValueError(f"unknown label {label!r}; valid: {', '.join(LABELS)}")


def validate(x, y, sweep, stopped=False):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise GarbledCurve(f"curve is not numeric: {error}") from None
    if x.ndim != 1 or y.ndim != 1 or x.shape != y.shape:
        raise GarbledCurve(f"x and y must be equal 1-D arrays, got {x.shape} and {y.shape}")
    if x.size < MIN_POINTS:
        raise TruncatedCurve(f"curve has {x.size} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TruncatedCurve("curve holds NaN or infinite values")

    steps = np.diff(x) * sweep.direction
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise TruncatedCurve(f"swept supply is not monotonic at point {bad + 1} ({x[bad + 1]:.6g} V)")
    if abs(x[0] - sweep.start) > END_TOLERANCE:
        raise TruncatedCurve(f"sweep starts at {x[0]:.6g} V, planned {sweep.start:.6g} V")
    if not stopped and abs(x[-1] - sweep.end) > END_TOLERANCE:
        raise TruncatedCurve(f"sweep stops at {x[-1]:.6g} V before its planned end {sweep.end:.6g} V")
    if stopped and (x[-1] - sweep.end) * sweep.direction > -END_TOLERANCE:
        raise TruncatedCurve(f"sweep marked as stopped early runs to its planned end {sweep.end:.6g} V")

    span = float(np.ptp(y))
    if span <= max(FLAT_FLOOR, FLAT_RELATIVE * float(np.max(np.abs(y)))):
        raise FlatCurve(f"force current is flat ({span:.3g} A peak to peak); no cell on the path")
    if float(np.max(y)) <= 0:
        raise GarbledCurve("force current is never positive; the current sign or the cell state is wrong")
    return x, y


def find_drop(x, y, span):
    """Index of the steepest step of the first sudden fall in y, or None."""
    progress = np.abs(x - x[0])
    ends = np.searchsorted(progress, progress + span * (1 + 1e-9), side="right") - 1
    ends = np.clip(np.maximum(ends, np.arange(len(y)) + 1), 0, len(y) - 1)
    falls = y - y[ends]
    floor = max(FLAT_FLOOR, FLAT_RELATIVE * float(np.max(np.abs(y))))

    for k in np.flatnonzero(falls[:-1] > floor):
        if falls[k] < DROP_FRACTION * abs(y[k]):
            continue
        distance = np.abs(progress - progress[k])
        context = (distance > span * (1 + 1e-9)) & (distance <= CONTEXT * span)
        scale = float(np.median(np.abs(falls[context]))) if np.any(context) else 0.0
        if falls[k] >= STEP_RATIO * scale:
            steps = y[k:ends[k]] - y[k + 1:ends[k] + 1]
            return int(k + np.argmax(steps))
    return None


def find_trip(x, y, sweep, side, label="schematic", stopped=False):
    """Trip or no-flip of one swept curve. A stopped curve ended early on purpose, after its cell
    flipped, and must hold a trip with STOPPED_SPANS step spans of curve after it."""
    check_side(side)
    check_label(label)
    x, y = validate(x, y, sweep, stopped)
    k = find_drop(x, y, sweep.max_step)
    if k is None:
        if stopped:
            raise TruncatedCurve(f"sweep stopped at {x[-1]:.6g} V with no trip before it")
        return NoFlip(sweep.metric, side, label, float(x[-1]))
    run_on = abs(x[-1] - x[k + 1])
    if stopped and run_on < STOPPED_SPANS * sweep.max_step:
        raise TruncatedCurve(f"sweep stopped {run_on * 1e3:.1f} mV past its trip, short of "
                             f"{STOPPED_SPANS * sweep.max_step * 1e3:.0f} mV")

    # Report the midpoint of the step, so the error is half a step.
    step = abs(x[k + 1] - x[k])
    if step > sweep.max_step * (1 + 1e-6):
        raise CurveError(f"sweep step {step * 1e3:.2f} mV at the trip is coarser than "
                         f"{sweep.max_step * 1e3:.2f} mV")
    supply = 0.5 * (x[k] + x[k + 1])
    return Trip(sweep.metric, side, label, float(supply), float(sweep.vdd - supply))


def combine(metric, bl, blc):
    check_metric(metric)
    for result, side in ((bl, "bl"), (blc, "blc")):
        if not isinstance(result, (Trip, NoFlip)):
            raise TypeError(f"side {side} result must be a Trip or NoFlip, got {type(result).__name__}")
        if result.side != side:
            raise ValueError(f"result for side {side} carries side {result.side}")
        if result.metric != metric:
            raise ValueError(f"result for side {side} is {result.metric}, not {metric}")
    if bl.label != blc.label:
        raise ValueError(f"sides carry different labels: {bl.label} and {blc.label}")

    sides = {"bl": bl, "blc": blc}
    trips = [r for r in (bl, blc) if isinstance(r, Trip)]
    no_flips = tuple(r.side for r in (bl, blc) if isinstance(r, NoFlip))

    # A WWTV side that never flips up to VWL = VDD is a write failure.
    if metric == "wwtv" and no_flips:
        return CellResult(metric, bl.label, "write_failure", sides, failing_sides=no_flips)

    # An SRRV side that never flips is the more stable one.
    if not trips:
        return CellResult(metric, bl.label, "no_flip", sides, failing_sides=no_flips)
    weakest = min(trips, key=lambda r: r.margin)
    return CellResult(metric, bl.label, "trip", sides, weakest.side, weakest.margin)
