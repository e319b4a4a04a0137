"""Tests of the search for the smallest waking aggressors."""

import os
import stat
from pathlib import Path

import pytest

from measure import aggressors
from measure.tables import MeasureError

CASE = Path(__file__).parent / "cases" / "aggressors" / "wakes_post.log"


def edge_probe(upset, calls=None):
    """A probe from a rule of the level, which records every level it runs."""
    def probe(levels):
        if calls is not None:
            calls.extend(levels)
        return [bool(upset(level)) for level in levels]
    return probe


def put_run(root, text, name="tt_cmsel_0.25_cmstep_0.1_vppd_0.0"):
    folder = root / "spec" / "wake" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return root


# Search

def test_known_edge():
    print("aggressors: an edge at 237 mV in 0 to 800 mV is held within 12.5 mV after 4 levels and 4 steps")
    calls = []
    found = aggressors.search(edge_probe(lambda level: level >= 0.237, calls), 0.0, 0.8)
    assert found.quiet < 0.237 <= found.wakes
    assert found.wakes - found.quiet == pytest.approx(0.8 / 4 / 16)
    assert found.monotone
    assert len(calls) == 8 and calls[:4] == pytest.approx([0.2, 0.4, 0.6, 0.8])


def test_edge_below_first_level():
    print("aggressors: an edge below the first level is bisected from zero")
    found = aggressors.search(edge_probe(lambda level: level >= 0.031), 0.0, 0.4)
    assert found.quiet < 0.031 <= found.wakes
    assert found.wakes - found.quiet == pytest.approx(0.1 / 16)


def test_quiet_everywhere():
    print("aggressors: no upset up to the top level gives no edge and no bisection")
    calls = []
    found = aggressors.search(edge_probe(lambda level: False, calls), 0.0, 0.8)
    assert found.wakes is None and found.quiet == pytest.approx(0.8)
    assert len(calls) == 4


def test_not_monotone():
    print("aggressors: quiet again at 600 mV above an upset at 400 mV is flagged, and the lower edge is refined")
    found = aggressors.search(edge_probe(lambda level: 0.3 <= level <= 0.45 or level >= 0.7), 0.0, 0.8)
    assert not found.monotone
    assert found.quiet < 0.3 <= found.wakes < 0.32
    line = aggressors.summary(aggressors.AGGRESSORS[0], "tt", found,
                              {(level, 0.0): aggressors.Outcome(int(woke), 0, 0) for level, woke in found.runs.items()})
    assert "not monotone, quiet again at 600.00 mV" in line


def test_upper_edge_is_not_taken():
    print("aggressors: a rule that upsets only below 250 mV is flagged rather than reported as an edge above it")
    found = aggressors.search(edge_probe(lambda level: level < 0.25), 0.0, 0.8)
    assert found.wakes == pytest.approx(0.2 / 16) and not found.monotone


def test_bad_probe_or_range_fails():
    with pytest.raises(MeasureError):
        aggressors.search(lambda levels: [True], 0.0, 0.8)
    with pytest.raises(MeasureError):
        aggressors.search(lambda levels: [1] * len(levels), 0.0, 0.8)
    with pytest.raises(MeasureError):
        aggressors.search(edge_probe(lambda level: True), 0.8, 0.8)


# Common modes

def fake_runs(edges, calls):
    """A run of (level, cmsel) that upsets the part from each common mode's own edge, as wake runs would."""
    def run(level, cmsel):
        calls.append((level, cmsel))
        return aggressors.Outcome(int(level >= edges[cmsel]), 0, 0)
    return run


