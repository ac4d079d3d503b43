# Sequencer flow report parser

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

FINISH = (CASES / "flow_finish.rpt").read_text()
UNITS = (CASES / "flow_units.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
FINAL_SDC = (CASES / "flow_final.sdc").read_text()
LEAKAGE = {"slow": 467.0, "fast": 30.4, "fast_hot": 871.0}


def replace_section(text, title, change):
    body = report.sections(text)[title]
    return text.replace(body, change(body))


def swap_paths(body):
    paths = re.split(r"(?m)(?=^Startpoint: )", body)
    return paths[0] + "".join(reversed(paths[1:]))


def scaled(body, factor):
    """The block with every number that has two decimals multiplied, as a report in other units would print it."""
    return re.sub(r"-?\d+\.\d\d\b", lambda match: f"{float(match[0]) * factor:.2f}", body)


# Known answers
def test_known_report():
    assert report.timing(FINISH, UNITS) == pytest.approx((19.01, 0.10), abs=1e-9)
    assert report.leakage_nw(FINISH) == pytest.approx(LEAKAGE)
    assert report.derate(FINAL_SDC) == pytest.approx({"early": 0.95, "late": 1.05})


def test_route_counts_the_last_iteration():
    assert report.route_violations(ROUTE, "") == 0
    assert report.route_violations(ROUTE.replace("= 0.", "= 3."), "") == 3


def test_route_adds_antenna_and_listed_violations():
    antenna = ROUTE.replace("Found 0 net violations", "Found 2 net violations")
    assert report.route_violations(antenna, "") == 2
    listed = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n"
    assert report.route_violations(ROUTE, listed) == 2


# Worst of unequal values, in both orders
@pytest.mark.parametrize("swap", [False, True])
def test_setup_takes_the_worst_path(swap):
    finish = replace_section(FINISH, "report_checks -path_delay max", swap_paths) if swap else FINISH
    assert report.timing(finish, UNITS)[0] == pytest.approx(19.01)

    # Make the clocked path the worse one
    worse = finish.replace("797.70   slack", "5.00   slack").replace("worst slack max 19.01", "worst slack max 5.00")
    assert report.timing(worse, UNITS)[0] == pytest.approx(5.00)


@pytest.mark.parametrize("swap", [False, True])
def test_hold_takes_the_worst_path(swap):
    second = report.sections(FINISH)["report_checks -path_delay min"].replace("0.10   slack", "0.70   slack")
    finish = replace_section(FINISH, "report_checks -path_delay min", lambda body: body + second)
    if swap:
        finish = replace_section(finish, "report_checks -path_delay min", swap_paths)
    assert report.timing(finish, UNITS)[1] == pytest.approx(0.10)


@pytest.mark.parametrize("swap", [False, True])
def test_leakage_takes_each_corner(swap):
    finish = FINISH
    if swap:
        body = report.sections(FINISH)["report_power"]
        head, *tables = re.split(r"(?m)(?=^Corner: )", body)
        finish = FINISH.replace(body, head + "".join(reversed(tables)))
    leakage = report.leakage_nw(finish)
    assert leakage == pytest.approx(LEAKAGE)
    assert max(leakage.values()) == pytest.approx(871.0)


# Signs
def test_negative_slack_keeps_its_sign():
    finish = FINISH.replace("0.10   slack (MET)", "-0.25   slack (VIOLATED)")
    assert report.timing(finish, UNITS)[1] == pytest.approx(-0.25)

    finish = FINISH.replace("19.01   slack (MET)", "-1.50   slack (VIOLATED)").replace("max 19.01", "max -1.50")
    assert report.timing(finish, UNITS)[0] == pytest.approx(-1.50)


def test_status_that_contradicts_the_sign_fails():
    with pytest.raises(report.ReportError):
        report.timing(FINISH.replace("0.10   slack (MET)", "0.10   slack (VIOLATED)"), UNITS)


# Units
def test_report_in_picoseconds_read_as_nanoseconds_fails():
    finish = replace_section(FINISH, "report_checks -path_delay max", lambda body: scaled(body, 1000))
    with pytest.raises(report.ReportError, match="period"):
        report.timing(finish, UNITS)


def test_unit_line_that_disagrees_with_the_numbers_fails():
    with pytest.raises(report.ReportError, match="period"):
        report.timing(FINISH, UNITS.replace("time 1ns", "time 1ps"))


def test_report_in_picoseconds_with_its_unit_converts():
    finish = FINISH
    for title in ("report_checks -path_delay max", "report_checks -path_delay min", "report_worst_slack"):
        finish = replace_section(finish, title, lambda body: scaled(body, 1000))
    assert report.timing(finish, UNITS.replace("time 1ns", "time 1ps")) == pytest.approx((19.01, 0.10))


def test_power_not_in_watts_fails():
    with pytest.raises(report.ReportError, match="Watts"):
        report.leakage_nw(FINISH.replace("Power (Watts)", "Power (mW)", 1))


def test_missing_time_unit_fails():
    with pytest.raises(report.ReportError):
        report.timing(FINISH, UNITS.replace(" time 1ns\n", ""))


# Missing or garbled input
@pytest.mark.parametrize("title", ["report_worst_slack", "report_checks -path_delay min",
                                   "report_checks -path_delay max", "report_power"])
def test_missing_section_fails(title):
    finish = replace_section(FINISH, title, lambda body: "")
    with pytest.raises(report.ReportError):
        report.timing(finish, UNITS)
        report.leakage_nw(finish)


def test_truncated_report_fails():
    cut = FINISH[: FINISH.index("19.01   slack")]
    with pytest.raises(report.ReportError):
        report.timing(cut, UNITS)


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError):
        report.timing(FINISH.replace("0.10   slack (MET)", "0.1O   slack (MET)"), UNITS)


