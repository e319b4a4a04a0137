"""Tests of the transistor threshold measurement."""

import itertools
import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure.calibrated import Setting
from measure.listen_offset import Trip
from measure.tables import MeasureError
from measure.threshold import (CHECK_START, DECISION_MARGIN_V, FINAL_START, RUN_END, checked_decisions, crossing,
                               least, parse_runs, read_decisions, settled_figure,
                               transistor_thresholds as measure_thresholds)

CASES = Path(__file__).parent / "cases" / "threshold"
RUNS = [(0, 0.05), (0, 0.065), (0, 0.08), (1, 0.06), (1, 0.08), (1, 0.1)]
AMPLITUDES = {0: [0.050, 0.065, 0.080], 1: [0.060, 0.080, 0.100]}
# The reset-state output that the canned log prints, and the same-sample limit of the model bench
RESET_OUTPUT = -1.2345e-4
LIMIT = 20e-6


# A comparator without offset or hysteresis
CENTRED = Trip(rising=0.0, falling=0.0, kick=0.0)


def transistor_thresholds(setting, code, amplitudes, reset_output=RESET_OUTPUT, limit=LIMIT, trip=CENTRED):
    return measure_thresholds(setting, code, amplitudes, reset_output, limit, trip)


def square_law(zero, slope=6.0):
    return lambda amplitude: slope * (amplitude**2 - zero**2)


def compressed(zero):
    """A figure that rises with amplitude and bends over, as the measured ones do."""
    return lambda amplitude: 1.2 * (amplitude - zero) - 3.0 * (amplitude - zero) ** 2


def traces(per_edge, drift=0.0, step=50e-12, stop=RUN_END, states=None, delay=1e-9):
    """A 100 MHz clock with 100 ps edges and ENV - ENVREF holding per_edge[k % 4] at rising edge k.

    D shows states[k % 4] from delay after rising edge k, or the sign of the sample when states is not given."""
    times = np.arange(0, stop + step / 2, step)
    phase = times % 10e-9
    clock = np.clip(np.minimum(phase / 100e-12, (5.1e-9 - phase) / 100e-12), 0, 1) * 1.8
    edge = np.round(times / 10e-9).astype(int)
    difference = np.array([per_edge[k % 4] for k in edge]) + drift * times / 40e-9
    states = [value > 0 for value in per_edge] if states is None else states
    decided = np.floor((times - delay) / 10e-9).astype(int)
    d = np.array([1.8 * states[k % 4] if k >= 0 else 0.0 for k in decided])

    # Put a deep dip at the falling edges, so that sampling them shows
    difference = np.where(abs(phase - 5e-9) < 1e-9, -0.5, difference)
    return times, clock, difference, d


def test_square_law_zero():
    print("threshold: zero of a square law from three points")
    law = square_law(0.0588)
    points = [(amplitude, law(amplitude)) for amplitude in (0.05, 0.065, 0.08)]
    assert crossing(points) == pytest.approx(0.0588, rel=1e-9)
    assert crossing(list(reversed(points))) == pytest.approx(0.0588, rel=1e-9)


def test_compressed_zero():
    print("threshold: zero of a compressed figure from three points")
    law = compressed(0.0822)
    points = [(amplitude, law(amplitude)) for amplitude in (0.06, 0.08, 0.1)]
    assert crossing(points) == pytest.approx(0.0822, rel=1e-9)


def test_nearer_neighbour_taken():
    print("threshold: the far point off the curve is left out of the fit")
    law = compressed(0.0633)
    points = [(amplitude, law(amplitude)) for amplitude in (0.05, 0.06, 0.065, 0.07)] + [(0.2, 0.01)]
    assert crossing(points) == pytest.approx(0.0633, rel=1e-9)
    points = [(0.02, -0.05)] + [(amplitude, law(amplitude)) for amplitude in (0.055, 0.06, 0.065, 0.08)]
    assert crossing(points) == pytest.approx(0.0633, rel=1e-9)


def test_two_points_linear():
    print("threshold: two points give the zero of their line, which misses the square law's")
    law = square_law(0.0588)
    low, high = 0.05, 0.08
    straight = low + (high - low) * -law(low) / (law(high) - law(low))
    assert crossing([(low, law(low)), (high, law(high))]) == pytest.approx(straight, rel=1e-9)
    assert abs(straight - 0.0588) > 1e-4


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_amplitude_scale_shows(scale):
    print(f"threshold: amplitudes scaled by {scale} move the zero by that factor")
    law = square_law(0.0588)
    points = [(amplitude * scale, law(amplitude)) for amplitude in (0.05, 0.065, 0.08)]
    assert crossing(points) == pytest.approx(0.0588 * scale, rel=1e-9)
    assert not math.isclose(crossing(points), 0.0588, rel_tol=0.1)


