import pytest

from benches.logic_flow import (DESIGN, ReportError, antenna_violations, corner_slack, design_size, figures,
                                route_violations)

DRC_TWO = """violation type: Short
\tsrcs: net:counts\\[2\\] net:tripped
\tbbox = (29.3650, 63.7300) - (29.3700, 63.8500) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net26
\tbbox = (34.0500, 23.1750) - (34.1100, 23.4050) on Layer met1
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def antenna_log(*checks):
    return "".join(f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n"
                   for nets, pins in checks)


TIMING = """worst slack max {setup}
worst slack min {hold}
Startpoint: reset_sync[1]$_DFF_PN0_
                                       61.5090   slack (MET)
"""

FINAL = """Cell type report:                       Count       Area
  Fill cell                               646    3833.68
  Tap cell                                 96     120.12
  Sequential cell                          41    1043.50
  Total                                  1021    6831.55
Report metrics stage 6, finish...
Design area 2998 um^2 44% utilization.
"""


# DETAILED ROUTE
def test_route_violations_known_answer():
    assert route_violations(DRC_TWO, route_log(43, 2)) == 2
    assert route_violations("", route_log(94, 0)) == 0


def test_route_violations_take_the_last_pass():
    assert route_violations("", route_log(7, 0)) == 0
    with pytest.raises(ReportError):
        route_violations("", route_log(0, 7))


def test_route_report_and_log_must_agree():
    with pytest.raises(ReportError):
        route_violations(DRC_TWO, route_log(0))
    with pytest.raises(ReportError):
        route_violations(DRC_TWO, "")


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        route_violations("violation type: Short\nsegmentation fault\n", route_log(1))


# ANTENNA
def test_antenna_known_answer():
    assert antenna_violations(antenna_log((0, 0))) == 0
    assert antenna_violations(antenna_log((3, 4))) == 3


def test_antenna_takes_the_last_check():
    assert antenna_violations(antenna_log((2, 2), (0, 0))) == 0
    assert antenna_violations(antenna_log((0, 0), (2, 2))) == 2


def test_antenna_missing_or_incomplete_fails():
    with pytest.raises(ReportError):
        antenna_violations("")
    with pytest.raises(ReportError):
        antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(ReportError):
        antenna_violations(antenna_log((0, 5)))


# TIMING
def test_slack_known_answer_and_order():
    assert corner_slack(TIMING.format(setup="20.2824", hold="0.1334")) == (20.2824, 0.1334)
    assert corner_slack(TIMING.format(setup="0.1334", hold="20.2824")) == (0.1334, 20.2824)
    assert corner_slack(TIMING.format(setup="-1.5000", hold="0.0100")) == (-1.5, 0.01)


def test_slack_reversed_lines():
    report = "worst slack min 0.2000\nworst slack max 30.0000\n"
    assert corner_slack(report) == (30.0, 0.2)


def test_slack_missing_garbled_or_unconstrained_fails():
    with pytest.raises(ReportError):
        corner_slack("worst slack max 20.0\n")
    with pytest.raises(ReportError):
        corner_slack(TIMING.format(setup="INF", hold="0.1"))
    with pytest.raises(ReportError):
        corner_slack(TIMING.format(setup="20.0", hold="nan"))
    with pytest.raises(ReportError):
        corner_slack(TIMING.format(setup="20.0", hold="0.1") + "worst slack min -0.3\n")
    with pytest.raises(ReportError):
        corner_slack("Warning: There are 3 unconstrained endpoints.\n" + TIMING.format(setup="20.0", hold="0.1"))


# SIZE
def test_design_size_known_answer():
    assert design_size(FINAL) == (375, 2998.0)


def test_design_size_missing_fails():
    with pytest.raises(ReportError):
        design_size(FINAL.replace("Design area", "Area"))
    with pytest.raises(ReportError):
        design_size(FINAL.replace("  Total", "  Sum"))


# REPORT FOLDER
def flow_folder(root):
    logs = root / "logs" / DESIGN
    reports = root / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route_log(94, 0) + antenna_log((1, 1), (0, 0)))
    (logs / "6_report.log").write_text(FINAL)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (reports / "timing_slow.rpt").write_text(TIMING.format(setup="20.2824", hold="0.1334"))
    (reports / "timing_fast.rpt").write_text(TIMING.format(setup="22.0299", hold="0.1012"))
    return logs, reports


def test_figures_known_answer(tmp_path):
    flow_folder(tmp_path)
    assert figures(tmp_path) == {
        "route_violations": 0, "antenna_violations": 0,
        "setup_slack_slow_ns": 20.2824, "hold_slack_slow_ns": 0.1334,
        "setup_slack_fast_ns": 22.0299, "hold_slack_fast_ns": 0.1012,
        "cells": 375, "area_um2": 2998.0}


@pytest.mark.parametrize("report", ["logs/5_2_route.log", "logs/6_report.log", "reports/5_route_drc.rpt",
                                    "reports/drt_antennas.log", "reports/timing_slow.rpt",
                                    "reports/timing_fast.rpt"])
def test_missing_report_fails(tmp_path, report):
    flow_folder(tmp_path)
    kind, name = report.split("/")
    (tmp_path / kind / DESIGN / name).unlink()
    with pytest.raises(ReportError):
        figures(tmp_path)
