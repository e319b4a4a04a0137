"""Tests of the offset measurement."""

import subprocess
import sys

import pytest

from measure.offset import input_offset
from measure.tables import MeasureError


def write_sweep(path, offset, gain=10.0):
    rows = []
    for step in range(-50, 51):
        differential = step * 1e-3
        output = gain * (differential - offset)
        rows.append(f"{differential/2:.6e} {output:.6e} {differential/2:.6e} {differential:.6e}")
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.offset"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_known_offset_and_sign(tmp_path):
    print("offset: known +3.2 mV and -3.2 mV sweeps")
    write_sweep(tmp_path / "plus.txt", 3.2e-3)
    write_sweep(tmp_path / "minus.txt", -3.2e-3)
    assert input_offset(tmp_path / "plus.txt") == pytest.approx(3.2e-3, abs=1e-5)
    assert input_offset(tmp_path / "minus.txt") == pytest.approx(-3.2e-3, abs=1e-5)


def test_inverted_gain_keeps_offset(tmp_path):
    write_sweep(tmp_path / "inverted.txt", 2e-3, gain=-8.0)
    assert input_offset(tmp_path / "inverted.txt") == pytest.approx(2e-3, abs=1e-5)


@pytest.mark.parametrize("order", [(1.0, 3.5, 2.0), (3.5, 1.0, 2.0), (2.0, 1.0, -3.5)])
def test_worst_of_three_in_any_order(tmp_path, order):
    print(f"offset: worst of {order} mV")
    write_sweep(tmp_path / "offset_raw.txt", 12e-3)
    for index, value in enumerate(order):
        write_sweep(tmp_path / f"offset_trim_{index}.txt", value * 1e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert float(values["vos_trim_mv"]) == pytest.approx(3.5, abs=0.01)
    assert float(values["vos_raw_mv"]) == pytest.approx(12.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    write_sweep(tmp_path / "offset_raw.txt", 1e-3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_sweep(tmp_path / "offset_raw.txt", 1e-3)
    for index in range(3):
        write_sweep(tmp_path / f"offset_trim_{index}.txt", 1e-3)
    (tmp_path / "offset_trim_1.txt").write_text("0.0 nan 0.0 0.0\n1 2 3 4\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vos_" not in result.stdout


def test_no_crossing_fails(tmp_path):
    write_sweep(tmp_path / "far.txt", 80e-3)
    with pytest.raises(MeasureError):
        input_offset(tmp_path / "far.txt")
