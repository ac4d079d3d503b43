#!/usr/bin/env python3
"""Sequencer flow figures"""

import re
import sys
from pathlib import Path

PERIOD_NS = 1000.0
CORNERS = ("slow", "fast", "fast_hot")
DERATE = {"early": 0.95, "late": 1.05}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    """The blocks of an ORFS metrics report by title, such as 'report_checks -path_delay max'."""
    found = {}
    parts = re.split(r"(?m)^=+\n(\S+) (.+)\n-+\n", text)
    for index in range(1, len(parts) - 2, 3):
        found[parts[index + 1].strip()] = parts[index + 2]
    return found


def section(text, title):
    found = sections(text).get(title)
    if found is None or not found.strip():
        raise ReportError(f"the report has no '{title}' section")
    return found


def time_scale(units):
    """Nanoseconds in one unit of time, from the report_units block of a flow log."""
    match = re.search(r"(?m)^\s*time 1(ns|ps)\s*$", units)
    if not match:
        raise ReportError("the flow log gives no time unit of 1ns or 1ps")
    return {"ns": 1.0, "ps": 1e-3}[match[1]]


def path_slacks(body):
    """Slacks of every path in a report_checks block, in order."""
    slacks = []
    for value, status in re.findall(rf"(?m)^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", body):
        slack = float(value)
        if (status == "VIOLATED") != (slack < 0):
            raise ReportError(f"a slack of {value} is marked {status}")
        slacks.append(slack)
    if len(slacks) != len(re.findall(r"(?m)^Startpoint: ", body)) or not slacks:
        raise ReportError("a path in the report has no slack line")
    return slacks


def capture_edges(body):
    """Times of the capturing clock edges that lie after zero, one for each clocked path."""
    edges = re.findall(rf"(?m)^\s*({NUMBER})\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)\s*$", body)
    return [float(time) for _, time in edges if float(time) > 0]


def timing(report, units):
    """Worst setup and hold slack in ns, from the final report and the flow log that gives its units."""
    scale = time_scale(units)
    setup_paths = section(report, "report_checks -path_delay max")
    hold_paths = section(report, "report_checks -path_delay min")

    # Hold the printed period to the clock's, which catches a report in other units
    edges = [time * scale for time in capture_edges(setup_paths)]
    if not edges:
        raise ReportError("no setup path in the report is captured by the clock")
    for edge in edges:
        if abs(edge - PERIOD_NS) > 0.01:
            raise ReportError(f"a setup path is captured at {edge:g} ns, not at the {PERIOD_NS:g} ns period")

    setup = min(path_slacks(setup_paths)) * scale
    hold = min(path_slacks(hold_paths)) * scale

    # Check the worst setup slack against the flow's own summary
    worst = re.search(rf"(?m)^worst slack max ({NUMBER})\s*$", section(report, "report_worst_slack"))
    if not worst:
        raise ReportError("the report_worst_slack section has no 'worst slack max' line")
    if abs(float(worst[1]) * scale - setup) > 0.011:
        raise ReportError(f"the worst setup slack {worst[1]} disagrees with the paths' {setup:g}")
    return setup, hold


def leakage_nw(report, corners=CORNERS):
    """Leakage of the whole block in nW at each corner of the power report."""
    body = section(report, "report_power")
    found = {}
    for corner, table in re.findall(r"(?ms)^Corner: (\S+)\s*\n(.*?)(?=^Corner: |\Z)", body):
        if not re.search(r"(?m)Power \(Watts\)\s*$", table):
            raise ReportError(f"the power table of corner {corner} is not in Watts")
        total = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", table)
        if not total:
            raise ReportError(f"the power table of corner {corner} has no Total line")
        found[corner] = float(total[3]) * 1e9
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"the power report has no table for {', '.join(missing)}")
    return found


def derate(sdc):
    """Early and late timing derates that the final constraints set on every corner."""
    found = {}
    for side, value in re.findall(rf"(?m)^set_timing_derate -(early|late) ({NUMBER})\s*$", sdc):
        if side in found:
            raise ReportError(f"the final constraints set the {side} derate twice")
        found[side] = float(value)
    for side, wanted in DERATE.items():
        if side not in found:
            raise ReportError(f"the final constraints set no {side} derate on every corner")
        if abs(found[side] - wanted) > 1e-6:
            raise ReportError(f"the {side} derate is {found[side]:g}, not {wanted:g}")
    return found


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, counted in its log and its DRC report, and by its antenna check."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise ReportError("the routing log has no final violation count")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    antenna = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", route_log)
    if not antenna:
        raise ReportError("the routing log has no antenna check")
    return max(int(counts[-1]), listed) + int(antenna[-1])


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(work):
    reports = work / "reports/sky130hd/pocwake_seq/base"
    logs = work / "logs/sky130hd/pocwake_seq/base"
    results = work / "results/sky130hd/pocwake_seq/base"
    try:
        derates = derate(read(results / "6_final.sdc"))
        final = read(reports / "6_finish.rpt")
        setup, hold = timing(final, read(logs / "2_1_floorplan.log"))
        leakage = leakage_nw(final)
        violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    except ReportError as error:
        sys.exit(f"cannot read the flow's reports: {error}")

    # Print the figures
    print(f"derate: early {derates['early']:g} and late {derates['late']:g} on {', '.join(leakage)}")
    for corner, value in leakage.items():
        print(f"leakage_{corner}_nw = {value:.1f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"leakage_nw = {max(leakage.values()):.1f}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build/flow")
