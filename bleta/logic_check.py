"""Select sequence checks on a logic bench trace"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LINES = [f"bl{column}" for column in range(16)] + [f"blc{column}" for column in range(16)]
MONITORS = ["busy", "done", "en", "stress"] + [f"addr{bit}" for bit in range(5)]

OFF_OHMS = 1e6
MADE_OHMS = 3e3
MEASURABLE_VOLTS = 0.02
HELD_VOLTS = 0.01


class TraceError(Exception):
    pass


@dataclass
class Timing:
    vdd: float = 1.8
    clock_ns: float = 100.0
    dead_cycles: int = 4
    start_ns: float = 1500.0
    edge_tolerance_ns: float = 10.0

    @property
    def dead_ns(self):
        return self.dead_cycles * self.clock_ns


@dataclass
class Result:
    failures: list = field(default_factory=list)
    changes: int = 0
    stresses: int = 0
    lines_made: set = field(default_factory=set)
    dead_min_ns: float = float("inf")
    path_gap_min_ns: float = float("inf")
    r_made_max_ohms: float = 0.0

    def fail(self, message):
        self.failures.append(message)


def required_columns():
    names = ["time", "v(force)"]
    names += [f"v({line})" for line in LINES] + [f"i(vmeter_{line})" for line in LINES]
    names += [f"v(sel1_{index})" for index in range(32)] + [f"v(sel2_{group})" for group in range(4)]
    names += [f"v({name}_m)" for name in MONITORS]
    return names


def read_trace(path):
    """Columns of the wrdata trace, checked for names, numbers and a rising time"""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"trace {path} not found")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise TraceError(f"trace {path} is empty")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TraceError(f"trace {path} is not numeric: {error}") from None
    if table.shape[0] < 2:
        raise TraceError(f"trace {path} has fewer than two rows")
    if table.shape[1] != len(names):
        raise TraceError(f"trace {path} has {table.shape[1]} columns under {len(names)} names")
    columns = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required_columns() if name not in columns]
    if missing:
        raise TraceError(f"trace {path} lacks {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    if not np.all(np.isfinite(table)):
        raise TraceError(f"trace {path} holds a value that is not finite")
    if np.any(np.diff(columns["time"]) < 0):
        raise TraceError(f"trace {path} has a time that falls")
    return columns


def crossings(time, wave, level):
    """Rise and fall times of a wave through a level, by linear interpolation"""
    above = wave > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for step in steps:
        span = wave[step + 1] - wave[step]
        moment = time[step] + (level - wave[step]) / span * (time[step + 1] - time[step])
        (rises if above[step + 1] else falls).append(moment)
    return np.array(rises), np.array(falls)


def runs(time, flags):
    """Start and end times of each stretch where flags hold"""
    edges = np.diff(flags.astype(int))
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if flags[0]:
        starts.insert(0, time[0])
    if flags[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def check(columns, timing=Timing()):
    """Break-before-make, dead time, busy flag and made path over the whole trace"""
    result = Result()
    time = columns["time"]
    ns = 1e-9
    half = timing.vdd / 2
    active = time >= timing.start_ns * ns
    force = columns["v(force)"]

    # Conductance of each line, where its voltage across the path can be read
    volts = np.array([columns[f"v({line})"] - force for line in LINES])
    amps = np.array([columns[f"i(vmeter_{line})"] for line in LINES])
    measurable = np.abs(volts) >= MEASURABLE_VOLTS
    ohms = np.where(measurable, np.abs(volts) / np.maximum(np.abs(amps), 1e-18), np.nan)
    conducting = measurable & (ohms < OFF_OHMS)

    digital = {name: columns[f"v({name}_m)"] > half for name in MONITORS}
    address = sum((digital[f"addr{bit}"].astype(int) << bit) for bit in range(5))
    request = np.where(digital["en"], address, -1)

    if not np.any(digital["done"]):
        raise TraceError("the sequencer never finished its steps")

    # Break before make
    overlap = active & (conducting.sum(axis=0) > 1)
    for start, end in runs(time, overlap):
        lines = sorted({LINES[k] for k in np.nonzero(conducting[:, (time >= start) & (time <= end)].any(axis=1))[0]})
        result.fail(f"two paths below {OFF_OHMS / 1e6:.0f} MOhm from {start / ns:.1f} to {end / ns:.1f} ns: {' '.join(lines)}")

    # Dead time at the selects
    for level, names in (("sel1", [f"sel1_{index}" for index in range(32)]),
                         ("sel2", [f"sel2_{group}" for group in range(4)])):
        edges = [crossings(time, columns[f"v({name})"], half) for name in names]
        falls = np.sort(np.concatenate([falling for _, falling in edges]))
        for name, (rising, _) in zip(names, edges):
            for moment in rising[rising >= timing.start_ns * ns]:
                earlier = falls[falls < moment]
                if earlier.size == 0:
                    continue
                gap = (moment - earlier[-1]) / ns
                result.dead_min_ns = min(result.dead_min_ns, gap)
                if gap < timing.dead_ns - timing.edge_tolerance_ns:
                    result.fail(f"{name} rose {gap:.1f} ns after the last {level} fell, under the {timing.dead_ns:.0f} ns dead time")

    # Gap between an old path and the next one
    path_runs = [runs(time, conducting[k] & active) for k in range(len(LINES))]
    ends = sorted((end, k) for k, spans in enumerate(path_runs) for _, end in spans)
    for k, spans in enumerate(path_runs):
        for start, _ in spans:
            before = [end for end, other in ends if end <= start and other != k]
            if before:
                result.path_gap_min_ns = min(result.path_gap_min_ns, (start - before[-1]) / ns)

    # Busy flag around each request change
    change_steps = np.nonzero(active[1:] & (request[1:] != request[:-1]))[0] + 1
    busy_rises, busy_falls = crossings(time, columns["v(busy_m)"], half)
    result.changes = len(change_steps)
    for step in change_steps:
        moment = time[step]
        wanted = request[step]
        later_changes = time[change_steps][time[change_steps] > moment]
        next_change = later_changes[0] if later_changes.size else time[-1]
        rose = busy_rises[(busy_rises >= moment) & (busy_rises <= moment + 1.5 * timing.clock_ns * ns)]
        if rose.size == 0 and not np.interp(moment + 1.5 * timing.clock_ns * ns, time, digital["busy"].astype(float)) > 0.5:
            result.fail(f"busy not high 1.5 clocks after the request changed at {moment / ns:.1f} ns")
            continue
        fell = busy_falls[(busy_falls > moment) & (busy_falls <= next_change)]
        if fell.size == 0:
            if next_change - moment > (timing.dead_cycles + 4) * timing.clock_ns * ns:
                result.fail(f"busy still high {((next_change - moment) / ns):.0f} ns after the request changed at {moment / ns:.1f} ns")
            continue
        free = fell[-1]
        if free - moment > (timing.dead_cycles + 4) * timing.clock_ns * ns:
            result.fail(f"busy fell {((free - moment) / ns):.0f} ns after the request changed at {moment / ns:.1f} ns")
        broken = (time >= moment + 2 * timing.clock_ns * ns) & (time < free)
        if np.any(conducting[:, broken]):
            result.fail(f"a path conducts while busy after the request change at {moment / ns:.1f} ns")
        made = (time >= free + 3 * timing.clock_ns * ns) & (time < next_change)
        others = [k for k in range(len(LINES)) if k != wanted]
        if np.any(conducting[others][:, made & measurable[others].any(axis=0)]):
            result.fail(f"a line other than the addressed one conducts after busy fell at {free / ns:.1f} ns")
        if wanted < 0:
            continue
        window = (time >= free + 3 * timing.clock_ns * ns) & (time < next_change) & ~digital["stress"]
        window &= measurable[wanted]
        if not np.any(window):
            result.fail(f"no reading of line {LINES[wanted]} after busy fell at {free / ns:.1f} ns")
            continue
        worst = np.nanmax(ohms[wanted][window])
        result.r_made_max_ohms = max(result.r_made_max_ohms, worst)
        if worst >= MADE_OHMS:
            result.fail(f"path to {LINES[wanted]} reads {worst / 1e3:.2f} kOhm after busy fell at {free / ns:.1f} ns")
        else:
            result.lines_made.add(LINES[wanted])

    # Line held at FORCE through the made path at the end of each stress
    for start, end in runs(time, digital["stress"] & active):
        result.stresses += 1
        last = np.nonzero(digital["stress"] & (time < end))[0][-1]
        wanted = int(request[last])
        if wanted < 0:
            result.fail(f"stress at {start / ns:.1f} ns with no path requested")
            continue
        level = np.array([columns[f"v({line})"][last] for line in LINES])
        held = abs(level[wanted] - force[last])
        if held > HELD_VOLTS:
            result.fail(f"{LINES[wanted]} is {held * 1e3:.1f} mV from FORCE at the end of the stress at {start / ns:.1f} ns")
        precharged = [LINES[k] for k in range(len(LINES)) if k != wanted and level[k] < timing.vdd - 0.05]
        if precharged:
            result.fail(f"lines left without precharge in the stress at {start / ns:.1f} ns: {' '.join(precharged)}")

    # Every line made once
    for line in LINES:
        if line not in result.lines_made:
            result.fail(f"no path to {line} was made and read")

    if result.changes == 0 or result.stresses == 0:
        raise TraceError("the trace holds no request change or no stress, so nothing was checked")
    return result


def report(result):
    """Printed figures of the bench"""
    lines = [f"logic_check: {message}" for message in result.failures]
    lines += [
        f"changes = {result.changes}",
        f"stresses = {result.stresses}",
        f"lines_made = {len(result.lines_made)}",
        f"dead_min_ns = {result.dead_min_ns:.1f}",
        f"path_gap_min_ns = {result.path_gap_min_ns:.1f}",
        f"r_made_max_kohm = {result.r_made_max_ohms / 1e3:.3f}",
        f"failures = {len(result.failures)}",
    ]
    return lines