def test_swapped_sign_fails():
    print("threshold: ENVREF - ENV falls through zero and must fail")
    law = square_law(0.0588)
    with pytest.raises(MeasureError, match="bracket"):
        crossing([(amplitude, -law(amplitude)) for amplitude in (0.05, 0.065, 0.08)])


@pytest.mark.parametrize("amplitudes", [(0.03, 0.04, 0.05), (0.06, 0.07, 0.08), (0.05,), (0.05, 0.05, 0.08)])
def test_no_bracket_fails(amplitudes):
    print(f"threshold: amplitudes {amplitudes} must fail")
    law = square_law(0.0588)
    with pytest.raises(MeasureError):
        crossing([(amplitude, law(amplitude)) for amplitude in amplitudes])


def test_two_zeros_fail():
    print("threshold: a figure that crosses zero twice must fail")
    with pytest.raises(MeasureError, match="bracket"):
        crossing([(0.05, -1e-3), (0.06, 1e-3), (0.07, -1e-3), (0.08, 2e-3)])


@pytest.mark.parametrize("order", list(itertools.permutations([3e-3, 1e-3, 4e-3, 2e-3])))
def test_least_of_four(order):
    assert least(list(order)) == 1e-3


def test_least_needs_four():
    print("threshold: three or five decisions must fail")
    with pytest.raises(MeasureError):
        least([1e-3, 2e-3, 3e-3])
    with pytest.raises(MeasureError):
        least([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])


@pytest.mark.parametrize("per_edge", [(3e-3, 1e-3, 4e-3, 2e-3), (2e-3, 4e-3, 1e-3, 3e-3), (-1e-3, 5e-3, 6e-3, 7e-3),
                                      (7e-3, 6e-3, 5e-3, -1e-3)])
def test_rising_edges_sampled(per_edge):
    print(f"threshold: least of {per_edge} at the rising edges, with a dip at the falling edges")
    times, clock, difference, _ = traces(per_edge)
    assert settled_figure(times, clock, difference, 0.9) == pytest.approx(min(per_edge), abs=1e-12)


def test_coarse_points_interpolated():
    print("threshold: a 1 ns time grid still samples the edges at the crossing of VDD/2")
    index = np.arange(0, round(RUN_END / 1e-9) + 1)
    times = index * 1e-9
    clock = np.where(index % 10 < 5, 1.8, 0.0)
    difference = times * 1e3
    first = FINAL_START + 9.5e-9
    assert settled_figure(times, clock, difference, 0.9) == pytest.approx(first * 1e3, rel=1e-9)


def test_unsettled_fails():
    print("threshold: 0.2 mV of drift per burst period must fail")
    times, clock, difference, _ = traces((3e-3, 1e-3, 4e-3, 2e-3), drift=0.2e-3)
    with pytest.raises(MeasureError, match="settled"):
        settled_figure(times, clock, difference, 0.9)


def test_short_run_fails():
    print("threshold: a run that ends before the sampled period must fail")
    times, clock, difference, _ = traces((3e-3, 1e-3, 4e-3, 2e-3), stop=FINAL_START + 20e-9)
    with pytest.raises(MeasureError):
        settled_figure(times, clock, difference, 0.9)


def test_periods_after_settling():
    assert FINAL_START - CHECK_START == pytest.approx(40e-9)
    assert CHECK_START >= 5 * 52e-9


LOG = (CASES / "threshold.log").read_text()


def test_runs_parsed():
    parse_runs(LOG, RUNS, 15)


@pytest.mark.parametrize("change", [("threshold_run 4 1 0.08 15\n", ""), ("0.065 15", "0.065x 15"),
                                    ("0.065 15", "0.066 15"), ("threshold_run 5 1 0.1 15", "threshold_run 5 0 0.1 15"),
                                    ("3 1 0.06 15", "3 1 0.06 14")])
def test_bad_run_lines_fail(change):
    print(f"threshold: log with {change[0].strip()!r} made {change[1].strip()!r} must fail")
    with pytest.raises(MeasureError):
        parse_runs(LOG.replace(*change), RUNS, 15)


