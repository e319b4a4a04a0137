"""Tests of the step-response phase margin."""

import math
import subprocess
import sys

import pytest

from measure.step_margin import overshoot, phase_margin
from measure.tables import MeasureError


def response(damping, size=5e-3, start=0.9, step_at=500e-9, natural=2 * math.pi * 5e6, end=3e-6):
    """Second-order closed-loop step, as wrdata pairs of the gate and the marker."""
    rows = []
    root = math.sqrt(1 - damping**2)
    for index in range(int(end / 1e-9)):
        time = index * 1e-9
        rel = time - step_at
        if rel < 0:
            value, mark = start, 0.0
        else:
            decay = math.exp(-damping * natural * rel)
            shape = 1 - decay * (math.cos(root * natural * rel) + damping / root * math.sin(root * natural * rel))
            value, mark = start + size * shape, 1.0
        rows.append(f"{time:.6e} {value:.9e} {time:.6e} {mark:.1f}")
    return "\n".join(rows) + "\n"


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.step_margin"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_known_margins():
    print("step margin: damping 0.5 overshoots 16.3% and has 51.8 degrees")
    assert phase_margin(0.163) == pytest.approx(51.8, abs=0.3)
    assert phase_margin(0.046) == pytest.approx(65.2, abs=0.5)
    assert phase_margin(0.0) == 90.0


@pytest.mark.parametrize("size", [5e-3, -5e-3])
def test_overshoot_of_either_sign(tmp_path, size):
    print(f"step margin: step of {size*1e3:+.0f} mV at damping 0.5")
    (tmp_path / "balance_step.txt").write_text(response(0.5, size))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["balance_overshoot_pct"] == pytest.approx(16.3, abs=0.3)
    assert values["balance_pm_deg"] == pytest.approx(51.8, abs=0.5)


@pytest.mark.parametrize("damping, margin", [(0.3, 33.0), (0.7, 65.2)])
def test_less_damping_less_margin(tmp_path, damping, margin):
    (tmp_path / "balance_step.txt").write_text(response(damping))
    values = figures(run_post(tmp_path).stdout)
    assert values["balance_pm_deg"] == pytest.approx(margin, abs=1.5)


def test_unsettled_fails(tmp_path):
    (tmp_path / "balance_step.txt").write_text(response(0.02, end=1.2e-6))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "balance_pm_deg" not in result.stdout


def test_no_step_fails():
    time = [index * 1e-9 for index in range(1000)]
    with pytest.raises(MeasureError):
        overshoot(time, [0.9] * 1000, 500e-9)


def test_missing_and_garbled_fail(tmp_path):
    assert run_post(tmp_path).returncode != 0
    text = response(0.5).replace("9.0", "9.x", 1)
    (tmp_path / "balance_step.txt").write_text(text)
    assert run_post(tmp_path).returncode != 0


def test_no_marker_fails(tmp_path):
    (tmp_path / "balance_step.txt").write_text(response(0.5).replace(" 1.0\n", " 0.0\n"))
    assert run_post(tmp_path).returncode != 0
