"""Tests of the comparator's listening trip measurement."""

import os
from pathlib import Path

import numpy as np
import pytest

from measure.calibrated import Setting
from measure.listen_offset import HOLD, RAMP, RUN_END, OutsideRamp, Trip, change, listen_offset, trip_from_traces
from measure.tables import MeasureError

CASES = Path(__file__).parent / "cases" / "listen_offset"
RESET_OUTPUT = -1.2345e-4
LIMIT = 20e-6

# ENV - ENVREF of the synthetic ramp: held at -6 mV, up to +6 mV and back, 0.4 mV a decision
LOW_V, HIGH_V = -6e-3, 6e-3


def traces(rising, falling=None, kick=0.0, drift=0.0, invert=False, chatter=None, d_level=None):
    """Clock, D, ENV, ENVREF and line of a comparator with the given trips on the ramp.

    The decision at each rising edge uses the rising trip after a low decision and the falling trip after a
    high one, and D shows it 1 ns after the edge. chatter flips the decisions at those ENV - ENVREF levels (V)."""
    falling = rising if falling is None else falling
    times = np.arange(0, RUN_END + 25e-12, 50e-12)
    level = np.interp(times, [0, HOLD, HOLD + RAMP, RUN_END], [LOW_V, LOW_V, HIGH_V, LOW_V])
    level = level + drift * np.clip(times, 0, HOLD) / HOLD
    level = np.where(times < 20e-9, level - kick, level)
    phase = times % 10e-9
    clock = np.clip(np.minimum(phase / 100e-12, (5.1e-9 - phase) / 100e-12), 0, 1) * 1.8

    # Decide at each edge, holding the last decision
    edges = np.arange(0, times[-1], 10e-9) + 50e-12
    sampled = np.interp(edges, times, level)
    states, state = [], False
    for value in sampled:
        state = value > (falling if state else rising)
        if chatter is not None and np.any(np.abs(value - np.asarray(chatter)) < 0.2e-3):
            state = not state
        states.append(state != invert)
    index = np.searchsorted(edges + 1e-9, times, side="right") - 1
    d = np.where(index >= 0, np.array(states)[np.clip(index, 0, None)], False) * 1.8
    if d_level is not None:
        d = np.where(index == 70, d_level, d)
    line = 0.027 + level / 3
    return times, clock, d, 1.0 + level, np.full_like(times, 1.0), line


def measure(**options):
    return trip_from_traces(*traces(**options), 1.8)


@pytest.mark.parametrize("trip", [1.3e-3, -2.1e-3, 3.9e-3])
def test_known_trip(trip):
    print(f"listen_offset: a comparator tripping at {trip*1e3:+.1f} mV is read within half a decision's step")
    found = measure(rising=trip)
    assert found.rising == pytest.approx(trip, abs=0.21e-3)
    assert found.falling == pytest.approx(trip, abs=0.21e-3)
    assert found.resolution == pytest.approx(0.4e-3, rel=0.02)
    assert found.line == pytest.approx(0.027 + trip / 3, abs=0.15e-3)


def test_trip_sign():
    print("listen_offset: trips of +3 and -3 mV come out with their signs")
    assert measure(rising=3e-3).rising > 2.7e-3
    assert measure(rising=-3e-3).rising < -2.7e-3


@pytest.mark.parametrize("rising, falling", [(2.5e-3, -1.5e-3), (1.5e-3, -2.5e-3), (-0.5e-3, -3.5e-3)])
def test_hysteresis_both_ways(rising, falling):
    print(f"listen_offset: rising trip {rising*1e3:+.1f} mV and falling trip {falling*1e3:+.1f} mV are told apart")
    found = measure(rising=rising, falling=falling)
    assert found.rising == pytest.approx(rising, abs=0.21e-3)
    assert found.falling == pytest.approx(falling, abs=0.21e-3)
    assert found.hysteresis == pytest.approx(rising - falling, abs=0.42e-3)


def test_rising_trip_below_falling_fails():
    print("listen_offset: a rising trip below the falling one flips every decision between them and must fail")
    with pytest.raises(MeasureError, match="chatter"):
        measure(rising=-1.5e-3, falling=2.5e-3)


@pytest.mark.parametrize("kick", [0.3e-3, -0.8e-3])
def test_kick(kick):
    print(f"listen_offset: a clocked level {kick*1e3:+.1f} mV from the unclocked start is the kick")
    found = measure(rising=1e-3, kick=kick)
    assert found.kick == pytest.approx(kick, abs=1e-9)
    assert found.unclocked == pytest.approx(found.rising - kick, abs=1e-12)


@pytest.mark.parametrize("trip, words", [(8e-3, "never change.*all low"), (-8e-3, "never change.*all high"),
                                         (5.5e-3, "too near"), (-5.6e-3, "too near")])
def test_no_crossing_fails(trip, words):
    print(f"listen_offset: a trip at {trip*1e3:+.1f} mV, outside the ramp or at its end, must fail")
    with pytest.raises(OutsideRamp, match=words):
        measure(rising=trip)


def test_wrong_sense_fails():
    print("listen_offset: D high below the trip must fail")
    with pytest.raises(MeasureError, match="wrong sense"):
        measure(rising=1e-3, invert=True)


@pytest.mark.parametrize("levels", [[4e-3], [-2e-3, 5e-3]])
def test_chatter_fails(levels):
    print(f"listen_offset: decisions that flip at {levels} V as well as at the trip must fail")
    with pytest.raises(MeasureError, match="chatter"):
        measure(rising=1e-3, chatter=levels)


def test_undecided_fails():
    print("listen_offset: D at half the supply must fail")
    with pytest.raises(MeasureError, match="no clear decision"):
        measure(rising=1e-3, d_level=0.9)


