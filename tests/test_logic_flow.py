import pytest

from benches.logic_flow import (DESIGN, ReportError, antenna_violations, corner_checks, design_size, figures,
                                logged_antenna_nets, route_violations)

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


TIMING = """max slew violations {slew}
max capacitance violations {cap}
max fanout violations {fanout}
max fanout limit 16.0
worst slack max {setup}
worst slack min {hold}
Startpoint: reset_sync[1]$_DFF_PN0_
                                       61.5090   slack (MET)
"""


def timing(setup, hold, slew=0, cap=0, fanout=0):
    return TIMING.format(setup=setup, hold=hold, slew=slew, cap=cap, fanout=fanout)


ANTENNA_NET = """Net: {name}
  Pin:   _339_/B (sky130_fd_sc_hd__nor2_1)
    Layer: met1
      Partial area ratio:  {ratio}
      Required ratio:  400.00 (Side area) {mark}
"""


def antenna_report(*nets):
    """A verbose antenna report; each net is (name, violated)."""
    return "".join(ANTENNA_NET.format(name=name, ratio="812.00" if bad else "35.55", mark="(VIOLATED)" if bad else "")
                   for name, bad in nets)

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
def test_logged_antenna_known_answer():
    assert logged_antenna_nets(antenna_log((0, 0))) == 0
    assert logged_antenna_nets(antenna_log((3, 4))) == 3


def test_logged_antenna_takes_the_last_check():
    assert logged_antenna_nets(antenna_log((2, 2), (0, 0))) == 0
    assert logged_antenna_nets(antenna_log((0, 0), (2, 2))) == 2


def test_logged_antenna_missing_or_incomplete_fails():
    with pytest.raises(ReportError):
        logged_antenna_nets("")
    with pytest.raises(ReportError):
        logged_antenna_nets("[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(ReportError):
        logged_antenna_nets(antenna_log((0, 5)))


def test_antenna_report_known_answer():
    clean = antenna_report(("_000_", False), ("clk", False))
    assert antenna_violations(clean, antenna_log((0, 0))) == 0
    two = antenna_report(("_000_", True), ("clk", False), ("net7", True))
    assert antenna_violations(two, antenna_log((2, 3))) == 2


def test_antenna_report_counts_a_net_once():
    report = antenna_report(("net7", True)) + ANTENNA_NET.format(name="net7", ratio="900.0", mark="(VIOLATED)")
    assert antenna_violations(report, antenna_log((1, 2))) == 1


def test_antenna_report_and_log_must_agree():
    with pytest.raises(ReportError):
        antenna_violations(antenna_report(("_000_", True)), antenna_log((0, 0)))
    with pytest.raises(ReportError):
        antenna_violations(antenna_report(("_000_", False)), antenna_log((1, 1)))


def test_empty_or_garbled_antenna_report_fails():
    with pytest.raises(ReportError):
        antenna_violations("", antenna_log((0, 0)))
    with pytest.raises(ReportError):
        antenna_violations("      Required ratio:  400.00 (Side area) (VIOLATED)\n", antenna_log((1, 1)))


# TIMING
def test_slack_known_answer_and_order():
    assert corner_checks(timing("20.2824", "0.1334"))[:2] == (20.2824, 0.1334)
    assert corner_checks(timing("0.1334", "20.2824"))[:2] == (0.1334, 20.2824)
    assert corner_checks(timing("-1.5000", "0.0100"))[:2] == (-1.5, 0.01)


def test_slack_reversed_lines():
    report = timing("1", "2").replace("worst slack max 1\nworst slack min 2",
                                      "worst slack min 0.2000\nworst slack max 30.0000")
    assert corner_checks(report)[:2] == (30.0, 0.2)


def test_rule_counts_known_answer():
    assert corner_checks(timing("20", "0.1"))[2] == {"slew": 0, "capacitance": 0, "fanout": 0}
    assert corner_checks(timing("20", "0.1", slew=3, cap=1, fanout=2))[2] == {"slew": 3, "capacitance": 1, "fanout": 2}
    assert corner_checks(timing("20", "0.1", slew=2, cap=3, fanout=1))[2] == {"slew": 2, "capacitance": 3, "fanout": 1}


def test_rule_counts_missing_garbled_or_unlimited_fails():
    with pytest.raises(ReportError):
        corner_checks(timing("20", "0.1").replace("max fanout violations 0\n", ""))
    with pytest.raises(ReportError):
        corner_checks(timing("20", "0.1", slew="1.5"))
    with pytest.raises(ReportError):
        corner_checks(timing("20", "0.1", cap="-1"))
    with pytest.raises(ReportError):
        corner_checks(timing("20", "0.1") + "max slew violations 0\n")
    with pytest.raises(ReportError):
        corner_checks(timing("20", "0.1").replace("max fanout limit 16.0", "max fanout limit 1.0000000150474662e+30"))
    with pytest.raises(ReportError):
        corner_checks(timing("20", "0.1").replace("max fanout limit 16.0\n", ""))


def test_slack_missing_garbled_or_unconstrained_fails():
    with pytest.raises(ReportError):
        corner_checks(timing("20.0", "0.1").replace("worst slack min 0.1\n", ""))
    with pytest.raises(ReportError):
        corner_checks(timing("INF", "0.1"))
    with pytest.raises(ReportError):
        corner_checks(timing("20.0", "nan"))
    with pytest.raises(ReportError):
        corner_checks(timing("20.0", "0.1") + "worst slack min -0.3\n")
    with pytest.raises(ReportError):
        corner_checks("Warning: There are 3 unconstrained endpoints.\n" + timing("20.0", "0.1"))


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
    (reports / "antenna_final.rpt").write_text(antenna_report(("_000_", False), ("clk", False)))
    (reports / "timing_slow.rpt").write_text(timing("20.2824", "0.1334", fanout=1))
    (reports / "timing_fast.rpt").write_text(timing("22.0299", "0.1012", slew=2))
    return logs, reports


def test_figures_known_answer(tmp_path):
    flow_folder(tmp_path)
    assert figures(tmp_path) == {
        "route_violations": 0, "antenna_violations": 0,
        "setup_slack_slow_ns": 20.2824, "hold_slack_slow_ns": 0.1334,
        "slew_violations_slow": 0, "capacitance_violations_slow": 0, "fanout_violations_slow": 1,
        "setup_slack_fast_ns": 22.0299, "hold_slack_fast_ns": 0.1012,
        "slew_violations_fast": 2, "capacitance_violations_fast": 0, "fanout_violations_fast": 0,
        "cells": 375, "area_um2": 2998.0}


@pytest.mark.parametrize("report", ["logs/5_2_route.log", "logs/6_report.log", "reports/5_route_drc.rpt",
                                    "reports/antenna_final.rpt", "reports/timing_slow.rpt",
                                    "reports/timing_fast.rpt"])
def test_missing_report_fails(tmp_path, report):
    flow_folder(tmp_path)
    kind, name = report.split("/")
    (tmp_path / kind / DESIGN / name).unlink()
    with pytest.raises(ReportError):
        figures(tmp_path)