@pytest.fixture
def fake_spice(tmp_path, monkeypatch):
    """A run folder and a fake ngspice on the path that writes square-law traces."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "fake_ngspice.py")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    return Setting({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                    "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CMSEL": "0.5"})


def test_whole_call(fake_spice):
    print("threshold: whole call on the fake ngspice gives both zeros of its square law")
    found = transistor_thresholds(fake_spice, 15, AMPLITUDES)
    assert found[0].mvppd == pytest.approx(58.8, abs=1e-6)
    assert found[1].mvppd == pytest.approx(82.2, abs=1e-6)
    assert [amplitude for amplitude, _ in found[1].points] == [0.06, 0.08, 0.1]
    assert found[0].points[0][1] == pytest.approx(6.0 * (0.05**2 - 0.0588**2), abs=1e-9)


def write_log(tmp_path, monkeypatch, text):
    path = tmp_path / "threshold_given.log"
    path.write_text(text)
    monkeypatch.setenv("THRESHOLD_LOG", str(path))


@pytest.mark.parametrize("case", ["no supply", "garbled supply", "no reset output", "garbled reset output",
                                  "error line", "run missing", "other code"])
def test_whole_call_bad_log_fails(fake_spice, tmp_path, monkeypatch, case):
    print(f"threshold: whole call with {case} must fail")
    text = {"no supply": LOG.replace("supply = 1.8000000000e+00\n", ""),
            "garbled supply": LOG.replace("supply = 1.8000000000e+00", "supply = 1.8.0"),
            "no reset output": LOG.replace("reset_output = -1.2345000000000000e-04\n", ""),
            "garbled reset output": LOG.replace("reset_output = -1.2345000000000000e-04",
                                                "reset_output = -1.2345000000000000e-04 V"),
            "error line": "Error: no such vector xdut.env\n" + LOG,
            "run missing": LOG.replace("threshold_run 2 0 0.08 15\n", ""),
            "other code": LOG}[case]
    write_log(tmp_path, monkeypatch, text)
    with pytest.raises(MeasureError):
        transistor_thresholds(fake_spice, 16 if case == "other code" else 15, AMPLITUDES)


@pytest.mark.parametrize("calibration", [RESET_OUTPUT + 21e-6, RESET_OUTPUT - 21e-6, -RESET_OUTPUT])
def test_other_sample_fails(fake_spice, calibration):
    print(f"threshold: a calibration at {calibration*1e6:.1f} uV against the run's -123.45 uV must fail")
    with pytest.raises(MeasureError, match="different samples"):
        transistor_thresholds(fake_spice, 15, AMPLITUDES, reset_output=calibration)


@pytest.mark.parametrize("calibration", [RESET_OUTPUT + 19e-6, RESET_OUTPUT - 19e-6])
def test_same_sample_within_limit(fake_spice, calibration):
    found = transistor_thresholds(fake_spice, 15, AMPLITUDES, reset_output=calibration)
    assert found[0].mvppd == pytest.approx(58.8, abs=1e-6)


def test_whole_call_garbled_trace_fails(fake_spice, monkeypatch):
    print("threshold: a trace with a word in it must fail")
    original = measure_thresholds.__globals__["read_columns"]

    def garbled(path, count):
        if path.name == "threshold_4.txt":
            path.write_text(path.read_text().replace("e-", "x-", 1))
        return original(path, count)

    monkeypatch.setitem(measure_thresholds.__globals__, "read_columns", garbled)
    with pytest.raises(MeasureError, match="not a number"):
        transistor_thresholds(fake_spice, 15, AMPLITUDES)


def test_whole_call_missing_trace_fails(fake_spice, monkeypatch):
    print("threshold: a run that wrote no trace must fail")
    original = measure_thresholds.__globals__["read_columns"]

    def missing(path, count):
        if path.name == "threshold_1.txt":
            path.unlink()
        return original(path, count)

    monkeypatch.setitem(measure_thresholds.__globals__, "read_columns", missing)
    with pytest.raises(MeasureError, match="missing"):
        transistor_thresholds(fake_spice, 15, AMPLITUDES)


@pytest.mark.parametrize("amplitudes", [{}, {2: [0.05, 0.06]}, {0: [0.05]}, {0: [0.05, float("nan")]},
                                        {0: [0.05, -0.06]}])
def test_bad_amplitudes_fail(fake_spice, amplitudes):
    with pytest.raises(MeasureError):
        transistor_thresholds(fake_spice, 15, amplitudes)


@pytest.mark.parametrize("code", [-1, 32, 15.0, "15"])
def test_bad_code_fails(fake_spice, code):
    with pytest.raises(MeasureError):
        transistor_thresholds(fake_spice, code, AMPLITUDES)


def test_no_spice_fails(fake_spice, monkeypatch):
    print("threshold: no ngspice on the path must fail")
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(MeasureError, match="not found"):
        transistor_thresholds(fake_spice, 15, AMPLITUDES)


# Decisions of the comparator

@pytest.mark.parametrize("delay", [0.5e-9, 6e-9, 9.5e-9])
def test_decisions_read_at_next_edge(delay):
    print(f"threshold: a decision that D shows {delay*1e9:g} ns after its edge is read at the next edge")
    times, clock, _, d = traces((3e-3, -1e-3, 4e-3, -2e-3), delay=delay)
    edges, states = read_decisions(times, clock, d, 0.9)
    assert edges[:4] == pytest.approx([50e-12, 10.05e-9, 20.05e-9, 30.05e-9], abs=1e-12)
    assert list(states[:8]) == [True, False, True, False] * 2
    assert len(edges) == round(RUN_END / 10e-9) - 1


def test_late_decision_is_not_read():
    print("threshold: D that changes only after the next edge belongs to the next decision")
    times, clock, _, d = traces((3e-3, -1e-3, 4e-3, -2e-3), delay=10.5e-9)
    states = read_decisions(times, clock, d, 0.9)[1]
    assert list(states[1:9]) == [True, False, True, False] * 2


def test_undecided_d_fails():
    times, clock, _, d = traces((3e-3, -1e-3, 4e-3, -2e-3))
    d = np.where((times > 108e-9) & (times < 112e-9), 0.9, d)
    with pytest.raises(MeasureError, match="no clear decision"):
        read_decisions(times, clock, d, 0.9)


@pytest.mark.parametrize("per_edge, states, trip", [
    ((3e-3, -1e-3, 4e-3, -2e-3), (True, False, True, False), Trip(0.0, 0.0, 0.0)),
    ((0.5e-3, 0.2e-3, 0.8e-3, 0.1e-3), (False, True, False, True), Trip(0.0, 0.0, 0.0)),
    ((1e-3, 2e-3, 1.5e-3, 2.5e-3), (True, True, True, True), Trip(3e-3, -1e-3, 0.0)),
])
def test_decisions_agree_with_trip(per_edge, states, trip):
    print(f"threshold: decisions {states} at {per_edge} agree with trips {trip.rising}, {trip.falling} V")
    times, clock, difference, d = traces(per_edge, states=states)
    assert checked_decisions(times, clock, difference, d, 0.9, trip) == list(states)


@pytest.mark.parametrize("per_edge, states, trip", [
    ((3e-3, 1.5e-3, 4e-3, 2e-3), (True, False, True, True), Trip(0.0, 0.0, 0.0)),
    ((-3e-3, -1.5e-3, -4e-3, -2e-3), (False, True, False, False), Trip(0.0, 0.0, 0.0)),
    ((2e-3, 1e-3, 1.5e-3, 0.5e-3), (True, False, False, False), Trip(-1e-3, -1e-3, 0.0)),
    ((0.5e-3, -0.5e-3, 1e-3, 0.0), (False, False, True, False), Trip(3e-3, -1e-3, 0.0)),
])
def test_decisions_against_trip_fail(per_edge, states, trip):
    print(f"threshold: decisions {states} at {per_edge} contradict trips {trip.rising}, {trip.falling} V")
    times, clock, difference, d = traces(per_edge, states=states)
    with pytest.raises(MeasureError, match="against its trip"):
        checked_decisions(times, clock, difference, d, 0.9, trip)


def test_decision_margin():
    assert 0.2e-3 <= DECISION_MARGIN_V <= 2e-3


@pytest.mark.parametrize("trip", [2e-3, -3e-3])
def test_trip_moves_threshold(fake_spice, monkeypatch, trip):
    print(f"threshold: a comparator tripping at {trip*1e3:+.0f} mV moves each zero of the square law to its level")
    monkeypatch.setenv("FAKE_TRIP", str(trip))
    found = transistor_thresholds(fake_spice, 15, AMPLITUDES, trip=Trip(trip, trip, 0.0))
    assert found[0].mvppd == pytest.approx(1e3 * math.sqrt(0.0588**2 + trip / 6.0), abs=1e-6)
    assert found[1].mvppd == pytest.approx(1e3 * math.sqrt(0.0822**2 + trip / 6.0), abs=1e-6)
    assert abs(found[0].mvppd - 58.8) > 1.5


def test_trip_against_decisions_fails(fake_spice, monkeypatch):
    print("threshold: a trip of +8 mV given for a comparator that trips at zero must fail")
    monkeypatch.setenv("FAKE_TRIP", "0")
    with pytest.raises(MeasureError, match="against its trip"):
        transistor_thresholds(fake_spice, 15, AMPLITUDES, trip=Trip(8e-3, 8e-3, 0.0))


def test_a_run_setting_reaches_every_deck(tmp_path):
    # ith given to the bench (signoff's --at ith) is appended after the deck's own value, so it wins
    from measure.calibrated import ROOT, compose
    folder = tmp_path
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    setting = Setting({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CMSEL": "0", "SIGNOFF_ITH": "7e-6"})
    text = compose(ROOT / "benches" / "calibrate.sp", setting, {"code": 3})
    lines = text.splitlines()
    assert lines.index(".param ith=7e-6") > lines.index(".param ith=6.8u")
    assert ".param code=3" in lines