def test_garbled_power_table_fails():
    with pytest.raises(report.ReportError):
        report.leakage_nw(FINISH.replace("Total                  9.47e-07", "Total                  ?"))


def test_missing_corner_fails():
    body = report.sections(FINISH)["report_power"]
    with pytest.raises(report.ReportError, match="fast"):
        report.leakage_nw(FINISH.replace(body, body[: body.index("Corner: fast")]))
    with pytest.raises(report.ReportError, match="fast_hot"):
        report.leakage_nw(FINISH.replace(body, body[: body.index("Corner: fast_hot")]))


# Derate
@pytest.mark.parametrize("change", [
    lambda sdc: sdc.replace("-late 1.0500", "-late 1.1000"),
    lambda sdc: sdc.replace("-early 0.9500", "-early 1.0000"),
    lambda sdc: sdc.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500"),
    lambda sdc: sdc.replace("set_timing_derate -late 1.0500\n", ""),
    lambda sdc: sdc.replace("set_timing_derate -early 0.9500\n", "set_timing_derate -early 0.9500 -corner slow\n"),
    lambda sdc: sdc + "set_timing_derate -late 1.0000\n",
    lambda sdc: "",
])
def test_wrong_or_missing_derate_fails(change):
    assert change(FINAL_SDC) != FINAL_SDC
    with pytest.raises(report.ReportError):
        report.derate(change(FINAL_SDC))


def test_empty_report_fails():
    with pytest.raises(report.ReportError):
        report.timing("", UNITS)
    with pytest.raises(report.ReportError):
        report.leakage_nw("")


def test_unfinished_route_fails():
    with pytest.raises(report.ReportError):
        report.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "")
    with pytest.raises(report.ReportError):
        report.route_violations(re.sub(r"(?m)^\[INFO ANT-0002\].*\n", "", ROUTE), "")


def test_missing_reports_stop_the_script(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        report.main(tmp_path)
    assert stopped.value.code not in (0, None)
