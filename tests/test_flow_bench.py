"""The flow bench's reading of the OpenROAD flow's metrics and reports."""

import shutil
from pathlib import Path

import pytest

from benches import flow as bench
from benches.flow import BenchFailure

CASES = Path(__file__).parent / "cases" / "flow"


def work_folder(tmp_path, report="6_report.json", route="5_2_route.json", corners="corner_slack.rpt",
                drc="route_drc_clean.rpt"):
    logs = tmp_path / "logs" / bench.DESIGN
    reports = tmp_path / "reports" / bench.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, folder, target in ((report, logs, "6_report.json"), (route, logs, "5_2_route.json"),
                                 (corners, reports, "6_corner_slack.rpt"), (drc, reports, "5_route_drc.rpt")):
        if name is not None:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


# corner report
def test_corner_report_reads_every_corner_and_check():
    slack = bench.read_corner_slack(CASES / "corner_slack.rpt")
    assert slack == {("slow", "setup"): 312.5, ("slow", "hold"): 95.1,
                     ("fast", "setup"): 2900.0, ("fast", "hold"): 18.25}


def test_worst_is_taken_whichever_corner_holds_it():
    slack = bench.read_corner_slack(CASES / "corner_slack.rpt")
    assert bench.worst_over_corners(slack, "setup") == 312.5
    assert bench.worst_over_corners(slack, "hold") == 18.25
    swapped = bench.read_corner_slack(CASES / "corner_slack_fast_setup.rpt")
    assert bench.worst_over_corners(swapped, "setup") == -41.2
    assert bench.worst_over_corners(swapped, "hold") == 18.25


@pytest.mark.parametrize("name, message", [
    ("corner_slack_no_fast_hold.rpt", "lacks fast hold"),
    ("corner_slack_garbled.rpt", "has no number"),
    ("corner_slack_typical.rpt", "does not parse"),
    ("corner_slack_repeated.rpt", "repeats slow setup"),
    ("corner_slack_unconstrained.rpt", "no timed path"),
    ("no_such_report.rpt", "no corner slack report"),
])
def test_bad_corner_report_fails(name, message):
    with pytest.raises(BenchFailure, match=message):
        bench.read_corner_slack(CASES / name)


# router report
def test_route_report_counts_its_violations():
    assert bench.count_route_violations(CASES / "route_drc_clean.rpt") == 0
    assert bench.count_route_violations(CASES / "route_drc_two.rpt") == 2


@pytest.mark.parametrize("name, message", [
    ("route_drc_unreadable.rpt", "no violation this bench can read"),
    ("no_such_report.rpt", "no detailed-route report"),
])
def test_bad_route_report_fails(name, message):
    with pytest.raises(BenchFailure, match=message):
        bench.count_route_violations(CASES / name)


# whole folder
def test_figures_of_a_finished_run(tmp_path):
    result = bench.figures(work_folder(tmp_path))
    assert result == {
        "setup_slack_ps": 312.5, "setup_slack_slow_ps": 312.5, "setup_slack_fast_ps": 2900.0,
        "hold_slack_ps": 18.25, "hold_slack_slow_ps": 95.1, "hold_slack_fast_ps": 18.25,
        "route_violations": 0, "area_um2": 301.4, "cells": 2500,
    }


def test_violations_are_reported_when_the_router_leaves_some(tmp_path):
    result = bench.figures(work_folder(tmp_path, route="5_2_route_two.json", drc="route_drc_two.rpt"))
    assert result["route_violations"] == 2


@pytest.mark.parametrize("files, message", [
    ({"report": "6_report_no_setup.json"}, "no number for finish__timing__setup__ws"),
    ({"report": "6_report_text_slack.json"}, "no number for finish__timing__setup__ws"),
    ({"report": "6_report_cut.json"}, "does not parse"),
    ({"report": None}, "no metrics file"),
    ({"route": None}, "no metrics file"),
    ({"corners": None}, "no corner slack report"),
    ({"drc": None}, "no detailed-route report"),
    ({"corners": "corner_slack_fast_setup.rpt"}, "corner report -41.2"),
    ({"drc": "route_drc_two.rpt"}, "counts 0 violations and its report lists 2"),
    ({"route": "5_2_route_two.json"}, "counts 2 violations and its report lists 0"),
])
def test_missing_or_disagreeing_reports_fail(tmp_path, files, message):
    with pytest.raises(BenchFailure, match=message):
        bench.figures(work_folder(tmp_path, **files))