def test_unsettled_hold_fails():
    print("listen_offset: 0.5 mV of drift through the hold must fail")
    with pytest.raises(MeasureError, match="settled"):
        measure(rising=1e-3, drift=0.5e-3)


def test_short_trace_fails():
    times, clock, d, env, envref, line = traces(rising=1e-3)
    keep = times < RUN_END - 100e-9
    with pytest.raises(MeasureError, match="runs from"):
        trip_from_traces(times[keep], clock[keep], d[keep], env[keep], envref[keep], line[keep], 1.8)


def test_change_rules():
    print("listen_offset: one change in the ramp's direction, away from its ends, with a small step")
    levels = np.arange(10) * 0.4e-3
    assert change(levels, levels > 1.9e-3, True) == pytest.approx((1.8e-3, 0.4e-3))
    assert change(levels[::-1], levels[::-1] > 1.9e-3, False) == pytest.approx((1.8e-3, 0.4e-3))
    with pytest.raises(MeasureError, match="wrong sense"):
        change(levels, levels < 1.9e-3, True)
    with pytest.raises(MeasureError, match="steps by"):
        change(levels * 4, levels > 1.9e-3, True)
    with pytest.raises(MeasureError, match="against"):
        change(np.r_[levels[:5], levels[3:8]], np.arange(10) >= 5, True)


def test_trip_properties():
    trip = Trip(rising=3e-3, falling=1e-3, kick=-0.5e-3)
    assert trip.hysteresis == pytest.approx(2e-3)
    assert trip.unclocked == pytest.approx(3.5e-3)


# Whole call on a stand-in for ngspice

@pytest.fixture
def fake_spice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "fake_ngspice.py")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for name in ("FAKE_TRIP", "FAKE_KICK", "FAKE_RESET_OUTPUT", "LISTEN_LOG"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    return Setting({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                    "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CMSEL": "0"})


def call(setting, code=15, low=0.0215, high=0.0305, reset_output=RESET_OUTPUT):
    return listen_offset(setting, code, low, high, reset_output, LIMIT)


@pytest.mark.parametrize("trip, kick", [(1.5e-3, 0.2e-3), (-2.5e-3, -0.6e-3)])
def test_whole_call(fake_spice, monkeypatch, trip, kick):
    print(f"listen_offset: whole call on the stand-in reads its {trip*1e3:+.1f} mV trip and {kick*1e3:+.1f} mV kick")
    monkeypatch.setenv("FAKE_TRIP", str(trip))
    monkeypatch.setenv("FAKE_KICK", str(kick))
    found = call(fake_spice)
    assert found.rising == pytest.approx(trip, abs=0.21e-3)
    assert found.hysteresis == pytest.approx(0, abs=0.45e-3)
    assert found.kick == pytest.approx(kick, abs=1e-9)
    deck = (fake_spice.folder / "listen_offset.sp").read_text()
    assert ".param low=0.0215" in deck and ".param code=15" in deck


@pytest.mark.parametrize("calibration", [RESET_OUTPUT + 21e-6, RESET_OUTPUT - 21e-6])
def test_other_sample_fails(fake_spice, calibration):
    print("listen_offset: a run 21 uV from the calibration's reset state holds another sample and must fail")
    with pytest.raises(MeasureError, match="different samples"):
        call(fake_spice, reset_output=calibration)


@pytest.mark.parametrize("case", ["no supply", "no reset output", "garbled reset output", "other code",
                                  "error line"])
def test_bad_log_fails(fake_spice, tmp_path, monkeypatch, case):
    print(f"listen_offset: a log with {case} must fail")
    log = "supply = 1.800000e+00\nreset_output = -1.2345e-04\napplied = 1.500000e+01\n"
    text = {"no supply": log.replace("supply = 1.800000e+00\n", ""),
            "no reset output": log.replace("reset_output = -1.2345e-04\n", ""),
            "garbled reset output": log.replace("-1.2345e-04", "-1.23.45e-04"),
            "other code": log.replace("applied = 1.5", "applied = 1.4"),
            "error line": "Error: no such vector xdut.env\n" + log}[case]
    path = tmp_path / "given.log"
    path.write_text(text)
    monkeypatch.setenv("LISTEN_LOG", str(path))
    with pytest.raises(MeasureError):
        call(fake_spice)


def test_missing_trace_fails(fake_spice, monkeypatch):
    print("listen_offset: a run that wrote no trace must fail")
    original = listen_offset.__globals__["read_columns"]

    def missing(path, count):
        path.unlink()
        return original(path, count)

    monkeypatch.setitem(listen_offset.__globals__, "read_columns", missing)
    with pytest.raises(MeasureError, match="missing"):
        call(fake_spice)


def test_garbled_trace_fails(fake_spice, monkeypatch):
    print("listen_offset: a trace with a word in it must fail")
    original = listen_offset.__globals__["read_columns"]

    def garbled(path, count):
        path.write_text(path.read_text().replace("e-", "x-", 1))
        return original(path, count)

    monkeypatch.setitem(listen_offset.__globals__, "read_columns", garbled)
    with pytest.raises(MeasureError, match="not a number"):
        call(fake_spice)


@pytest.mark.parametrize("code, low, high", [(-1, 0.02, 0.03), (32, 0.02, 0.03), (15.0, 0.02, 0.03),
                                             (15, 0.03, 0.02), (15, -0.01, 0.03), (15, 0.02, float("nan"))])
def test_bad_arguments_fail(fake_spice, code, low, high):
    with pytest.raises(MeasureError):
        call(fake_spice, code, low, high)
