import shutil
from pathlib import Path

import pytest

from voudac import flow
from voudac.logs import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work_tree(root, route="route_clean.log", slow="slack_slow.rpt", fast="slack_fast.rpt"):
    """A WORK_HOME holding the three files that the parser reads; None leaves one out."""
    logs = root / "logs" / flow.PLACE
    reports = root / "reports" / flow.PLACE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((route, logs / "5_2_route.log"),
                         (slow, reports / "6_slack_slow.rpt"),
                         (fast, reports / "6_slack_fast.rpt")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return root


def figures(root, capsys):
    flow.report(root)
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


# WHOLE RUN

def test_good_run(tmp_path, capsys):
    values = figures(work_tree(tmp_path), capsys)
    assert values == {"violations": 0, "slack_slow_ns": pytest.approx(0.9829), "slack_fast_ns": pytest.approx(0.3033)}


def test_slow_corner_worse(tmp_path, capsys):
    values = figures(work_tree(tmp_path, slow="slack_slow_setup_worse.rpt"), capsys)
    assert values["slack_slow_ns"] == pytest.approx(-0.42)
    assert values["slack_fast_ns"] == pytest.approx(0.3033)


def test_reports_of_the_wrong_corner(tmp_path):
    with pytest.raises(MeasurementError, match="no section 'fast report_worst_slack -max'"):
        flow.report(work_tree(tmp_path, fast="slack_slow.rpt"))


def test_command_line(tmp_path, capsys):
    assert flow.main([str(work_tree(tmp_path / "good"))]) == 0
    assert capsys.readouterr().out.splitlines() == ["violations = 0", "slack_slow_ns = 0.9829", "slack_fast_ns = 0.3033"]
    assert flow.main([str(work_tree(tmp_path / "broken", fast=None))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_slack_fast.rpt: no such file" in captured.err


@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_missing_file(tmp_path, missing):
    with pytest.raises(MeasurementError, match="no such file"):
        flow.report(work_tree(tmp_path, **{missing: None}))


# ROUTING AND ANTENNAS

def test_clean_route_takes_the_last_pass():
    assert flow.route_violations(CASES / "route_clean.log") == (0, 0)


def test_drc_and_antenna_counts_add(tmp_path, capsys):
    # the final pass leaves 3 DRC violations and the final check 2 antenna nets
    assert flow.route_violations(CASES / "route_dirty.log") == (3, 2)
    assert figures(work_tree(tmp_path, route="route_dirty.log"), capsys)["violations"] == 5


@pytest.mark.parametrize("case, message", [
    ("route_unfinished.log", "never completed"),
    ("route_no_antenna.log", "no antenna check"),
    ("route_garbled_drc.log", "'1O' is not a count"),
    ("route_garbled_antenna.log", "'-1' is not a count"),
])
def test_bad_route_log(case, message):
    with pytest.raises(MeasurementError, match=message):
        flow.route_violations(CASES / case)


# SLACK

def test_hold_worse_than_setup():
    assert flow.worst_slack(CASES / "slack_slow.rpt", "slow", "max") == pytest.approx(8.4458)
    assert flow.worst_slack(CASES / "slack_slow.rpt", "slow", "min") == pytest.approx(0.9829)
    assert flow.corner_slack(CASES / "slack_slow.rpt", "slow") == pytest.approx(0.9829)


def test_setup_worse_than_hold():
    assert flow.corner_slack(CASES / "slack_slow_setup_worse.rpt", "slow") == pytest.approx(-0.42)


@pytest.mark.parametrize("case, message", [
    ("slack_fast_no_hold.rpt", "no section 'fast report_worst_slack -min'"),
    ("slack_fast_garbled.rpt", "'0.30.33' is not a number"),
    ("slack_fast_unconstrained.rpt", "'INF' is not a finite number"),
    ("slack_fast_twice.rpt", "appears twice"),
])
def test_bad_slack_report(case, message):
    with pytest.raises(MeasurementError, match=message):
        flow.corner_slack(CASES / case, "fast")
