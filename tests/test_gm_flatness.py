"""Tests of the gm flatness measurement."""

import subprocess
import sys

import pytest

sys.path.insert(0, "measure")
import gm_flatness  # noqa: E402


def write_table(path, gains, start=0.15, stop=1.65, extra="", mid=4.0):
    # Evenly spaced points, then the mid-rail point of a 1.8 V supply as the bench writes it last
    count = len(gains)
    lines = []
    for index, gain in enumerate(gains):
        cm = start + (stop - start) * index / (count - 1)
        lines.append(f"2.5e7 {cm:.6f} {gain:.6f}")
    if mid is not None:
        lines.append(f"2.5e7 0.900000 {mid:.6f}")
    path.write_text("\n".join(lines) + "\n" + extra)


def run_post(folder, vdd="1.8"):
    env = {"SIGNOFF_DIR": str(folder), "PATH": ""}
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "measure/gm_flatness.py"], capture_output=True, text=True, env=env)


def figure(stdout):
    values = dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return float(values["gm_dev_pct"])


def test_flat_gain_is_zero(tmp_path):
    write_table(tmp_path / "gm_table.txt", [4.0] * 16)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("low, high, expected", [(3.6, 4.2, 10.0), (4.2, 3.6, 10.0), (4.4, 3.8, 10.0)])
def test_known_deviation_in_both_orders(tmp_path, low, high, expected):
    # 16 points, mid-rail gain 4; the worst end sets the figure whichever end it is
    print(f"gm flatness: ends {low} and {high} around 4.0")
    gains = [4.0] * 16
    gains[0], gains[-1] = low, high
    write_table(tmp_path / "gm_table.txt", gains)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(expected, abs=0.01)


def test_deviation_is_relative_to_mid_rail_not_the_mean(tmp_path):
    # Rising gain 3.0 to 5.0: mid-rail is 4.0, so the worst is 25 percent, not 50 or 66
    gains = [3.0 + 2.0 * index / 15 for index in range(16)]
    write_table(tmp_path / "gm_table.txt", gains, mid=4.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(25.0, abs=0.01)


def test_reference_is_the_mid_rail_point_not_an_interpolation(tmp_path):
    # Gain 4.0 at every swept point but a dip to 3.6 at 0.9 V, between the points at 0.85 and 0.95 V:
    # against the measured mid-rail gain the ends lie 11.1 percent high, where an interpolation gives 0
    write_table(tmp_path / "gm_table.txt", [4.0] * 16, mid=3.6)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(100 * (4.0 / 3.6 - 1), abs=0.01)


def test_bend_above_mid_rail_counts_in_both_directions(tmp_path):
    # The same bend upwards: the ends lie 9.1 percent low
    write_table(tmp_path / "gm_table.txt", [4.0] * 16, mid=4.4)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(100 * (1 - 4.0 / 4.4), abs=0.01)


def test_missing_mid_rail_point_fails(tmp_path):
    write_table(tmp_path / "gm_table.txt", [4.0] * 16, mid=None)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mid-rail" in result.stderr
    assert "gm_dev_pct" not in result.stdout


def test_mid_rail_of_another_supply_fails(tmp_path):
    # A table swept for 1.8 V judged at 1.62 V spans 0.15 to 1.47 V but has no point at 0.81 V
    write_table(tmp_path / "gm_table.txt", [4.0] * 16)
    result = run_post(tmp_path, vdd="1.62")
    assert result.returncode != 0
    assert "mid-rail" in result.stderr
    assert "gm_dev_pct" not in result.stdout


def test_vdd_taken_from_sweep_without_environment(tmp_path):
    gains = [4.0] * 16
    gains[0] = 3.0
    write_table(tmp_path / "gm_table.txt", gains)
    result = run_post(tmp_path, vdd=None)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(25.0, abs=0.01)


def test_rows_in_any_order(tmp_path):
    path = tmp_path / "gm_table.txt"
    write_table(path, [4.0] * 15 + [5.0])
    path.write_text("\n".join(reversed(path.read_text().split("\n")[:-1])) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(25.0, abs=0.01)


def test_missing_table_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gm_dev_pct" not in result.stdout


def test_garbled_row_fails(tmp_path):
    write_table(tmp_path / "gm_table.txt", [4.0] * 16, extra="2.5e7 0.9 nan-ish\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gm_dev_pct" not in result.stdout


def test_too_few_points_fails(tmp_path):
    # 13 evenly spaced points and the mid-rail point
    write_table(tmp_path / "gm_table.txt", [4.0] * 13)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "need at least" in result.stderr


def test_sweep_short_of_the_rails_fails(tmp_path):
    write_table(tmp_path / "gm_table.txt", [4.0] * 16, start=0.3)
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_negative_gain_fails():
    rows = [(0.15 + 0.1 * index, 4.0) for index in range(16)] + [(0.9, 4.0)]
    rows[3] = (rows[3][0], -4.0)
    with pytest.raises(SystemExit):
        gm_flatness.gm_deviation(rows, 1.8)
