"""Tests of the start-up settling measurement."""

import math
import subprocess
import sys

import pytest

from measure.startup import burst_wake, clock_average, datasheet_release, handover_time, settle_time, wake_assertions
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


def write_table(path, time, columns):
    rows = [" ".join(f"{moment:.6e} {column[index]:.6e}" for column in columns) for index, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def write_handover(folder, taus=(100e-9, 100e-9), shared=5e-6, final=2e-6, stop=4e-6):
    time = grid(stop)
    write_table(folder / "startup_handover.txt", time,
                [[shared] * len(time)] + [exponential(time, 1e-6, tau, final) for tau in taus])


def write_case(folder, taus):
    time = grid()
    # ramp end, reset release, burst start and burst end
    (folder / "startup_events.txt").write_text("0 1e-6\n1 3e-6\n2 3.7e-6\n3 4.18e-6\n")
    write_table(folder / "startup_bias.txt", time, [exponential(time, 1e-6, tau) for tau in taus])
    write_handover(folder)
    write_wake_record(folder)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.startup"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


@pytest.mark.parametrize("taus", [(50e-9, 200e-9, 50e-9, 50e-9), (200e-9, 50e-9, 50e-9, 50e-9)])
def test_slowest_line_in_any_order(tmp_path, taus):
    print(f"startup: slowest of {taus}")
    write_case(tmp_path, taus)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    value = printed(result.stdout, "settle_ns")
    # the clock-period average lags the record by about half a period
    assert value == pytest.approx(200 * math.log(20) + 5, abs=2)


def test_missing_or_garbled_fails(tmp_path):
    write_case(tmp_path, (50e-9,) * 4)
    (tmp_path / "startup_events.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout
    write_case(tmp_path, (50e-9,) * 4)
    (tmp_path / "startup_bias.txt").write_text("0 1 2\nx y z\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "settle_ns" not in result.stdout


def test_clock_ripple_is_averaged():
    print("startup: settled line with +-10% ripple at the 100 MHz clock")
    time = grid(step=0.1e-9)
    current = [1e-6 * (1 + 0.1 * math.sin(2 * math.pi * 100e6 * moment)) for moment in time]
    averaged_time, averaged = clock_average(time, current)
    assert max(abs(value / 1e-6 - 1) for value in averaged) < 1e-3
    assert settle_time(averaged_time, averaged, 1e-6, 2.9e-6) == pytest.approx(0.0, abs=1e-12)


def test_average_keeps_level_and_timing():
    print("startup: a 2x step is read as 2x, and enters the 5% band 0.9 clock periods late")
    time = grid(step=0.1e-9)
    current = [1e-6 if moment < 1.5e-6 else 2e-6 for moment in time]
    averaged_time, averaged = clock_average(time, current)
    assert averaged[-1] == pytest.approx(2e-6, rel=1e-6)
    assert averaged[0] == pytest.approx(1e-6, rel=1e-6)
    settle = settle_time(averaged_time, averaged, 1e-6, 2.9e-6)
    assert settle == pytest.approx(0.5e-6 + 0.9 * 10e-9, abs=0.3e-9)


def test_slow_ripple_still_fails():
    print("startup: 2 MHz ripple of 10% is not averaged away")
    time = grid(step=0.5e-9)
    current = [1e-6 * (1 + 0.1 * math.sin(2 * math.pi * 2e6 * moment)) for moment in time]
    averaged_time, averaged = clock_average(time, current)
    try:
        settle = settle_time(averaged_time, averaged, 1e-6, 2.9e-6)
    except MeasureError:
        return
    assert settle > 1.5e-6


def test_average_rejects_short_or_backward_records():
    with pytest.raises(MeasureError):
        clock_average([0.0, 5e-9], [1.0, 1.0])
    with pytest.raises(MeasureError):
        clock_average([0.0, 20e-9, 10e-9, 30e-9], [1.0, 1.0, 1.0, 1.0])


@pytest.mark.parametrize("shared, band_factor", [(5e-6, 8), (2.5e-6, 16)])
def test_known_handover(shared, band_factor):
    print(f"startup: share rising to 2 uA with tau 100 ns, {shared*1e6:.1f} uA shared, leaves its band after "
          f"tau ln {band_factor}")
    time = grid()
    share = exponential(time, 1e-6, 100e-9, 2e-6)
    settle = handover_time(time, [shared] * len(time), [share], 1e-6, 2.9e-6)
    assert settle == pytest.approx(100e-9 * math.log(band_factor), abs=2e-9)


@pytest.mark.parametrize("taus", [(50e-9, 200e-9), (200e-9, 50e-9)])
def test_handover_takes_the_slower_share(taus):
    time = grid()
    shares = [exponential(time, 1e-6, tau, 2e-6) for tau in taus]
    settle = handover_time(time, [5e-6] * len(time), shares, 1e-6, 2.9e-6)
    assert settle == pytest.approx(200e-9 * math.log(8), abs=2e-9)


def test_falling_share_counts():
    time = grid()
    share = [2e-6 - value for value in exponential(time, 1e-6, 100e-9, 2e-6)]
    settle = handover_time(time, [5e-6] * len(time), [share], 1e-6, 2.9e-6)
    assert settle == pytest.approx(100e-9 * math.log(8), abs=2e-9)


def test_handover_still_moving_or_without_shared_current_fails():
    time = grid()
    late = [2e-6 if moment > 2.85e-6 else 1e-6 for moment in time]
    with pytest.raises(MeasureError):
        handover_time(time, [5e-6] * len(time), [late], 1e-6, 2.9e-6)
    with pytest.raises(MeasureError):
        handover_time(time, [0.0] * len(time), [exponential(time, 1e-6, 100e-9)], 1e-6, 2.9e-6)


def test_post_prints_the_handover(tmp_path):
    write_case(tmp_path, (50e-9,) * 4)
    write_handover(tmp_path, (100e-9, 300e-9))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # the clock-period average lags the record by about half a period
    handover = 300 * math.log(8) + 5
    assert printed(result.stdout, "handover_ns") == pytest.approx(handover, abs=2)
    # the supply reaches 1.619 V at 899.4 ns, and the ramp ends at 1 us
    assert printed(result.stdout, "handover_margin_ns") == pytest.approx(2899.4 - 1000 - handover, abs=2)


@pytest.mark.parametrize("supply, reached", [(1.98, 10e-9 + 1e-6 * 1.619 / 1.98), (1.62, 10e-9 + 1e-6 * 1.619 / 1.62)])
def test_datasheet_release_two_microseconds_after_the_lowest_supply(supply, reached):
    print(f"startup: a 1 us ramp to {supply} V reaches 1.62 V at {reached*1e9:.1f} ns")
    time = grid(3e-6)
    ramp = [0.0 if moment < 10e-9 else supply * min((moment - 10e-9) / 1e-6, 1.0) for moment in time]
    assert datasheet_release(time, ramp) == pytest.approx(reached + 2e-6, abs=1e-9)


def test_datasheet_release_needs_a_ramp_through_the_lowest_supply():
    time = grid(3e-6)
    with pytest.raises(MeasureError):
        datasheet_release(time, [1.5 * min(moment / 1e-6, 1.0) for moment in time])
    with pytest.raises(MeasureError):
        datasheet_release(time, [1.8] * len(time))


def ringing_bias_line(folder):
    time = grid()
    ringing = [1e-6 * (1 + 0.5 * math.sin(moment * 2e7)) for moment in time]
    write_table(folder / "startup_bias.txt", time, [exponential(time, 1e-6, 50e-9)] * 3 + [ringing])


def late_handover(folder):
    time = grid(4e-6)
    late = [2e-6 if moment > 3.65e-6 else 1e-6 for moment in time]
    write_table(folder / "startup_handover.txt", time, [[5e-6] * len(time), late, late])


@pytest.mark.parametrize("unsettle, missing, reason, kept", [
    (ringing_bias_line, "settle_ns", "bias line pbp", "handover_ns"),
    (late_handover, "handover_ns", "hand-over still moving", "settle_ns"),
])
def test_unsettled_record_leaves_only_its_figure_out(tmp_path, unsettle, missing, reason, kept):
    print(f"startup: a record still moving at its reference gives no {missing}, and the other figures")
    write_case(tmp_path, (50e-9,) * 4)
    unsettle(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert missing not in result.stdout and reason in result.stderr
    assert printed(result.stdout, kept) > 0 and "burst_wake_ns" in result.stdout


def test_handover_record_missing_or_garbled_fails(tmp_path):
    write_case(tmp_path, (50e-9,) * 4)
    (tmp_path / "startup_handover.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "handover_ns" not in result.stdout
    (tmp_path / "startup_handover.txt").write_text("0 1 2 3 4 5\nx y z u v w\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "handover_ns" not in result.stdout


def write_wake_record(folder, wake_edges=(), done_at=3.5e-6, supply=1.8, stop=6e-6, step=1e-9):
    # The supply ramps from 0 V over the first microsecond; WAKE toggles at each given time, starting low; CAL_DONE
    # rises at done_at; ENV - ENVREF ramps 1 mV per
    # 10 ns; rmid - cmid falls 2 mV per 100 ns until 4 us and then holds
    rows = []
    for moment in grid(stop, step):
        wake = supply * (sum(1 for edge in wake_edges if moment >= edge) % 2)
        done = supply if moment >= done_at else 0.0
        difference = moment * 1e5
        balance = -2e4 * min(moment, 4e-6)
        rows.append(f"{moment:.6e} {supply * min(moment / 1e-6, 1.0):.6e} {moment:.6e} {done} {moment:.6e} {wake} {moment:.6e} {difference:.6e}"
                    f" {moment:.6e} {balance:.6e}")
    (folder / "startup_wake.txt").write_text("\n".join(rows) + "\n")


def write_wake_case(folder, wake_edges, done_at=3.5e-6):
    write_case(folder, (50e-9,) * 4)
    write_wake_record(folder, wake_edges, done_at)


def printed(stdout, name):
    values = dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return float(values[name])


@pytest.mark.parametrize("edges, expected", [
    ([], 0),
    ([3.55e-6, 4.0e-6], 1),
    ([3.55e-6, 4.0e-6, 5.2e-6, 5.3e-6], 2),
    ([2.0e-6, 2.5e-6, 3.55e-6, 3.6e-6], 1),
    ([2.0e-6, 3.2e-6], 1),
    ([5.9e-6], 1),
])
def test_wake_assertions_after_release(tmp_path, edges, expected):
    print(f"startup: WAKE edges {edges}, release at 3 us, {expected} assertions")
    write_wake_case(tmp_path, edges)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "wake_count") == expected


def test_wake_high_at_release_counts():
    print("startup: WAKE high through the release counts once, its fall counts nothing")
    time = grid(6e-6)
    wake = [1.8 if moment < 3.4e-6 else 0.0 for moment in time]
    assert wake_assertions(time, wake, 0.9, 3e-6) == 1
    assert wake_assertions(time, wake, 0.9, 3.5e-6) == 0


def test_env_difference_at_cal_done_and_end(tmp_path):
    print("startup: ENV - ENVREF ramps 1 mV per 10 ns, read 350 mV at CAL_DONE and 600 mV at the end")
    write_wake_case(tmp_path, [])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "env_diff_done_mv") == pytest.approx(350.0, abs=0.2)
    assert printed(result.stdout, "env_diff_end_mv") == pytest.approx(600.0, abs=0.2)


def test_balance_change_from_cal_done_to_the_end(tmp_path):
    print("startup: rmid - cmid is -70 mV at CAL_DONE and -80 mV at the end, a change of +10 mV")
    write_wake_case(tmp_path, [])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "balance_done_mv") == pytest.approx(-70.0, abs=0.05)
    assert printed(result.stdout, "balance_end_mv") == pytest.approx(-80.0, abs=0.05)
    assert printed(result.stdout, "balance_change_mv") == pytest.approx(10.0, abs=0.05)


def test_wake_record_missing_garbled_or_without_cal_done_fails(tmp_path):
    write_wake_case(tmp_path, [])
    (tmp_path / "startup_wake.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "wake_count" not in result.stdout
    write_wake_case(tmp_path, [])
    (tmp_path / "startup_wake.txt").write_text("0 1.8 0 0 0 0 0 0 0 0\n1e-9 1.8 1e-9 0 1e-9 x 1e-9 0 1e-9 0\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "wake_count" not in result.stdout
    write_wake_case(tmp_path, [], done_at=7e-6)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "wake_count" not in result.stdout
    assert "CAL_DONE" in result.stderr


def test_release_outside_the_wake_record_fails(tmp_path):
    write_wake_case(tmp_path, [])
    write_wake_record(tmp_path, stop=2.5e-6, done_at=2e-6)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "wake_count" not in result.stdout
    assert "outside the record" in result.stderr


@pytest.mark.parametrize("edges, delay, count", [
    ([3.82e-6, 4.4e-6], 120.0, 0),
    ([3.82e-6, 3.9e-6], 120.0, 0),
    ([3.95e-6, 4.6e-6, 5.0e-6, 5.2e-6], 250.0, 1),
    ([4.25e-6, 4.5e-6], 550.0, 0),
    ([4.35e-6, 4.5e-6], 580.0, 1),
    ([3.65e-6, 4.5e-6], 580.0, 1),
    ([], 580.0, 0),
])
def test_burst_delay_and_idle_assertions(tmp_path, edges, delay, count):
    print(f"startup: burst 3.7 to 4.18 us, WAKE edges {edges}, delay {delay} ns, {count} idle assertions")
    write_wake_case(tmp_path, edges)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # the record steps WAKE between 1 ns grid points, so the crossing lies half a step early
    assert printed(result.stdout, "burst_wake_ns") == pytest.approx(delay, abs=1.0)
    assert printed(result.stdout, "wake_count") == count


def test_burst_delay_scales_with_the_edge():
    print("startup: WAKE 100 ns and 200 ns after the burst start read as 100 ns and 200 ns")
    time = grid(6e-6)
    for late in (100e-9, 200e-9):
        wake = [1.8 if moment >= 3.7e-6 + late else 0.0 for moment in time]
        delay, count = burst_wake(time, wake, 0.9, (3e-6, 3.7e-6, 4.18e-6))
        assert delay == pytest.approx(late, abs=1e-9) and count == 0


def test_burst_events_missing_or_out_of_order_fail(tmp_path):
    write_wake_case(tmp_path, [])
    (tmp_path / "startup_events.txt").write_text("0 1e-6\n1 3e-6\n2 3.7e-6\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "burst_wake_ns" not in result.stdout
    (tmp_path / "startup_events.txt").write_text("0 1e-6\n1 3e-6\n2 2.5e-6\n3 2.98e-6\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "burst_wake_ns" not in result.stdout
    write_handover(tmp_path, stop=6e-6)
    (tmp_path / "startup_events.txt").write_text("0 1e-6\n1 3e-6\n2 5.7e-6\n3 6.18e-6\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "record ends" in result.stderr
