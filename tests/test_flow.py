"""Tests of the flow's figure reading."""

from pathlib import Path

import pytest

from flow.run import FlowError, main, read_figures, route_violations, simulate_netlist, summarize

ROOT = Path(__file__).resolve().parent.parent

CLEAN = {"failures": 0.0, "unknown_outputs": 0.0}


def corner(setup, hold, power=1e-4, antenna=0.0, unannotated=0.0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "power_w": power, "antenna_nets": antenna,
            "unannotated_pins": unannotated}


def test_reads_figures():
    print("flow: reading a report with known figures")
    text = "noise\nsetup_slack_ns = 4.25\nhold_slack_ns = -0.125\npower_w = 1.8e-04\n"
    figures = read_figures(text, ["setup_slack_ns", "hold_slack_ns", "power_w"])
    assert figures == {"setup_slack_ns": 4.25, "hold_slack_ns": -0.125, "power_w": 1.8e-4}


def test_timing_log_figures():
    print("flow: reading a timing log as openroad writes it")
    text = ("OpenROAD 26Q2\n[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef\nsetup_slack_ns = 4.3863\n"
            "hold_slack_ns = 0.0867\nunannotated_pins = 0\npower_w = 1.115717e-04\n"
            "[INFO ANT-0002] Found 0 net violations.\nantenna_nets = 0\n")
    figures = read_figures(text, ["setup_slack_ns", "hold_slack_ns", "unannotated_pins", "power_w", "antenna_nets"])
    assert figures["power_w"] == pytest.approx(1.115717e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.0867)


def test_missing_or_garbled_figure_fails():
    print("flow: missing, repeated, garbled and infinite figures")
    with pytest.raises(FlowError):
        read_figures("setup_slack_ns = 1.0\n", ["setup_slack_ns", "hold_slack_ns"])
    with pytest.raises(FlowError):
        read_figures("setup_slack_ns = 3\nsetup_slack_ns = 2\n", ["setup_slack_ns"])
    with pytest.raises(FlowError):
        read_figures("hold_slack_ns = abc\n", ["hold_slack_ns"])
    with pytest.raises(FlowError):
        read_figures("setup_slack_ns = INF\n", ["setup_slack_ns"])
    with pytest.raises(FlowError):
        read_figures("", ["power_w"])


@pytest.mark.parametrize("slow, fast", [((3.0, 0.4), (5.0, 0.1)), ((5.0, 0.1), (3.0, 0.4))])
def test_worst_of_slow_and_fast(slow, fast):
    print(f"flow: worst of slow {slow} and fast {fast}")
    summary = summarize({"slow": corner(*slow), "fast": corner(*fast), "typical": corner(-9.0, -9.0)}, 0, CLEAN)
    assert summary["setup_slack_ns"] == 3.0
    assert summary["hold_slack_ns"] == 0.1


def test_negative_slack_is_kept():
    print("flow: a negative slack at one corner")
    summary = summarize({"slow": corner(-0.2, 0.3), "fast": corner(2.0, -0.05), "typical": corner(1, 1)}, 0, CLEAN)
    assert summary["setup_slack_ns"] == -0.2
    assert summary["hold_slack_ns"] == -0.05


def test_typical_current_and_violations():
    print("flow: typical current, violations and netlist failures")
    summary = summarize({"slow": corner(1, 1, antenna=7.0), "fast": corner(1, 1),
                         "typical": corner(1, 1, power=1.8e-4, antenna=2.0)}, 3,
                        {"failures": 2.0, "unknown_outputs": 1.0})
    assert summary["listen_ua"] == pytest.approx(100.0)
    assert summary["violations"] == 5
    assert summary["netlist_failures"] == 3


def test_unannotated_activity_fails():
    print("flow: power with pins that the listening run did not annotate")
    with pytest.raises(FlowError):
        summarize({"slow": corner(1, 1), "fast": corner(1, 1), "typical": corner(1, 1, unannotated=4.0)}, 0, CLEAN)


def test_missing_corner_fails():
    print("flow: a corner without figures")
    with pytest.raises(FlowError):
        summarize({"slow": corner(1, 1), "typical": corner(1, 1)}, 0, CLEAN)


def test_route_report_count(tmp_path):
    print("flow: counting the router's DRC report")
    with pytest.raises(FlowError):
        route_violations(tmp_path / "absent.rpt")
    (tmp_path / "empty.rpt").write_text("")
    assert route_violations(tmp_path / "empty.rpt") == 0
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n")
    assert route_violations(report) == 2


def test_netlist_known_answers(tmp_path):
    print("flow: testbenches on a netlist equal to the RTL and on one with the planted fault")
    (tmp_path / "good").mkdir()
    figures, activity = simulate_netlist(ROOT / "rtl/wake_ctrl.sv", tmp_path / "good")
    assert figures == {"failures": 0.0, "unknown_outputs": 0.0}
    assert activity.stat().st_size > 0
    faulty = tmp_path / "faulty"
    faulty.mkdir()
    source = (ROOT / "rtl/wake_ctrl.sv").read_text()
    assert "high_run == 2'd3" in source
    (faulty / "wake_ctrl.v").write_text(source.replace("high_run == 2'd3", "high_run == 2'd2"))
    figures, _ = simulate_netlist(faulty / "wake_ctrl.v", faulty)
    assert figures["failures"] == 1.0


def test_broken_netlist_fails(tmp_path):
    print("flow: a netlist that does not compile")
    (tmp_path / "broken.v").write_text("module wake_ctrl (input clk\n")
    with pytest.raises(FlowError):
        simulate_netlist(tmp_path / "broken.v", tmp_path)


def test_flow_that_cannot_run_fails(tmp_path, monkeypatch):
    print("flow: no run folder, then a flow folder without a Makefile")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert main() == 1
