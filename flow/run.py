#!/usr/bin/env python3
# Select logic through the stock flow

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ("bleta_select", "array_ctrl")
PLATFORM = "sky130hd"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, tag, pattern, what, path):
    """The count on the last line of a message tag, which must read in full."""
    lines = [line.strip() for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"{path} has no line for {what}")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise FlowError(f"{path} has an unreadable line for {what}: {lines[-1]}")
    return int(match.group(1))


def route_drc_violations(drc_report, route_log):
    """Violations of the final detailed route, from its report, checked against the router's own total."""
    report = read_report(drc_report)
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    stray = [line for line in report.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox|congestion information:)", line)]
    if stray:
        raise FlowError(f"{drc_report} has an unreadable line: {stray[0].strip()}")

    log = read_report(route_log)
    total = last_count(log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "the route violations",
                       route_log)
    if total != listed:
        raise FlowError(f"{drc_report} lists {listed} violations where the router counted {total}")
    return total


def antenna_violations(route_log):
    """Pins that break the antenna rule in the check after the final route."""
    log = read_report(route_log)
    return last_count(log, "ANT-0001", r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "the antenna check", route_log)


def electrical_violations(finish_report):
    """Slew, fanout and capacitance violators in the flow's final report."""
    report = read_report(finish_report)
    total = 0
    for kind in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {kind} violation count (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{finish_report} has {len(found)} lines for max {kind} violations, not one")
        if not found[0].isdigit():
            raise FlowError(f"{finish_report} gives max {kind} violations as {found[0]!r}")
        total += int(found[0])
    return total


def worst_slacks(sta_report):
    """Setup and hold slack in ns from a report of sta.tcl. Any other line, such as an unconstrained endpoint, fails."""
    report = read_report(sta_report)
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{sta_report} has an unexpected line: {line.strip()}")
        side, text = match.groups()
        if side in slacks:
            raise FlowError(f"{sta_report} gives the {side} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{sta_report} gives the {side} slack as {text!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{sta_report} gives the {side} slack as {text}, so nothing was timed")
        slacks[side] = value
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"{sta_report} has no {side} slack")
    return slacks["max"], slacks["min"]


def flow_variable(config, work, name):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"print-{name}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or not match.group(1).strip():
        raise FlowError(f"the flow gives no {name} for {config}")
    return match.group(1).split()


def run_logged(command, cwd, env, log, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log}")


def run_design(design, build, env):
    config = ROOT / "flow" / design / "config.mk"
    work = build / design
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the stock flow to the final layout
    progress(f"{design}: running the flow in {work}")
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]
    run_logged(command, work, env, work / "flow.log", f"the flow of {design}")

    results = work / "results" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"

    # Count the violations of the final layout. These are the DRC violations left after the detailed router's
    # last iteration, the antenna pins of the check after it, and the slew, fanout and capacitance violators of
    # the flow's final report. Setup and hold misses are left to the slack figures.
    drc = route_drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    antennas = antenna_violations(logs / "5_2_route.log")
    electrical = electrical_violations(reports / "6_finish.rpt")
    progress(f"{design}: {drc} route DRC, {antennas} antenna and {electrical} slew, fanout or capacitance violations")

    # Time the routed design at each corner alone
    slacks = []
    for corner in flow_variable(config, work, "CORNERS"):
        libraries = flow_variable(config, work, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise FlowError(f"{design} has {len(libraries)} Liberty files at {corner}, where sta.tcl reads one")
        report = work / f"sta_{corner}.rpt"
        report.unlink(missing_ok=True)
        sta_env = dict(env, BLETA_LIB=libraries[0], BLETA_ODB=str(results / "6_final.odb"),
                       BLETA_SPEF=str(results / "6_final.spef"), BLETA_SDC=str(SDC), BLETA_REPORT=str(report))
        progress(f"{design}: timing at {corner}")
        run_logged(["openroad", "-no_init", "-exit", str(STA_SCRIPT)], work, sta_env, work / f"sta_{corner}.log",
                   f"timing of {design} at {corner}")
        setup, hold = worst_slacks(report)
        progress(f"{design}: {corner} setup slack {setup} ns, hold slack {hold} ns")
        slacks.append((setup, hold))

    return drc + antennas + electrical, slacks


def summarize(designs):
    """Total violations and the worst setup and hold slack over designs, each timed at two corners or more."""
    if not designs:
        raise FlowError("no design was run")
    violations, setups, holds = 0, [], []
    for name, (count, slacks) in designs.items():
        if len(slacks) < 2:
            raise FlowError(f"{name} was timed at {len(slacks)} corner, where slow and fast are needed")
        violations += count
        setups += [setup for setup, _ in slacks]
        holds += [hold for _, hold in slacks]
    return violations, min(setups), min(holds)


def main():
    parser = argparse.ArgumentParser(description="Run the select logic through the stock OpenROAD flow and time it")
    parser.add_argument("--build", default=str(ROOT / "build" / "flow"), help="folder for the flow's work")
    parser.add_argument("--design", choices=DESIGNS, action="append", help="one design only (default: all)")
    arguments = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")

    # Keep the flow on one core and yosys-abc on a short temporary path
    env = dict(os.environ, NUM_CORES="1", TMPDIR="/tmp")
    build = Path(arguments.build).resolve()

    designs = {design: run_design(design, build, env) for design in arguments.design or DESIGNS}
    violations, setup, hold = summarize(designs)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
