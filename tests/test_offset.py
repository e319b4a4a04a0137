"""Tests of the offset measurement and its calibration runs."""

import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from measure.calibrated import same_sample
from measure.offset import gain_ratios, input_offset, points, worst
from measure.tables import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

CALIBRATION_LOG = """trim_code = 1.6000000000e+01
cal_done = 1.0000000000e+00
cal_fail = 0.0000000000e+00
reset_output = -1.815172051e-01
"""

# Nominal gains of the corner: the stored sample is 0.925, 0.9 and 1.1 of them
NOMINAL_LOG = """reset_output = -1.780000000e-01
point trimmed 0 0.1 -1.000e-04 8.00
point trimmed 0.25 0.38 -1.000e-04 8.00
point trimmed 0.5 0.9 2.000e-04 8.00
point trimmed 0.75 1.3 -1.000e-04 8.00
point trimmed 1 1.7 -1.000e-04 7.00
"""

# Stand-in for ngspice: copies a canned log by deck name
FAKE_SPICE = """#!/usr/bin/env python3
import sys
from pathlib import Path
deck = Path(sys.argv[-1])
print(Path(__file__).with_name(deck.stem + ".log").read_text(), end="")
"""


def test_known_offset_and_sign():
    print("offset: 14.8 mV out at gain 7.4 is -2 mV in, and +2 mV for -14.8 mV")
    assert input_offset(14.8e-3, 7.4) == pytest.approx(-2e-3, rel=1e-6)
    assert input_offset(-14.8e-3, 7.4) == pytest.approx(2e-3, rel=1e-6)
    assert input_offset(14.8e-3, -7.4) == pytest.approx(2e-3, rel=1e-6)


def test_points_from_case():
    print("offset: points of the stored hold log")
    untrimmed, trimmed = points((CASES / "offset_hold.log").read_text())
    assert untrimmed == [(0.1, 1.443e-02, 7.40)]
    offsets = [input_offset(*trimmed[share][1:]) for share in (0, 0.5, 1)]
    assert offsets == pytest.approx([1e-3, -3e-3, 2e-3], rel=1e-6)
    assert worst(offsets) == pytest.approx(3e-3)


@pytest.mark.parametrize("order", [(1.0, 3.5, -2.0), (3.5, -2.0, 1.0), (-2.0, 1.0, -3.5)])
def test_worst_in_any_order(order):
    print(f"offset: worst of {order} mV")
    assert worst([value * 1e-3 for value in order]) == pytest.approx(3.5e-3)


@pytest.mark.parametrize("output, gain", [(1e-3, 0.0), (float("nan"), 7.0), (1e-3, float("inf")), (1e-3, 0.1)])
def test_no_gain_fails(output, gain):
    with pytest.raises(MeasureError):
        input_offset(output, gain)


@pytest.mark.parametrize("drop", ["point untrimmed", "point trimmed 0.5 ", "point trimmed 0.25 "])
def test_missing_point_fails(drop):
    text = "\n".join(line for line in (CASES / "offset_hold.log").read_text().splitlines() if not line.startswith(drop))
    with pytest.raises(MeasureError):
        points(text)


def test_garbled_point_fails():
    text = (CASES / "offset_hold.log").read_text().replace("2.160e-02", "2.160e-02x")
    with pytest.raises(MeasureError):
        points(text)


