"""Bias settling and the preamplifier's hand-over after the supply ramp, calibration after reset release, and
WAKE on the first burst."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.tables import MeasureError, read_columns
from measure.wake_metrics import crossings, first_after, sample

BAND = 0.05
WINDOW = 100e-9
CLOCK_PERIOD = 10e-9


def clock_average(time, current, period=CLOCK_PERIOD):
    """Mean of `current` over the `period` before each sample, from the sample one period in onwards.

    The probes also carry the displacement currents of their own capacitances at every clock edge, which
    are not bias current, so the band is applied to the mean over one clock period.
    """
    if period <= 0:
        raise MeasureError("averaging period must be positive")
    charge = [0.0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        if step < 0:
            raise MeasureError("time runs backwards")
        charge.append(charge[-1] + 0.5 * (current[index] + current[index - 1]) * step)
    averaged_time, averaged = [], []
    low = 0
    for index, moment in enumerate(time):
        if moment < time[0] + period:
            continue
        edge = moment - period
        while time[low + 1] < edge:
            low += 1
        fraction = (edge - time[low]) / (time[low + 1] - time[low]) if time[low + 1] > time[low] else 0.0
        current_at_edge = current[low] + fraction * (current[low + 1] - current[low])
        charge_at_edge = charge[low] + 0.5 * (current[low] + current_at_edge) * (edge - time[low])
        averaged_time.append(moment)
        averaged.append((charge[index] - charge_at_edge) / period)
    if len(averaged) < 2:
        raise MeasureError("record shorter than two clock periods")
    return averaged_time, averaged


def window_mean(time, values, reference_time):
    """Mean of `values` over the WINDOW before `reference_time`."""
    window = [value for moment, value in zip(time, values) if reference_time - WINDOW <= moment <= reference_time]
    if not window:
        raise MeasureError("no samples in the window before the reference time")
    return sum(window) / len(window)


class NotSettled(MeasureError):
    """A record that is whole and readable, but still moving at its reference time."""


def settle_time(time, current, start, reference_time):
    """Time after `start` when `current` last leaves 5% of its mean over the window before `reference_time`."""
    final = window_mean(time, current, reference_time)
    if final == 0:
        raise MeasureError("zero current before the reference time")
    last_outside = start
    for moment, value in zip(time, current):
        if start <= moment <= reference_time and abs(value / final - 1) > BAND:
            last_outside = moment
    if last_outside >= reference_time - WINDOW:
        raise NotSettled("current still outside its band before the reference time")
    return last_outside - start


def handover_time(time, shared, shares, start, reference_time):
    """Time after `start` when the last of `shares` leaves a band of BAND times the shared current about its mean
    over the window before `reference_time`.

    Each share is a current in units of the preamplifier's shared tail current, which the N half carries above
    the hand-over band and the P half below it; the band is absolute because inside the band a share can be
    far under the shared current, and above it zero.
    """
    scale = window_mean(time, shared, reference_time)
    if scale <= 0:
        raise MeasureError("no shared current before the reference time")
    last_outside = start
    for share in shares:
        final = window_mean(time, share, reference_time)
        for moment, value in zip(time, share):
            if start <= moment <= reference_time and abs(value - final) > BAND * scale:
                last_outside = max(last_outside, moment)
    if last_outside >= reference_time - WINDOW:
        raise NotSettled("hand-over still moving before the reference time")
    return last_outside - start


# The datasheet's reset rule: RSTN low for at least this long after VDD reaches the lowest supply. A supply
# that settles at that level counts as reaching it within SUPPLY_TOLERANCE.
RESET_HOLD = 2e-6
LOWEST_SUPPLY = 1.62
SUPPLY_TOLERANCE = 1e-3


def datasheet_release(time, supply):
    """Earliest reset release that the datasheet allows: RESET_HOLD after the supply first reaches
    LOWEST_SUPPLY."""
    level = LOWEST_SUPPLY - SUPPLY_TOLERANCE
    for index in range(1, len(time)):
        if supply[index] >= level:
            if supply[index - 1] >= level:
                raise MeasureError("the supply record starts above the lowest supply")
            fraction = (level - supply[index - 1]) / (supply[index] - supply[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1]) + RESET_HOLD
    raise MeasureError(f"the supply never reaches {LOWEST_SUPPLY} V")


# A WAKE that rises up to this long after the burst ends still answers the burst
BURST_GRACE = 100e-9


def wake_assertions(time, wake, level, start, stop=None):
    """WAKE rises from `start` to `stop` (the end by default), counting a WAKE already high at `start` as one."""
    time, wake = np.asarray(time), np.asarray(wake)
    high_at_start = sample(time, wake, start) > level
    rises = crossings(time, wake, level, True)
    inside = rises > start if stop is None else (rises > start) & (rises < stop)
    return int(high_at_start) + int(np.sum(inside))


def burst_wake(time, wake, level, burst):
    """WAKE delay from the burst start, and WAKE's assertions on the idle line outside the burst.

    A rise from the burst start to BURST_GRACE after its end answers the burst; the delay is that window's
    length when WAKE does not rise in it or is already high at the burst start. Every other rise after the
    release, and a WAKE high at the release, is an assertion on the idle line; a WAKE still held from the burst
    at the window's end is not.
    """
    release, start, end = burst
    if not release < start < end:
        raise MeasureError("the burst does not follow the reset release")
    if end + BURST_GRACE > time[-1]:
        raise MeasureError("the record ends before the burst's window")
    window_end = end + BURST_GRACE
    time, wake = np.asarray(time), np.asarray(wake)
    rises = crossings(time, wake, level, True)
    idle = wake_assertions(time, wake, level, release, start) + int(np.sum(rises >= window_end))
    if sample(time, wake, start) > level:
        return window_end - start, idle
    first = first_after(rises, start)
    if first is None or first >= window_end:
        return window_end - start, idle
    return first - start, idle


def idle_wake(folder, burst):
    """WAKE's delay after the burst start and its assertions on the idle line from the reset release to the end,
    with ENV - ENVREF and the threshold reference's balance error (rmid - cmid) at the first CAL_DONE and at
    the end of the run."""
    release = burst[0]
    # wrdata pairs: time and value of the supply, CAL_DONE, WAKE, ENV - ENVREF and rmid - cmid
    time, supply, _, done, _, wake, _, difference, _, balance = map(
        np.asarray, read_columns(folder / "startup_wake.txt", 10))
    level = supply[-1] / 2
    if level <= 0:
        raise MeasureError("the supply never rose")
    if not time[0] <= release <= time[-1]:
        raise MeasureError(f"the reset release at {release*1e9:.1f} ns lies outside the record")
    done_at = first_after(crossings(time, done, level, True), release)
    if done_at is None:
        raise MeasureError("CAL_DONE never rises after the reset release")
    delay, count = burst_wake(time, wake, level, burst)
    at_done = (sample(time, difference, done_at), sample(time, balance, done_at))
    before = (sample(time, difference, burst[1]), sample(time, balance, burst[1]))
    return delay, count, at_done, before, (float(difference[-1]), float(balance[-1]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # wrdata of a four-element vector: ramp end, reset release, burst start and burst end
        _, events = read_columns(folder / "startup_events.txt", 2)
        if len(events) != 4:
            raise MeasureError(f"{len(events)} events, 4 expected")
        ramp_end, release = events[0], events[1]
        # wrdata pairs: time and one probe current per bias line
        columns = read_columns(folder / "startup_bias.txt", 8)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    time = columns[0]
    names = ["nbc", "nbp", "pbc", "pbp"]
    # A bias line or a share still moving at its reference time has no figure, and the other figures are still
    # given, so that the row of the missing figure reads as not measured and the rest are judged
    figures = {}
    try:
        worst = 0.0
        for index, name in enumerate(names):
            averaged_time, averaged = clock_average(time, columns[2 * index + 1])
            try:
                settle = settle_time(averaged_time, averaged, ramp_end, release)
            except NotSettled as error:
                print(f"startup: bias line {name}: {error}", file=sys.stderr)
                worst = None
                continue
            print(f"bias line {name} settles {settle*1e9:.1f} ns after the ramp")
            if worst is not None:
                worst = max(worst, settle)
        if worst is not None:
            figures["settle_ns"] = f"{worst*1e9:.2f}"
        # wrdata pairs: time and value of the shared current, the share on kk and the P tail's share
        handover_columns = read_columns(folder / "startup_handover.txt", 6)
        averaged = [clock_average(handover_columns[0], handover_columns[2 * index + 1]) for index in range(3)]
        # The shares at the burst start are those the power-up calibration decided on, so a hand-over that ends
        # after the release reads as late rather than as unmeasured
        try:
            handover = handover_time(averaged[0][0], averaged[0][1], [averaged[1][1], averaged[2][1]], ramp_end,
                                     events[2])
            # wrdata pairs: time and value of the supply source, first of the WAKE record
            supply_time, supply = read_columns(folder / "startup_wake.txt", 2)
            margin = datasheet_release(supply_time, supply) - (ramp_end + handover)
            print(f"hand-over of the preamplifier ends {handover*1e9:.1f} ns after the ramp, "
                  f"{margin*1e9:.1f} ns before the datasheet's earliest reset release")
            figures["handover_ns"] = f"{handover*1e9:.2f}"
            figures["handover_margin_ns"] = f"{margin*1e9:.2f}"
        except NotSettled as error:
            print(f"startup: {error}", file=sys.stderr)
        delay, count, at_done, before, at_end = idle_wake(folder, events[1:])
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"WAKE asserted {count} times on the idle line from the reset release to the end, outside the burst")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"env_diff_done_mv = {at_done[0]*1e3:.2f}")
    print(f"env_diff_burst_mv = {before[0]*1e3:.2f}")
    print(f"env_diff_end_mv = {at_end[0]*1e3:.2f}")
    print(f"balance_done_mv = {at_done[1]*1e3:.2f}")
    print(f"balance_burst_mv = {before[1]*1e3:.2f}")
    print(f"balance_end_mv = {at_end[1]*1e3:.2f}")
    print(f"balance_change_mv = {(at_done[1] - at_end[1])*1e3:.2f}")
    print(f"wake_count = {count}")
    print(f"burst_wake_ns = {delay*1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
