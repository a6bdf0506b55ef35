"""Logic bench checker on synthetic traces"""

import numpy as np
import pytest

from bleta import logic_check
from bleta.logic_check import LINES, TraceError

VDD = 1.8
FORCE = 1.2
STEP_NS = 5.0
STEP_SPAN_NS = 3000.0


def schedule(addresses=range(32)):
    """Request changes: one per address, then a deselect"""
    steps = [(2000.0 + STEP_SPAN_NS * number, True, address) for number, address in enumerate(addresses)]
    steps.append((2000.0 + STEP_SPAN_NS * len(steps), False, 0))
    return steps


def trace(steps=None, dead_ns=400.0, busy_ns=500.0, made_ohms=1500.0, overlap_ns=0.0, made_ohms_of=None):
    """Columns of an ideal sequence, with knobs that plant one fault each"""
    steps = schedule() if steps is None else steps
    end_ns = steps[-1][0] + STEP_SPAN_NS
    time_ns = np.arange(0.0, end_ns, STEP_NS)
    count = time_ns.size
    columns = {"time": time_ns * 1e-9, "v(force)": np.full(count, FORCE)}
    select1 = np.zeros((32, count), bool)
    select2 = np.zeros((4, count), bool)
    busy = np.zeros(count, bool)
    enable = np.zeros(count, bool)
    address = np.zeros(count, int)
    stress = np.zeros(count, bool)
    bounds = [change for change, _, _ in steps[1:]] + [end_ns]

    # Selects, busy and stress of each step
    for (change, wanted, line), next_change in zip(steps, bounds):
        during = (time_ns >= change) & (time_ns < next_change)
        enable[during] = wanted
        address[during] = line
        busy[(time_ns >= change + 100) & (time_ns < change + 100 + busy_ns)] = True
        if wanted:
            made = change + 100 + dead_ns + 100
            until = next_change + 100 - overlap_ns
            select2[line // 8, (time_ns >= made - 100) & (time_ns < until)] = True
            select1[line, (time_ns >= made) & (time_ns < until)] = True
            stress[(time_ns >= change + 1200) & (time_ns < change + 2400)] = True

    # Lines: precharged to VDD, on the made path a divider, in stress at FORCE
    volts = np.full((32, count), VDD)
    amps = np.full((32, count), 1e-12)
    for line in range(32):
        on = select1[line] & select2[line // 8]
        ohms = made_ohms if made_ohms_of is None else made_ohms_of.get(LINES[line], made_ohms)
        volts[line, on] = FORCE + 0.1
        amps[line, on] = 0.1 / ohms
        held = on & stress
        volts[line, held] = FORCE
        amps[line, held] = 0.0

    for index, line in enumerate(LINES):
        columns[f"v({line})"] = volts[index]
        columns[f"i(vmeter_{line})"] = amps[index]
    for index in range(32):
        columns[f"v(sel1_{index})"] = select1[index] * VDD
    for group in range(4):
        columns[f"v(sel2_{group})"] = select2[group] * VDD
    columns["v(busy_m)"] = busy * VDD
    columns["v(en_m)"] = enable * VDD
    columns["v(stress_m)"] = stress * VDD
    columns["v(done_m)"] = (time_ns >= end_ns - 500) * VDD
    for bit in range(5):
        columns[f"v(addr{bit}_m)"] = ((address >> bit) & 1) * VDD
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.7e")


def test_clean_sequence_passes():
    result = logic_check.check(trace())
    print("\n".join(logic_check.report(result)))
    assert result.failures == []
    assert result.changes == 33
    assert len(result.lines_made) == 32
    assert result.dead_min_ns == pytest.approx(400.0, abs=STEP_NS)
    assert result.r_made_max_ohms == pytest.approx(1500.0)


def test_overlap_of_two_paths_fails():
    result = logic_check.check(trace(overlap_ns=-700.0))
    assert any("two paths" in message for message in result.failures)


def test_half_dead_time_fails():
    result = logic_check.check(trace(dead_ns=200.0, busy_ns=300.0))
    assert any("dead time" in message for message in result.failures)
    assert result.dead_min_ns == pytest.approx(200.0, abs=STEP_NS)


def test_busy_that_never_rises_fails():
    result = logic_check.check(trace(busy_ns=0.0))
    assert any("busy not high" in message for message in result.failures)


def test_high_path_resistance_fails():
    result = logic_check.check(trace(made_ohms=6000.0))
    assert any("kOhm" in message for message in result.failures)
    assert len(result.lines_made) == 0


@pytest.mark.parametrize("first, second", [(1200.0, 2000.0), (2000.0, 1200.0)])
def test_largest_made_resistance_in_both_orders(first, second):
    columns = trace(made_ohms_of={"bl0": first, "bl1": second})
    result = logic_check.check(columns)
    assert result.r_made_max_ohms == pytest.approx(2000.0)


def test_missing_line_is_a_failure():
    result = logic_check.check(trace(steps=schedule(range(31))))
    assert result.failures == ["no path to blc15 was made and read"]


def test_trace_file_round_trip(tmp_path):
    path = tmp_path / "trace.txt"
    write(path, trace())
    result = logic_check.check(logic_check.read_trace(path))
    assert result.failures == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(TraceError, match="not found"):
        logic_check.read_trace(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    columns = trace()
    del columns["v(busy_m)"]
    path = tmp_path / "trace.txt"
    write(path, columns)
    with pytest.raises(TraceError, match="lacks"):
        logic_check.read_trace(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "trace.txt"
    write(path, trace())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TraceError, match="not numeric"):
        logic_check.read_trace(path)


def test_unfinished_sequence_fails():
    columns = trace()
    columns["v(done_m)"] = np.zeros_like(columns["time"])
    with pytest.raises(TraceError, match="never finished"):
        logic_check.check(columns)
