# Step settling measurement of the stability bench, run by ngspice on known O1 waveforms

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "stability.sp"
STEP_TRAN = "tran 0.2n 800n 0 0.2n"


def measurement(text):
    # The bench's lines from its step transient to the end of its control block
    lines = text.splitlines()
    start = lines.index(STEP_TRAN)
    end = lines.index(".endc", start)
    return "\n".join(lines[start:end])


def pwl(points):
    return "PWL(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def settle_ns(common, differential, tmp_path):
    # common and differential: (ns, V) corners of O1's common mode and differential output
    deck = "\n".join([
        "Step settling measurement test",
        f"Vcm c 0 {pwl(common)}",
        f"Vdp o1p c {pwl([(t, v / 2) for t, v in differential])}",
        f"Vdn c o1n {pwl([(t, v / 2) for t, v in differential])}",
        ".control",
        "set num_threads=1",
        measurement(BENCH.read_text()),
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "settle.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^cmstep_settle_ns\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout[-2000:]
    return float(found.group(1))


QUIET = [(0, 0.9), (800, 0.9)]
STILL = [(0, 0.0), (800, 0.0)]
# differential 5 mV from 100 ns, falling linearly to zero from 150 ns to 250 ns: out of 2 mV until 210 ns
DM_PULSE = [(0, 0.0), (100, 0.0), (100.2, 0.005), (150, 0.005), (250, 0.0), (800, 0.0)]
# common mode 300 mV low from 105 ns, back linearly from 200 ns to 400 ns: out of 50 mV until 366.7 ns
CM_DIP = [(0, 0.9), (100, 0.9), (105, 0.6), (200, 0.6), (400, 0.9), (800, 0.9)]
# the same differential pulse later, out of 2 mV until 510 ns
DM_LATE = [(0, 0.0), (100, 0.0), (100.2, 0.005), (450, 0.005), (550, 0.0), (800, 0.0)]


def test_bench_has_the_step_transient():
    assert STEP_TRAN in BENCH.read_text().splitlines()
    with pytest.raises(ValueError):
        measurement("tran 1n 1u\n.endc\n")


def test_differential_exit(tmp_path):
    assert settle_ns(QUIET, DM_PULSE, tmp_path) == pytest.approx(110, abs=1)


def test_common_mode_exit(tmp_path):
    assert settle_ns(CM_DIP, STILL, tmp_path) == pytest.approx(266.7, abs=1)


def test_later_exit_wins_in_both_orders(tmp_path):
    assert settle_ns(CM_DIP, DM_PULSE, tmp_path) == pytest.approx(266.7, abs=1)
    assert settle_ns(CM_DIP, DM_LATE, tmp_path) == pytest.approx(410, abs=1)


def test_never_outside_is_zero(tmp_path):
    small = [(0, 0.0), (100, 0.0), (100.2, 0.001), (200, 0.0), (800, 0.0)]
    assert settle_ns([(0, 0.9), (100, 0.9), (110, 0.87), (200, 0.9), (800, 0.9)], small, tmp_path) == 0


def test_common_mode_still_collapsed_at_the_end_is_unsettled(tmp_path):
    print("step settle: O1 common mode 700 mV low from the step to the end reads as the whole 500 ns")
    collapsed = [(0, 0.8), (100, 0.8), (110, 0.1), (800, 0.1)]
    assert settle_ns(collapsed, STILL, tmp_path) == pytest.approx(500, abs=1)


def test_common_mode_shift_inside_the_cmfb_band_settles(tmp_path):
    print("step settle: a 100 mV common-mode shift that holds reads from its 50 mV band, not as unsettled")
    shifted = [(0, 0.9), (100, 0.9), (105, 0.6), (200, 0.6), (300, 0.8), (800, 0.8)]
    # within 50 mV of 0.8 V from 275 ns
    assert settle_ns(shifted, STILL, tmp_path) == pytest.approx(175, abs=1)


def test_common_mode_far_from_its_point_counts_in_both_orders(tmp_path):
    # back within 50 mV of its final 0.6 V at 205 ns, but 150 mV from its 0.9 V point until the end
    low = [(0, 0.9), (100, 0.9), (105, 0.7), (200, 0.6), (800, 0.6)]
    assert settle_ns(low, DM_PULSE, tmp_path) == pytest.approx(500, abs=1)
    assert settle_ns(low, DM_LATE, tmp_path) == pytest.approx(500, abs=1)