def run_command(tmp_path, bench, hold, calibration=CALIBRATION_LOG, cmsel="0", environment=None, nominal=None):
    """Run measure.BENCH against a fake ngspice that replays the calibration log and the bench's hold log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    spice = tools / "ngspice"
    spice.write_text(FAKE_SPICE)
    spice.chmod(spice.stat().st_mode | stat.S_IEXEC)
    (tools / "calibrate.log").write_text(calibration)
    (tools / f"{bench}.log").write_text(hold)
    (tools / f"{bench}_nominal.log").write_text(nominal if nominal is not None else NOMINAL_LOG)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    given = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
             "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
             "SIGNOFF_CMSEL": cmsel}
    given.update(environment or {})
    given = {name: value for name, value in given.items() if value is not None}
    return subprocess.run([sys.executable, "-m", f"measure.{bench}"], capture_output=True, text=True, cwd=ROOT,
                          env=given)


def run_offset(tmp_path, calibration=CALIBRATION_LOG, hold=None, environment=None, nominal=None):
    hold = (CASES / "offset_hold.log").read_text() if hold is None else hold
    return run_command(tmp_path, "offset", hold, calibration, "0", environment, nominal)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


@pytest.fixture
def controller():
    if not (ROOT / "build" / "rtl" / "wake_ctrl.vvp").is_file():
        pytest.fail("build/rtl/wake_ctrl.vvp missing: run make")


def test_whole_run(tmp_path, controller):
    print("offset: whole run on canned logs")
    result = run_offset(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vos_trim_mv"] == pytest.approx(3.0, abs=1e-3)
    assert values["vos_raw_mv"] == pytest.approx(1.95, abs=1e-3)
    assert values["code_diff"] == -1
    assert values["trim_code"] == 16
    assert values["gain_ratio"] == pytest.approx(0.9, abs=1e-4)


NOMINAL = {0: (0.1, 0.0, 7.0), 0.5: (0.9, 0.0, 7.0), 1: (1.7, 0.0, 7.0)}


def test_gain_ratio_picks_the_least_in_any_order():
    print("offset: gain ratios against the corner without mismatch")
    for gains in ([3.5, 7.0, 7.7], [7.7, 3.5, 7.0], [7.0, 7.7, 3.5]):
        trimmed = {share: (cm, 0.0, gain) for (share, (cm, _, _)), gain in zip(NOMINAL.items(), gains)}
        assert min(gain_ratios(trimmed, NOMINAL)) == pytest.approx(0.5)


@pytest.mark.parametrize("change", [{1: (1.6, 0.0, 7.0)}, {0.5: (0.9, 0.0, 0.01)}, {0.5: (0.9, 0.0, float("nan"))},
                                    {0.75: (1.3, 0.0, 7.0)}])
def test_gain_ratio_refuses_other_points(change):
    with pytest.raises(MeasureError):
        gain_ratios(NOMINAL, {**NOMINAL, **change})


def test_collapse_between_the_offset_points_is_seen(tmp_path, controller):
    print("offset: a gain lost at 0.38 V only sets gain_ratio")
    hold = (CASES / "offset_hold.log").read_text().replace("point trimmed 0.25 0.38 1.000e-03 7.30",
                                                          "point trimmed 0.25 0.38 1.000e-03 1.90")
    result = run_offset(tmp_path, hold=hold)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_ratio"] == pytest.approx(1.9 / 8.0, abs=1e-4)


def test_same_sample_limit_between_runs_and_samples():
    print("offset: 2.2 uV between runs of one sample passes, 53 uV between samples fails, in both orders")
    for first, second in ((-0.18, -0.18 + 2.2e-6), (-0.18 + 2.2e-6, -0.18)):
        assert same_sample(first, second) == pytest.approx(2.2e-6)
    for first, second in ((-0.18, -0.18 + 53e-6), (-0.18 + 53e-6, -0.18)):
        with pytest.raises(MeasureError):
            same_sample(first, second)


@pytest.mark.parametrize("case", ["other sample", "not finished", "error line", "no code", "no cmsel", "no spice",
                                  "no nominal point"])
def test_failures(tmp_path, controller, case):
    print(f"offset: {case} must fail")
    calibration, hold, environment, nominal = CALIBRATION_LOG, None, {}, None
    if case == "other sample":
        hold = (CASES / "offset_hold.log").read_text().replace("-1.815172051e-01", "-1.825172051e-01")
    elif case == "not finished":
        calibration = CALIBRATION_LOG.replace("cal_done = 1.0", "cal_done = 0.0")
    elif case == "error line":
        hold = "Error: no such vector xdut.c2p\n" + (CASES / "offset_hold.log").read_text()
    elif case == "no code":
        calibration = CALIBRATION_LOG.replace("trim_code", "trim_cod")
    elif case == "no cmsel":
        environment = {"SIGNOFF_CMSEL": None}
    elif case == "no spice":
        environment = {"PATH": "/nonexistent"}
    elif case == "no nominal point":
        nominal = NOMINAL_LOG.replace("point trimmed 0.5 0.9", "point trimmed 0.5")
    result = run_offset(tmp_path, calibration, hold, environment, nominal)
    assert result.returncode != 0
    assert "vos_" not in result.stdout
