# Wake measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "wake_metrics.py"

NAMES = ["time", "v(vsup)", "v(burst)", "v(rstn)", "v(calsel)", "v(cal_done)", "v(cal_fail)", "v(wake)",
         "i(vsup)", "i(vibias)", "i(vith)", "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.env)", "v(xdut.envref)",
         "v(xdut.c2p)", "v(xdut.c2n)"]

VDD = 1.8
BURST = 800e-9
END = 1250e-9


def edge(time, at, low=0.0, high=VDD, width=0.4e-9):
    # Ramp whose midpoint lies exactly at the given time
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0.0, 1.0)


def pulse(time, rise, fall):
    return edge(time, rise) - edge(time, fall)


def traces(swing_offset=0.05, wake=None):
    time = np.arange(0.0, END + 1e-13, 0.1e-9)
    in_burst = time >= BURST
    idle = (time > 690e-9) & ~in_burst
    calibrating = (time > 230.3e-9) & (time < 670.3e-9)
    diff = np.where(in_burst, 0.3 * np.sin(2 * np.pi * 25e6 * (time - BURST)) + swing_offset, 0.0)
    columns = {
        "time": time,
        "v(vsup)": np.full_like(time, VDD),
        "v(burst)": edge(time, BURST + 50e-12, 0.0, 1.0, 100e-12),
        "v(rstn)": edge(time, 200.5e-9, width=1e-9),
        "v(calsel)": pulse(time, 230.3e-9, 670.3e-9),
        "v(cal_done)": edge(time, 690.3e-9),
        "v(cal_fail)": np.zeros_like(time),
        "v(wake)": edge(time, 950e-9) if wake is None else wake(time),
        "i(vsup)": np.where(in_burst, -900e-6, np.where(idle, -700e-6, -500e-6)),
        "i(vibias)": np.full_like(time, 10e-6),
        "i(vith)": np.full_like(time, 12e-6),
        "v(xdut.o2p)": 1.4 + diff / 2,
        "v(xdut.o2n)": 1.4 - diff / 2,
        "v(xdut.env)": np.where(in_burst, 0.9 + 0.3 * np.clip((time - BURST) / 100e-9, 0, 1), 0.9),
        "v(xdut.envref)": np.full_like(time, 1.1),
        "v(xdut.c2p)": np.where(calibrating, 0.95, 0.75),
        "v(xdut.c2n)": np.where(calibrating, 0.85, 0.65),
    }
    return columns


def write(folder, columns, names=NAMES):
    lines = [" ".join(names)]
    data = np.column_stack([columns[name] for name in names])
    lines += [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / "wake_traces.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return done, figures


def test_known_answer(tmp_path):
    write(tmp_path, traces())
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["wake_ns"] == pytest.approx(150.0, abs=0.1)
    assert figures["wake_count"] == 1
    assert figures["false_wake_count"] == 0
    assert figures["cal_cycles"] == pytest.approx(48.98, abs=0.01)
    assert figures["idle_ua"] == pytest.approx(722.0, rel=1e-3)
    assert figures["cal_fail"] == 0
    assert figures["o2_cm_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["env_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["envref_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["env_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["c2_cm_v"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_swing_takes_larger_peak_of_either_sign(tmp_path, offset):
    write(tmp_path, traces(swing_offset=offset))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["o2_swing_v"] == pytest.approx(0.35, abs=2e-3)


def test_wake_counts_rising_edges_only(tmp_path):
    # Glitch high before the burst, then two wakes inside the window
    def wake(time):
        return pulse(time, 760e-9, 770e-9) + pulse(time, 950e-9, 1100e-9) + edge(time, 1150e-9)

    write(tmp_path, traces(wake=wake))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["false_wake_count"] == 1
    assert figures["wake_count"] == 2
    assert figures["wake_ns"] == pytest.approx(150.0, abs=0.1)


def test_wake_high_at_burst_counts_in_window(tmp_path):
    write(tmp_path, traces(wake=lambda time: edge(time, 760e-9)))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "already high" in done.stdout
    assert figures["false_wake_count"] == 1
    assert figures["wake_count"] == 1
    assert figures["wake_ns"] == pytest.approx(450.0, abs=0.1)


def test_no_wake_reports_window(tmp_path):
    write(tmp_path, traces(wake=np.zeros_like))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "did not rise within the 450 ns window" in done.stdout
    assert figures["wake_ns"] == pytest.approx(450.0, abs=0.1)
    assert figures["wake_count"] == 0


def garble_missing_column(folder):
    write(folder, traces(), [name for name in NAMES if name != "v(xdut.env)"])


def garble_text(folder):
    path = folder / "wake_traces.txt"
    write(folder, traces())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")


def garble_short_row(folder):
    path = folder / "wake_traces.txt"
    write(folder, traces())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:5])]) + "\n")


def garble_nan(folder):
    columns = traces()
    columns["i(vsup)"][7000] = math.nan
    write(folder, columns)


def garble_no_cal_done(folder):
    columns = traces()
    columns["v(cal_done)"] = np.zeros_like(columns["time"])
    write(folder, columns)


def garble_header_only(folder):
    (folder / "wake_traces.txt").write_text(" ".join(NAMES) + "\n")


@pytest.mark.parametrize("garble", [None, garble_missing_column, garble_text, garble_short_row, garble_nan,
                                    garble_no_cal_done, garble_header_only])
def test_bad_input_fails_without_figures(tmp_path, garble):
    if garble:
        garble(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert figures == {}
