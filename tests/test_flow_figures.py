"""Tests of the flow's reading of its slack, DRC and antenna reports (flow/figures.py)."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def fixture(name):
    return os.path.join(HERE, "fixtures", name)


# known answers
@pytest.mark.parametrize("name", ["flow_sta_order_a.rpt", "flow_sta_order_b.rpt"])
def test_worst_slack_in_both_orders(name):
    # setup paths -0.12 and 0.30, hold paths 0.07 and 0.25, listed in either order
    assert figures.read_sta(case(name)) == (-0.12, 0.07)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    reports = dict(zip(order, [case("flow_sta_order_a.rpt"), case("flow_sta_clean.rpt")]))
    values, corners = figures.figures(reports, case("flow_drc_clean.rpt"), case("flow_antenna_clean.log"))
    assert values == {"setup_slack_ns": -0.12, "hold_slack_ns": 0.04, "violations": 0}
    assert corners[order[1]] == (0.30, 0.04)


def test_report_of_the_flow():
    # flow/sta.tcl's report of the routed block at the slow corner (ss_n40C_1v60)
    assert figures.read_sta(fixture("flow_sta_slow.rpt")) == (4.2675, 0.6384)


def test_drc_report_of_the_router():
    # the detailed router's report after its first iteration on pa_ctrl (three violations);
    # detailed_route -droute_end_iter 0 -output_drc on the flow's 5_1_grt.odb
    assert figures.read_drc(fixture("flow_drc_iter0.rpt")) == 3


def test_violations_add_drc_and_antenna_nets():
    values, _ = figures.figures({"slow": case("flow_sta_clean.rpt")},
                                fixture("flow_drc_iter0.rpt"), case("flow_antenna_two.log"))
    assert values["violations"] == 5


def test_clean_reports_give_zero():
    assert figures.read_drc(case("flow_drc_clean.rpt")) == 0
    assert figures.read_antenna(case("flow_antenna_clean.log")) == 0


# reports that must fail
@pytest.mark.parametrize("name", [
    "flow_sta_garbled.rpt",     # 'O.3000' for a slack
    "flow_sta_sign.rpt",        # negative slack marked MET
    "flow_sta_truncated.rpt",   # no 'end'
    "flow_sta_unchecked.rpt",   # check_setup lists an unconstrained endpoint
    "flow_sta_swapped.rpt",     # min paths in the setup section
    "flow_sta_nopath.rpt",      # no setup path at all
    "flow_sta_missing.rpt",     # no such file
])
def test_bad_timing_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.read_sta(case(name))


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_no_box.rpt", "flow_drc_missing.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.read_drc(case(name))


@pytest.mark.parametrize("name", ["flow_antenna_garbled.log", "flow_antenna_no_pins.log",
                                  "flow_antenna_missing.log"])
def test_bad_antenna_log_fails(name):
    with pytest.raises(figures.ReportError):
        figures.read_antenna(case(name))


# the command line
def test_prints_three_figures(capsys):
    status = figures.main(["--sta", "slow=" + case("flow_sta_order_b.rpt"),
                           "--sta", "fast=" + case("flow_sta_clean.rpt"),
                           "--drc", fixture("flow_drc_iter0.rpt"),
                           "--antenna", case("flow_antenna_two.log")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.1200", "hold_slack_ns = 0.0400", "violations = 5"]


def test_one_bad_report_prints_no_figure(capsys):
    status = figures.main(["--sta", "slow=" + case("flow_sta_clean.rpt"),
                           "--sta", "fast=" + case("flow_sta_garbled.rpt"),
                           "--drc", case("flow_drc_clean.rpt"),
                           "--antenna", case("flow_antenna_clean.log")])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_run_fails_without_the_flow(tmp_path):
    # a flow that cannot start must stop run.sh with no figure
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "=" not in result.stdout
