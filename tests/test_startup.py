"""Tests of the start-up settling measurement."""

import math
import subprocess
import sys

import pytest

from measure.startup import settle_time
from measure.tables import MeasureError


def exponential(time, start, tau, final=1e-6):
    return [0.0 if moment < start else final * (1 - math.exp(-(moment - start) / tau)) for moment in time]


def grid(stop=3e-6, step=1e-9):
    return [index * step for index in range(int(stop / step) + 1)]


def test_known_settling():
    print("startup: first-order rise, tau 100 ns, settles in 3 tau")
    time = grid()
    current = exponential(time, 1e-6, 100e-9)
    settle = settle_time(time, current, 1e-6, 2.9e-6)
    assert settle == pytest.approx(100e-9 * math.log(20), abs=2e-9)


def test_overshoot_counts():
    time = grid()
    current = [1e-6 * (1.2 if 1.2e-6 < moment < 1.5e-6 else 1.0) for moment in time]
    assert settle_time(time, current, 1e-6, 2.9e-6) == pytest.approx(0.5e-6, abs=2e-9)


def test_never_settles_fails():
    time = grid()
    current = [1e-6 * (1 + 0.5 * math.sin(moment * 2e7)) for moment in time]
    with pytest.raises(MeasureError):
        settle_time(time, current, 1e-6, 2.9e-6)


def write_case(folder, taus):
    time = grid()
    (folder / "startup_events.txt").write_text("0 1e-6\n1 3e-6\n")
    rows = []
    currents = [exponential(time, 1e-6, tau) for tau in taus]
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{moment:.6e} {current[index]:.6e}" for current in currents))
    (folder / "startup_bias.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.startup"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


@pytest.mark.parametrize("taus", [(50e-9, 200e-9, 50e-9, 50e-9), (200e-9, 50e-9, 50e-9, 50e-9)])
def test_slowest_line_in_any_order(tmp_path, taus):
    print(f"startup: slowest of {taus}")
    write_case(tmp_path, taus)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("settle_ns = ")[1])
    assert value == pytest.approx(200 * math.log(20), abs=2)


def test_missing_or_garbled_fails(tmp_path):
    write_case(tmp_path, (50e-9,) * 4)
    (tmp_path / "startup_events.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout
    write_case(tmp_path, (50e-9,) * 4)
    (tmp_path / "startup_bias.txt").write_text("0 1 2\nx y z\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout
