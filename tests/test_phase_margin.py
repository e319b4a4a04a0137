"""Tests of the phase-margin measurement from two injections."""

import cmath
import math
import subprocess
import sys

import pytest

sys.path.insert(0, "measure")
import phase_margin  # noqa: E402

# Node conductances of the synthetic loop: driver, gate load and break resistor
GD, GL, GB = 1e-4, 2e-5, 1e-3


def two_pole(dc_gain, pole1, pole2):
    return lambda freq: dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def analytic_margin(gain, low=1.0, high=1e10):
    # Bisect |T| = 1 on a log axis, then read 180 + phase
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(gain(mid)) > 1:
            low = mid
        else:
            high = mid
    return 180 + math.degrees(cmath.phase(gain(low)))


def node_voltages(loop, freq, injection):
    # Driver source A*vt behind GD, gate load GL, break GB; A chosen so that the loop gain is T
    total = 1 / GD + 1 / GB + 1 / GL
    amplifier = -loop * total * GL
    h = amplifier * GD
    driver_current = -1.0 if injection == "v" else 0.0
    # (GL+GB) vt - GB vd = 1 ; (GD+GB) vd - (GB+h) vt = driver_current
    a11, a12, a21, a22 = -GB, GL + GB, GD + GB, -(GB + h)
    det = a11 * a22 - a12 * a21
    vd = (1.0 * a22 - a12 * driver_current) / det
    vt = (a11 * driver_current - a21 * 1.0) / det
    return vd, vt


def write_runs(folder, name, loop, points=20):
    for injection in ("v", "i"):
        lines = []
        for index in range(10 * points + 1):
            freq = 10 ** (index / points)
            vd, vt = node_voltages(loop(freq), freq, injection)
            lines.append(f"{freq:.9e} {vd.real:.12e} {vd.imag:.12e} {vt.real:.12e} {vt.imag:.12e}")
        (folder / f"loop_{name}_{injection}.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, "measure/phase_margin.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def figures(stdout):
    return {key: float(value) for key, value in (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_recovers_loop_gain(tmp_path):
    loop = two_pole(300.0, 1e3, 1e7)
    write_runs(tmp_path, "cmfb", loop)
    gains = phase_margin.loop_gain(phase_margin.read_run(tmp_path / "loop_cmfb_v.txt"),
                                   phase_margin.read_run(tmp_path / "loop_cmfb_i.txt"))
    for freq, gain in gains[::25]:
        assert abs(gain / loop(freq) - 1) < 1e-3


@pytest.mark.parametrize("pole2", [3e5, 3e6, 3e7])
def test_known_margin(tmp_path, pole2):
    loop = two_pole(1000.0, 1e3, pole2)
    expected = analytic_margin(loop)
    print(f"phase margin: two poles, second at {pole2:g} Hz, expected {expected:.2f} deg")
    write_runs(tmp_path, "cmfb", loop)
    margin = phase_margin.measure(tmp_path, "cmfb")[0]
    assert margin == pytest.approx(expected, abs=1.0)


def test_positive_feedback_is_zero_margin(tmp_path):
    write_runs(tmp_path, "cmfb", two_pole(-1000.0, 1e3, 1e7))
    assert phase_margin.measure(tmp_path, "cmfb")[0] == 0.0


def test_open_loop_has_no_crossing(tmp_path):
    write_runs(tmp_path, "cmfb", two_pole(0.5, 1e3, 1e7))
    assert phase_margin.measure(tmp_path, "cmfb")[0] is None


@pytest.mark.parametrize("first, second", [(3e7, 3e5), (3e5, 3e7)])
def test_worst_fdp_loop_in_both_orders(tmp_path, first, second):
    write_runs(tmp_path, "cmfb", two_pole(1000.0, 1e3, 1e8))
    write_runs(tmp_path, "fdpn", two_pole(1000.0, 1e3, first))
    write_runs(tmp_path, "fdpp", two_pole(1000.0, 1e3, second))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    worst = analytic_margin(two_pole(1000.0, 1e3, 3e5))
    assert values["fdp_pm_deg"] == pytest.approx(worst, abs=1.0)
    assert values["cmfb_pm_deg"] == pytest.approx(analytic_margin(two_pole(1000.0, 1e3, 1e8)), abs=1.0)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, "cmfb", two_pole(1000.0, 1e3, 1e7))
    write_runs(tmp_path, "fdpn", two_pole(1000.0, 1e3, 1e7))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_pm_deg" not in result.stdout


def test_garbled_row_fails(tmp_path):
    for name in ("cmfb", "fdpn", "fdpp"):
        write_runs(tmp_path, name, two_pole(1000.0, 1e3, 1e7))
    path = tmp_path / "loop_fdpp_i.txt"
    path.write_text(path.read_text() + "1e10 0.1 0.2 0.3\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_pm_deg" not in result.stdout


def test_gain_above_unity_at_top_fails(tmp_path):
    write_runs(tmp_path, "cmfb", two_pole(1e12, 1e3, 1e12))
    with pytest.raises(phase_margin.LoopError):
        phase_margin.measure(tmp_path, "cmfb")
