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


def write_runs(folder, name, loop, points=20, point=None):
    tail = ".txt" if point is None else f"_{point}"
    for injection in ("v", "i"):
        lines = []
        for index in range(10 * points + 1):
            freq = 10 ** (index / points)
            vd, vt = node_voltages(loop(freq), freq, injection)
            lines.append(f"{freq:.9e} {vd.real:.12e} {vd.imag:.12e} {vt.real:.12e} {vt.imag:.12e}")
        (folder / f"loop_{name}_{injection}{tail}").write_text("\n".join(lines) + "\n")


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


def write_all(folder, loops, special=None):
    # Every point gets the loops given; special maps (point, name) to another loop
    for point in phase_margin.POINTS:
        for name, loop in loops.items():
            write_runs(folder, name, (special or {}).get((point, name), loop), point=point)


STABLE = {"cmfb": two_pole(1000.0, 1e3, 1e8), "fdpn": two_pole(1000.0, 1e3, 1e7), "fdpp": two_pole(1000.0, 1e3, 1e7)}


@pytest.mark.parametrize("first, second", [(3e7, 3e5), (3e5, 3e7)])
def test_worst_fdp_loop_in_both_orders(tmp_path, first, second):
    loops = dict(STABLE, fdpn=two_pole(1000.0, 1e3, first), fdpp=two_pole(1000.0, 1e3, second))
    write_all(tmp_path, loops)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    worst = analytic_margin(two_pole(1000.0, 1e3, 3e5))
    assert values["fdp_pm_deg"] == pytest.approx(worst, abs=1.0)
    assert values["cmfb_pm_deg"] == pytest.approx(analytic_margin(STABLE["cmfb"]), abs=1.0)


@pytest.mark.parametrize("point", ["0", "55", "70"])
def test_worst_point_of_the_band(tmp_path, point):
    # The CMFB and the N loop are worst at one point only, at either end or inside the band
    special = {(point, "cmfb"): two_pole(1000.0, 1e3, 3e5), (point, "fdpn"): two_pole(1000.0, 1e3, 1e6)}
    write_all(tmp_path, STABLE, special)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    print(f"phase margin: worst point {point}, figures {values}")
    assert values["cmfb_pm_deg"] == pytest.approx(analytic_margin(two_pole(1000.0, 1e3, 3e5)), abs=1.0)
    assert values["fdp_pm_deg"] == pytest.approx(analytic_margin(two_pole(1000.0, 1e3, 1e6)), abs=1.0)


def test_open_cmfb_at_one_point_fails_the_row(tmp_path):
    write_all(tmp_path, STABLE, {("60", "cmfb"): two_pole(0.5, 1e3, 1e7)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "CMFB loop never reaches 0 dB at 0.60 V" in result.stdout
    assert figures(result.stdout)["cmfb_pm_deg"] == 0.0


def test_open_fdp_loop_is_left_out(tmp_path):
    # The N loop is open at the low end of the band, as it is below the hand-over
    write_all(tmp_path, STABLE, {("40", "fdpn"): two_pole(1e-9, 1e3, 1e7)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["fdp_pm_deg"] == pytest.approx(analytic_margin(STABLE["fdpn"]), abs=1.0)


def test_no_fdp_crossing_anywhere_fails_the_row(tmp_path):
    write_all(tmp_path, dict(STABLE, fdpn=two_pole(0.5, 1e3, 1e7), fdpp=two_pole(0.5, 1e3, 1e7)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "no FDP loop reaches 0 dB" in result.stdout
    assert figures(result.stdout)["fdp_pm_deg"] == 0.0


def test_missing_point_fails(tmp_path):
    write_all(tmp_path, STABLE)
    (tmp_path / "loop_fdpp_i_65").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_pm_deg" not in result.stdout


def test_missing_run_fails(tmp_path):
    for point in phase_margin.POINTS:
        write_runs(tmp_path, "cmfb", STABLE["cmfb"], point=point)
        write_runs(tmp_path, "fdpn", STABLE["fdpn"], point=point)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_pm_deg" not in result.stdout


def test_garbled_row_fails(tmp_path):
    write_all(tmp_path, STABLE)
    path = tmp_path / "loop_fdpp_i_50"
    path.write_text(path.read_text() + "1e10 0.1 0.2 0.3\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "_pm_deg" not in result.stdout


def test_gain_above_unity_at_top_fails(tmp_path):
    write_runs(tmp_path, "cmfb", two_pole(1e12, 1e3, 1e12))
    with pytest.raises(phase_margin.LoopError):
        phase_margin.measure(tmp_path, "cmfb")
