"""Flow report parsers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 22.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 6 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
Design area 2992 um^2 53% utilization.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.2, 4.5 ) - ( 10.4, 4.6 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/clk
	congestion information: 4
	bbox = ( 2.1, 8.0 ) - ( 2.3, 8.1 ) on Layer met2
violation type: Short
	srcs: net3 _PIN_
	bbox = ( 5.0, 5.0 ) - ( 5.1, 5.1 ) on Layer li1
"""

FINISH_REPORT = """\
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 2

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 5

==========================================================================
finish setup_violation_count
--------------------------------------------------------------------------
setup violation count 40
"""

STA_REPORT = "worst slack max 65.9153\nworst slack min 0.6953\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_route_drc_counts_the_final_route(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", DRC_REPORT)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG)
    assert flow.route_drc_violations(report, log) == 3


def test_clean_route_gives_zero(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.replace("= 3.", "= 0."))
    assert flow.route_drc_violations(report, log) == 0


def test_route_drc_disagreeing_with_router_fails(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", DRC_REPORT)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.replace("= 3.", "= 6."))
    with pytest.raises(flow.FlowError, match="counted 6"):
        flow.route_drc_violations(report, log)


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "5_2_route.log"])
def test_missing_route_report_fails(tmp_path, missing):
    report = write(tmp_path, "5_route_drc.rpt", DRC_REPORT)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG)
    (tmp_path / missing).unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.route_drc_violations(report, log)


def test_garbled_route_reports_fail(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", DRC_REPORT + "violations: many\n")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG)
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.route_drc_violations(report, log)

    report = write(tmp_path, "5_route_drc.rpt", DRC_REPORT)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.replace("= 3.", "= three."))
    with pytest.raises(flow.FlowError, match="unreadable line for the route violations"):
        flow.route_drc_violations(report, log)


def test_antennas_from_the_last_check(tmp_path):
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG)
    assert flow.antenna_violations(log) == 2


def test_missing_or_garbled_antenna_check_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.antenna_violations(tmp_path / "5_2_route.log")

    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.replace("Found 2 pin", "Found two pin"))
    with pytest.raises(flow.FlowError, match="unreadable line for the antenna check"):
        flow.antenna_violations(log)

    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.replace("ANT-0001", "ANT-0009"))
    with pytest.raises(flow.FlowError, match="no line for the antenna check"):
        flow.antenna_violations(log)


def test_electrical_violations_add_up(tmp_path):
    report = write(tmp_path, "6_finish.rpt", FINISH_REPORT)
    assert flow.electrical_violations(report) == 7


def test_missing_or_garbled_finish_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.electrical_violations(tmp_path / "6_finish.rpt")

    report = write(tmp_path, "6_finish.rpt", FINISH_REPORT.replace("max cap violation count 5", "max cap violation count 5e0"))
    with pytest.raises(flow.FlowError, match="max cap violations as"):
        flow.electrical_violations(report)

    report = write(tmp_path, "6_finish.rpt", FINISH_REPORT.replace("max fanout violation count 0\n", ""))
    with pytest.raises(flow.FlowError, match="0 lines for max fanout"):
        flow.electrical_violations(report)


def test_worst_slacks_keep_setup_and_hold_apart(tmp_path):
    report = write(tmp_path, "sta_slow.rpt", STA_REPORT)
    assert flow.worst_slacks(report) == (65.9153, 0.6953)

    report = write(tmp_path, "sta_fast.rpt", "worst slack min -0.0412\nworst slack max 70.5\n")
    assert flow.worst_slacks(report) == (70.5, -0.0412)


def test_missing_sta_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.worst_slacks(tmp_path / "sta_slow.rpt")


@pytest.mark.parametrize("text, message", [
    ("worst slack max 65.91.53\nworst slack min 0.6953\n", "max slack as"),
    ("worst slack max INF\nworst slack min INF\n", "nothing was timed"),
    ("worst slack max 65.9153\n", "no min slack"),
    ("", "no max slack"),
    (STA_REPORT + "Warning: There are 3 unconstrained endpoints.\n", "unexpected line"),
    (STA_REPORT + "worst slack min 0.5\n", "min slack twice"),
])
def test_garbled_sta_report_fails(tmp_path, text, message):
    report = write(tmp_path, "sta_slow.rpt", text)
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(report)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    designs = {
        "bleta_select": (2, [(65.9, 0.70), (70.1, 0.31)][::order]),
        "array_ctrl": (3, [(12.5, 0.45), (80.0, 0.90)][::order]),
    }
    assert flow.summarize(dict(list(designs.items())[::order])) == (5, 12.5, 0.31)


def test_summary_needs_two_corners_for_every_design():
    with pytest.raises(flow.FlowError, match="timed at 1 corner"):
        flow.summarize({"bleta_select": (0, [(65.9, 0.7)])})
    with pytest.raises(flow.FlowError, match="no design"):
        flow.summarize({})
