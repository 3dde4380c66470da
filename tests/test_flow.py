import shutil
from pathlib import Path

import pytest

from alodac_meas import flow
from alodac_meas.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_worst_setup_is_the_least_slack():
    assert flow.worst_slack((CASES / "flow_setup.rpt").read_text(), "setup") == pytest.approx(3.96)


def test_worst_slack_in_either_order():
    first, second = (CASES / "flow_setup.rpt").read_text().split("\n\n\n")
    assert flow.worst_slack(second + "\n\n\n" + first, "setup") == pytest.approx(3.96)


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack((CASES / "flow_hold_violated.rpt").read_text(), "hold") == pytest.approx(-0.26)


def test_report_without_slack_fails():
    with pytest.raises(MeasurementError, match="no slack"):
        flow.worst_slack((CASES / "flow_no_slack.rpt").read_text(), "setup")


def test_router_count_is_the_last():
    assert flow.route_violations((CASES / "flow_route.log").read_text(), "route") == 0


def test_stopped_router_fails():
    with pytest.raises(MeasurementError, match="no violation count"):
        flow.route_violations((CASES / "flow_route_stopped.log").read_text(), "route")


def test_figures_take_the_worse_corner(tmp_path, capsys):
    shutil.copy(CASES / "flow_setup.rpt", tmp_path / "setup_slow.rpt")
    (tmp_path / "setup_fast.rpt").write_text("           7.50   slack (MET)\n")
    (tmp_path / "hold_slow.rpt").write_text("           0.58   slack (MET)\n")
    shutil.copy(CASES / "flow_hold_violated.rpt", tmp_path / "hold_fast.rpt")
    flow.measure(tmp_path, CASES / "flow_route.log")
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 3.96" in lines
    assert "hold_slack_ns = -0.26" in lines
    assert "route_violations = 0" in lines


def test_missing_corner_fails(tmp_path):
    shutil.copy(CASES / "flow_setup.rpt", tmp_path / "setup_slow.rpt")
    with pytest.raises(MeasurementError, match="setup_fast.rpt: no such file"):
        flow.measure(tmp_path, CASES / "flow_route.log")