def test_any_common_mode_stops_at_the_first_upset():
    print("aggressors: a level that upsets cmsel 0.3 runs no batch after the one that holds it")
    calls, outcomes = [], {}
    edges = {0.1: 0.3, 0.2: 0.3, 0.3: 0.05, 0.4: 0.3}
    assert aggressors.any_common_mode(fake_runs(edges, calls), (0.1, 0.2, 0.3, 0.4), 0.1, 2, outcomes)
    assert [cmsel for _, cmsel in calls] == [0.1, 0.2, 0.3, 0.4]
    calls.clear()
    assert not aggressors.any_common_mode(fake_runs(edges, calls), (0.1, 0.2, 0.3, 0.4), 0.04, 2, outcomes)
    assert [cmsel for _, cmsel in calls][:2] == [0.3, 0.1]
    assert len(calls) == 4


def test_search_takes_the_least_edge_over_common_modes(monkeypatch):
    print("aggressors: edges of 130, 47 and 210 mV at three common modes give 47 mV at cmsel 0.3")
    edges = {0.1: 0.13, 0.2: 0.21, 0.25: 0.21, 0.3: 0.047, 0.35: 0.21, 0.4: 0.21, 0.45: 0.21, 0.15: 0.21}
    calls = []
    run = fake_runs(edges, calls)
    monkeypatch.setattr(aggressors, "run_wake", lambda aggressor, corner, level, cmsel, out: run(level, cmsel))
    found, outcomes = aggressors.find(aggressors.AGGRESSORS[1], "tt", Path("out"), jobs=2)
    assert found.quiet < 0.047 <= found.wakes and found.wakes - found.quiet == pytest.approx(0.1 / 16)
    line = aggressors.summary(aggressors.AGGRESSORS[1], "tt", found, outcomes)
    assert f"upset at {found.wakes*1e3:.2f} mV at cmsel 0.3 (wakes" in line
    assert len(calls) < len(edges) * 8


# Wake runs

def test_outcome_of_a_run(tmp_path):
    print("aggressors: the stored run woke twice in its window")
    outcome = aggressors.read_outcome(put_run(tmp_path, CASE.read_text()))
    assert (outcome.wake_count, outcome.false_wake_count, outcome.cal_fail) == (2, 0, 0)
    assert outcome.upset


@pytest.mark.parametrize("counts, upset", [((0, 0, 0), False), ((0, 1, 0), True), ((0, 0, 1), True), ((1, 0, 0), True)])
def test_every_kind_of_upset(counts, upset):
    assert aggressors.Outcome(*counts).upset is upset


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cal_fail = 0\n", ""),
    lambda text: text.replace("wake_count = 2", "wake_count = nan"),
    lambda text: text.replace("wake_count = 2", "wake_count = 1.5"),
    lambda text: text + "false_wake_count = 0\n",
    lambda text: "",
])
def test_missing_or_garbled_run_fails(tmp_path, change):
    with pytest.raises(MeasureError):
        aggressors.read_outcome(put_run(tmp_path, change(CASE.read_text())))


def test_no_run_or_two_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        aggressors.read_outcome(tmp_path)
    put_run(tmp_path, CASE.read_text())
    put_run(tmp_path, CASE.read_text(), "tt_other")
    with pytest.raises(MeasureError):
        aggressors.read_outcome(tmp_path)


def test_run_without_figures_fails(tmp_path, monkeypatch):
    print("aggressors: a signoff that writes no wake run is an error, not a quiet level")
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError):
        aggressors.run_wake(aggressors.AGGRESSORS[1], "tt", 0.1, 0.25, tmp_path)


def test_command_sets_the_aggressor_alone():
    command = " ".join(aggressors.wake_command(aggressors.AGGRESSORS[1], "ss_cold", 0.0375, 0.25, Path("out")))
    assert "--corner ss_cold" in command and "--samples 0" in command
    assert "--at cmstep=0.0375" in command and "--at ripple=0 " in command and "--at cmsel=0.25" in command
    assert "--at vppd=0 " in command


def test_corners_of_the_limits_file(tmp_path):
    assert aggressors.corners() == ["tt", "ss_cold", "ff_hot"]
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(MeasureError):
        aggressors.corners(empty)
    with pytest.raises(MeasureError):
        aggressors.corners(tmp_path / "nothing.toml")
