"""Tests of the flow's figure reading."""

import pytest

from flow.run import FlowError, read_figures, route_violations, summarize


def corner(setup, hold, power=1e-4, antenna=0.0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "power_w": power, "antenna_nets": antenna}


def test_reads_figures():
    text = "noise\nsetup_slack_ns = 4.25\nhold_slack_ns = -0.125\npower_w = 1.8e-04\n"
    figures = read_figures(text, ["setup_slack_ns", "hold_slack_ns", "power_w"])
    assert figures == {"setup_slack_ns": 4.25, "hold_slack_ns": -0.125, "power_w": 1.8e-4}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(FlowError):
        read_figures("setup_slack_ns = 1.0\n", ["setup_slack_ns", "hold_slack_ns"])
    with pytest.raises(FlowError):
        read_figures("setup_slack_ns = INF\nsetup_slack_ns = 2\n", ["setup_slack_ns"])
    with pytest.raises(FlowError):
        read_figures("hold_slack_ns = abc\n", ["hold_slack_ns"])


@pytest.mark.parametrize("slow, fast", [((3.0, 0.4), (5.0, 0.1)), ((5.0, 0.1), (3.0, 0.4))])
def test_worst_of_slow_and_fast(slow, fast):
    print(f"flow: worst of slow {slow} and fast {fast}")
    summary = summarize({"slow": corner(*slow), "fast": corner(*fast), "typical": corner(9.0, 9.0)}, 0)
    assert summary["setup_slack_ns"] == 3.0
    assert summary["hold_slack_ns"] == 0.1


def test_typical_current_and_violations():
    summary = summarize({"slow": corner(1, 1, antenna=2.0), "fast": corner(1, 1),
                         "typical": corner(1, 1, power=1.8e-4)}, 3)
    assert summary["listen_ua"] == pytest.approx(100.0)
    assert summary["violations"] == 5


def test_route_report_count(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "absent.rpt")
    (tmp_path / "empty.rpt").write_text("")
    assert route_violations(tmp_path / "empty.rpt") == 0
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n")
    assert route_violations(report) == 2
