#!/usr/bin/env python3
# Wake bench figures

import os
import sys

import numpy as np

TRACE_FILE = "wake_traces.txt"
CLOCK_PERIOD = 10e-9
IDLE_DELAY = 50e-9
BURST_LEVEL = 1e-3

COLUMNS = {
    "time": "time",
    "vsup": "v(vsup)",
    "burst": "v(burst)",
    "rstn": "v(rstn)",
    "calsel": "v(calsel)",
    "cal_done": "v(cal_done)",
    "cal_fail": "v(cal_fail)",
    "wake": "v(wake)",
    "supply": "i(vsup)",
    "ibias": "i(vibias)",
    "ith": "i(vith)",
    "o2p": "v(xdut.o2p)",
    "o2n": "v(xdut.o2n)",
    "env": "v(xdut.env)",
    "envref": "v(xdut.envref)",
    "c2p": "v(xdut.c2p)",
    "c2n": "v(xdut.c2n)",
}


class TraceError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error.strerror}")

    # Check the header and the shape of every row
    missing = [name for name in COLUMNS.values() if name not in header]
    if missing:
        raise TraceError(f"{path} lacks the traces {', '.join(missing)}")
    if len(rows) < 2:
        raise TraceError(f"{path} holds fewer than two time points")
    if any(len(row) != len(header) for row in rows):
        raise TraceError(f"{path} has rows with a column count other than the header's {len(header)}")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TraceError(f"{path} holds text that is not a number")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path} holds values that are not finite")

    traces = {key: data[:, header.index(name)] for key, name in COLUMNS.items()}
    if np.any(np.diff(traces["time"]) <= 0):
        raise TraceError(f"{path} has a time column that does not increase")
    return traces


def crossings(time, value, level, rising):
    # Interpolate each crossing of the level in the given direction
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    return float(np.interp(at, time, value))


def window_mean(time, value, start, stop):
    # Integrate over the window with its ends interpolated
    if stop <= start:
        raise TraceError(f"empty averaging window {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, value, start)], value[inside], [sample(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def window_max(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise TraceError(f"no time point between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.max(value[inside]))


def first_after(times, start):
    later = times[times >= start]
    return float(later[0]) if len(later) else None


def figures(traces):
    time = traces["time"]
    end = float(time[-1])
    half = float(np.mean(traces["vsup"])) / 2
    notes = []

    # Find the reset release, calibration and burst events
    burst = first_after(crossings(time, traces["burst"], BURST_LEVEL, True), 0.0)
    if burst is None:
        raise TraceError("the burst marker never rises")
    rstn = first_after(crossings(time, traces["rstn"], half, True), 0.0)
    if rstn is None:
        raise TraceError("RSTN never rises")
    done = first_after(crossings(time, traces["cal_done"], half, True), rstn)
    if done is None:
        raise TraceError("CAL_DONE never rises")
    calsel_on = first_after(crossings(time, traces["calsel"], half, True), rstn)
    calsel_off = first_after(crossings(time, traces["calsel"], half, False), calsel_on or rstn)
    if calsel_on is None or calsel_off is None:
        raise TraceError("CALSEL does not rise and fall after RSTN")

    # Count WAKE edges before and during the burst window
    # A WAKE that is already high at the burst start counts as a wake in the window, so a false wake
    # that holds through a small burst still fails the no-wake rows.
    rises = crossings(time, traces["wake"], half, True)
    false_wakes = int(np.sum((rises >= done) & (rises < burst)))
    high_at_burst = sample(time, traces["wake"], burst) > half
    wake_count = int(np.sum(rises >= burst)) + int(high_at_burst)

    window = end - burst
    first_wake = first_after(rises, burst)
    if high_at_burst:
        notes.append("WAKE was already high at the burst start")
        wake_ns = window * 1e9
    elif first_wake is None:
        notes.append(f"WAKE did not rise within the {window * 1e9:.0f} ns window")
        wake_ns = window * 1e9
    else:
        wake_ns = (first_wake - burst) * 1e9

    # Average the listening current and levels before the burst
    idle_start = done + IDLE_DELAY
    total = -traces["supply"] + traces["ibias"] + traces["ith"]
    o2_cm = (traces["o2p"] + traces["o2n"]) / 2
    c2_cm = (traces["c2p"] + traces["c2n"]) / 2
    o2_diff = np.abs(traces["o2p"] - traces["o2n"])

    values = [
        ("wake_ns", wake_ns),
        ("wake_count", wake_count),
        ("false_wake_count", false_wakes),
        ("cal_cycles", (done - rstn) / CLOCK_PERIOD),
        ("idle_ua", window_mean(time, total, idle_start, burst) * 1e6),
        ("cal_fail", int(sample(time, traces["cal_fail"], end) > half)),
        ("o2_cm_v", window_mean(time, o2_cm, idle_start, burst)),
        ("o2_swing_v", window_max(time, o2_diff, burst, end)),
        ("env_v", window_mean(time, traces["env"], idle_start, burst)),
        ("envref_v", window_mean(time, traces["envref"], idle_start, burst)),
        ("env_peak_v", window_max(time, traces["env"], burst, end)),
        ("c2_cm_v", window_mean(time, c2_cm, calsel_on, calsel_off)),
    ]
    return values, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, TRACE_FILE)
    print(f"reading {path}")

    try:
        values, notes = figures(load(path))
    except TraceError as error:
        print(f"wake_metrics failed: {error}", file=sys.stderr)
        return 1

    # Print notes first, then every figure
    for note in notes:
        print(note)
    for name, value in values:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
