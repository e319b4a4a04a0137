"""Tests of the threshold model and its bench."""

import math
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.listen_offset import OutsideRamp, Trip
from measure.tables import MeasureError
from model import bench, receiver

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"

CALIBRATION_LOG = """trim_code = 1.5000000000e+01
cal_done = 1.0000000000e+00
cal_fail = 0.0000000000e+00
reset_output = -1.787682767e-01
"""

# Stand-in for ngspice: replays a canned log by deck name, and the sweep table for the block deck; the listening
# deck goes to its own stand-in, which writes a ramp with a comparator tripping at FAKE_TRIP
LISTEN_SPICE = Path(__file__).parent / "cases" / "listen_offset" / "fake_ngspice.py"
FAKE_SPICE = f"""#!/usr/bin/env python3
import os, shutil, sys
from pathlib import Path
deck = Path(sys.argv[-1])
here = Path(__file__).parent
if deck.stem == "listen_offset":
    os.execv(sys.executable, [sys.executable, "{LISTEN_SPICE}", str(deck)])
print((here / (deck.stem + ".log")).read_text(), end="")
for name in ("model_sweep.txt", "comparator_noise.txt"):
    if (here / name).exists() and deck.stem == "blocks":
        shutil.copy(here / name, name)
"""


def synthetic(detector, gain=10.0, tau=1e-6, delay=0.0, pole=None, span=0.2, points=2001):
    """Blocks of a path of `gain` with a delay or one pole, a detector curve of O2 and one filter pole."""
    line = np.linspace(-span, span, points)
    o2 = gain * line

    def response(frequency):
        shaped = gain * np.exp(-2j * math.pi * frequency * delay)
        return shaped / (1 + 1j * frequency / pole) if pole else shaped

    fundamental = response(25e6)
    figures = {"gain_dc": gain, "gain_25_re": fundamental.real, "gain_25_im": fundamental.imag}
    path_points = [(25e6 * harmonic, response(25e6 * harmonic).real, response(25e6 * harmonic).imag)
                   for harmonic in receiver.HARMONICS]
    filter_points = [(frequency, *(lambda r: (r.real, r.imag))(0.4 / (1 + 2j * math.pi * frequency * tau)))
                     for frequency in (1e3, 1e6, 2e6, 4e6)]
    return receiver.Blocks(figures, (0.9, 0.0, gain), {15: 0.0, 16: 0.01}, [], filter_points,
                           {"line": line, "o2": o2, "detector": detector(o2)}, path_points)


# Formula

def test_formula_is_peak_to_peak():
    print("model: Vd 0.25 V over A1 A2 = 10 is 50 mVppd, not 25 or 100")
    assert receiver.formula_threshold(0.25, 4, 2.5) == pytest.approx(0.050, rel=1e-9)
    assert receiver.formula_threshold(0.25, 4, 2.5, k=math.pi / 2) == pytest.approx(0.050 * math.pi / 2, rel=1e-9)


# Large-signal threshold on known detectors

@pytest.mark.parametrize("name, detector, shape, k", [
    ("square law, sine", lambda o2: o2**2 - 0.25**2, 1, math.sqrt(2)),
    ("rectifier, sine", lambda o2: np.abs(o2) - 0.25, 1, math.pi / 2),
    ("rectifier, trapezoid", lambda o2: np.abs(o2) - 0.25, 0, 1 / 0.95),
])
def test_known_threshold(name, detector, shape, k):
    print(f"model: {name} with Vd 0.25 V and gain 10 gives k = {k:.4f}")
    chain = receiver.Chain(synthetic(detector))
    assert chain.threshold(shape) == pytest.approx(2 * k * 0.25 / 10, rel=2e-3)


def test_burst_polarity_and_edges():
    print("model: the trapezoid rises over the first 2 ns and falls at half the period")
    time = np.array([0.0, 1e-9, 2e-9, 19e-9, 21e-9, 22e-9, 39e-9])
    assert receiver.burst(0, time) == pytest.approx([-1, 0, 1, 1, 0, -1, -1])
    assert receiver.burst(1, np.array([10e-9, 30e-9])) == pytest.approx([1, -1])
    with pytest.raises(MeasureError):
        receiver.burst(2, time)


def test_path_delay_and_sign():
    print("model: a 5 ns path delay moves the sine 5 ns later, and a gain of -10 is a 180 degree shift")
    chain = receiver.Chain(synthetic(lambda o2: np.abs(o2) - 0.25, tau=1e-5, delay=5e-9))
    assert chain.delay == pytest.approx(5e-9, rel=1e-6)
    time = np.arange(receiver.STEPS) * receiver.PERIOD / receiver.STEPS
    shaped = chain.through_path(receiver.burst(1, time))
    assert shaped == pytest.approx(receiver.burst(1, time - 5e-9), abs=1e-9)
    assert chain.threshold(1) == pytest.approx(2 * math.pi / 2 * 0.25 / 10, rel=2e-3)
    inverted = receiver.Chain(synthetic(lambda o2: np.abs(o2) - 0.25, delay=20e-9))
    assert inverted.through_path(receiver.burst(1, time)) == pytest.approx(-receiver.burst(1, time), abs=1e-9)


def test_half_gain_at_harmonics_doubles_threshold():
    print("model: half the path gain at every harmonic doubles the threshold")
    full = receiver.Chain(synthetic(lambda o2: o2**2 - 0.25**2)).threshold(1)
    blocks = synthetic(lambda o2: o2**2 - 0.25**2)
    blocks.path_points = [(frequency, real / 2, imaginary / 2) for frequency, real, imaginary in blocks.path_points]
    assert receiver.Chain(blocks).threshold(1) == pytest.approx(2 * full, rel=2e-3)


def test_slow_path_raises_trapezoid_threshold():
    print("model: a 30 MHz path pole slows the trapezoid's edges, so its threshold rises while a flat path's does not")
    flat = receiver.Chain(synthetic(lambda o2: np.abs(o2) - 0.25)).threshold(0)
    slow = receiver.Chain(synthetic(lambda o2: np.abs(o2) - 0.25, pole=30e6))
    gain_25 = abs(1 / (1 + 1j * 25 / 30))
    assert flat == pytest.approx(2 * 0.25 / 10 / 0.95, rel=2e-3)
    assert slow.threshold(0) > flat / gain_25 * 0.9
    assert slow.threshold(0) > flat * 1.2


# Sampled ripple

def test_least_phase_sets_threshold():
    print("model: with a short filter the least clock-edge sample, not the mean, sets the threshold")
    chain = receiver.Chain(synthetic(lambda o2: o2**2 - 0.25**2, tau=5e-9))
    threshold = chain.threshold(1)
    assert min(chain.samples(threshold, 1)) == pytest.approx(0, abs=1e-6)
    assert max(chain.samples(threshold, 1)) > 1e-3
    assert threshold > 2 * math.sqrt(2) * 0.25 / 10 * 1.01


@pytest.mark.parametrize("samples", [[3.0, -1.0, 2.0, 0.5], [0.5, 2.0, -1.0, 3.0], [-1.0, 3.0, 0.5, 2.0]])
def test_least_in_any_order(samples):
    print(f"model: least of {samples}")
    assert receiver.least(samples) == -1.0


def test_least_of_nothing_fails():
    with pytest.raises(MeasureError):
        receiver.least([])


def test_periodic_filter_steady_state():
    print("model: a square wave through one pole has its known steady-state peaks")
    steps, tau = 1000, 10e-9
    step = 40e-9 / steps
    signal = np.where(np.arange(steps) < steps // 2, 1.0, -1.0)
    response = receiver.periodic_filter(signal, step, tau)
    peak = math.tanh(20e-9 / (2 * tau))
    assert response[steps // 2 - 1] == pytest.approx(peak, rel=1e-3)
    assert response[-1] == pytest.approx(-peak, rel=1e-3)
    assert receiver.periodic_filter(np.full(50, 0.3), step, tau) == pytest.approx(np.full(50, 0.3))


def test_filter_tau():
    print("model: a 45 ns pole is read as 45 ns")
    blocks = synthetic(lambda o2: o2**2, tau=45e-9)
    tau, spread = receiver.filter_tau(blocks.filter_points)
    assert tau == pytest.approx(45e-9, rel=1e-6)
    assert spread < 1e-6
    with pytest.raises(MeasureError):
        receiver.filter_tau([(1e3, 0.4, 0.0), (1e6, 0.5, 0.0)])


@pytest.mark.parametrize("level", [5e-3, -4e-3])
def test_trip_moves_threshold(level):
    print(f"model: a rectifier's sine threshold moves by pi/gain per volt of a {level*1e3:+.0f} mV trip")
    chain = receiver.Chain(synthetic(lambda o2: np.abs(o2) - 0.25))
    assert chain.threshold(1, level) == pytest.approx((0.25 + level) * math.pi / 10, rel=2e-3)
    assert chain.threshold(1, level) - chain.threshold(1) == pytest.approx(level * math.pi / 10, rel=2e-2)
    assert chain.level_sensitivity(1, level) == pytest.approx(math.pi / 10, rel=1e-2)


def test_line_at_level():
    print("model: a square-law detector of gain 10 reaches +10 mV at 26.93 mV of line")
    chain = receiver.Chain(synthetic(lambda o2: o2**2 - 0.25**2))
    assert chain.line_at(0.01) == pytest.approx(math.sqrt(0.0725) / 10, abs=1e-6)
    assert chain.line_at(-0.01) == pytest.approx(math.sqrt(0.0525) / 10, abs=1e-6)
    with pytest.raises(MeasureError):
        chain.line_at(10.0)
    with pytest.raises(MeasureError):
        chain.line_at(-0.1)


def test_line_at_a_level_below_rest():
    print("model: a detector already at -62.5 mV at rest starts its ramp at the least positive line level")
    chain = receiver.Chain(synthetic(lambda o2: o2**2 - 0.25**2))
    least = chain.line[chain.line > 0][0]
    assert chain.line_at(-0.1, from_rest=True) == pytest.approx(least)
    assert chain.line_at(-0.01, from_rest=True) == pytest.approx(math.sqrt(0.0525) / 10, abs=1e-6)
    with pytest.raises(MeasureError):
        chain.line_at(10.0, from_rest=True)


def test_detector_offset_averages_polarities():
    print("model: +3 mV at positive O2 and +1 mV at negative O2 average to +2 mV")
    chain = receiver.Chain(synthetic(lambda o2: np.abs(o2) - 0.25 + np.where(o2 > 0, 3e-3, 1e-3)))
    assert chain.detector_offset(0.25) == pytest.approx(2e-3, abs=1e-9)
    with pytest.raises(MeasureError):
        chain.detector_offset(5.0)


def test_threshold_not_bracketed_fails():
    print("model: a detector that never crosses its reference must fail")
    with pytest.raises(MeasureError):
        receiver.Chain(synthetic(lambda o2: o2**2 + 0.01)).threshold(0)
    with pytest.raises(MeasureError):
        receiver.Chain(synthetic(lambda o2: o2**2 - 100.0)).threshold(0)


def test_non_monotonic_path_fails():
    blocks = synthetic(lambda o2: o2**2)
    blocks.sweep["o2"] = np.abs(blocks.sweep["o2"])
    with pytest.raises(MeasureError):
        receiver.Chain(blocks)


# Offset and idle decisions

def test_trim_step_and_offsets():
    print("model: 11.9 mV of O2 between codes 14 and 16 at gain 7.2 is a 0.83 mV step")
    assert receiver.trim_step({14: -0.0119, 16: 0.0119, 15: 0.0}, 7.2) == pytest.approx(0.0238 / 2 / 7.2)
    assert receiver.input_offset(7.2e-3, 7.2) == pytest.approx(-1e-3)
    with pytest.raises(MeasureError):
        receiver.input_offset(1e-3, 0.01)
    with pytest.raises(MeasureError):
        receiver.trim_step({15: 0.0}, 7.2)


@pytest.mark.parametrize("order", [[(0.1, 0, 0, 1, 7), (1.7, 0, 0, 2, 7)], [(1.7, 0, 0, 2, 7), (0.1, 0, 0, 1, 7)]])
def test_farthest_common_mode(order):
    print("model: the common mode farthest from the calibration, in either order")
    assert receiver.farthest(order, 1.5)[0] == 0.1
    assert receiver.farthest(order, 0.2)[0] == 1.7


def test_pair_sigma_and_kit_coefficients(tmp_path):
    print("model: 3.356 mV um over 150 um2 is 0.3875 mV for the pair")
    assert receiver.pair_sigma(3.356e-3, 150, 1) == pytest.approx(math.sqrt(2) * 3.356e-3 / math.sqrt(150))
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;\n")
    with pytest.raises(MeasureError):
        receiver.kit_coefficients(tmp_path)
    with pytest.raises(MeasureError):
        receiver.kit_coefficients(tmp_path / "nokit")


def test_device_size():
    text = "XMn1 un gp sn VSS sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5\n"
    assert receiver.device_size(text, "XMn1") == (150, 1)
    with pytest.raises(MeasureError):
        receiver.device_size(text, "XMp1")


NOISE_RUN = """inoise_total = 4.0e-03
onoise_total = 2.3345235e-03
onoise_total.m.xdut.xenv.xm1.msky130_fd_pr__nfet_01v8 = 1.8e-03
onoise_total.m.xdut.xenv.xm1.msky130_fd_pr__nfet_01v8.id = 1.7e-03
onoise_total.m.xdut.xenv.xm1.msky130_fd_pr__nfet_01v8.1overf = 0.59161e-03
onoise_total.r.xdut.xenv.xrfs.rbody = 1.35e-03
onoise_total.r.xdut.xenv.xrfs.rbody_thermal = 1.35e-03
onoise_total.m.xdut.xcomp.xma1.msky130_fd_pr__nfet_01v8 = 0.6e-03
onoise_total.m.xdut.xcomp.xma1.msky130_fd_pr__nfet_01v8.id = 0.6e-03
onoise_total_rsup = 0.0e+00
onoise_total_rsup_thermal = 0.0e+00
"""


def noise_file(folder, text=NOISE_RUN):
    path = folder / receiver.NOISE_FILE
    path.write_text(text)
    return path


def test_noise_totals_keep_devices(tmp_path):
    print("model: three devices of 1.8, 1.35 and 0.6 mV, not their generators, add up to 2.33 mV")
    devices = receiver.noise_totals(noise_file(tmp_path))
    assert len(devices) == 4
    assert devices["r.xdut.xenv.xrfs.rbody"] == pytest.approx(1.35e-3)
    assert devices["rsup"] == 0.0
    assert not any(name.endswith((".id", "_thermal", ".1overf")) for name in devices)


@pytest.mark.parametrize("edit", ["no file", "twice", "garbled", "negative", "no total", "zero total", "wrong sum",
                                  "no devices"])
def test_noise_totals_fail(tmp_path, edit):
    print(f"model: a per-device noise run with {edit} must fail")
    text = NOISE_RUN
    if edit == "no file":
        with pytest.raises(MeasureError):
            receiver.noise_totals(tmp_path / receiver.NOISE_FILE)
        return
    elif edit == "twice":
        text = text + text
    elif edit == "garbled":
        text = text.replace("rbody = 1.35e-03", "rbody = 1.35e-0x")
    elif edit == "negative":
        text = text.replace("rsup = 0.0e+00", "rsup = -1.0e-03")
    elif edit == "no total":
        text = text.replace("onoise_total = 2.3345235e-03\n", "")
    elif edit == "zero total":
        text = text.replace("onoise_total = 2.3345235e-03", "onoise_total = 0.0")
    elif edit == "wrong sum":
        text = text.replace("onoise_total = 2.3345235e-03", "onoise_total = 4.67e-03")
    elif edit == "no devices":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("onoise_total") or " = 2.33" in line)
    with pytest.raises(MeasureError):
        receiver.noise_totals(noise_file(tmp_path, text))


def test_comparator_noise_referred_to_its_input():
    print("model: 2.25 mV from the others over 300 uV at ENV is a gain of 7.5, so 0.6 mV of its own is 80 uV")
    devices = {"m.xdut.xenv.xm1.m": 1.8e-3, "r.xdut.xenv.xr.r0": 1.35e-3, "m.xdut.xcomp.xma1.m": 0.6e-3,
               "r.xdut.xcomp.xra.r0": 0.0}
    own, gain = receiver.comparator_noise(devices, 300e-6)
    assert gain == pytest.approx(7.5)
    assert own == pytest.approx(80e-6)
    with pytest.raises(MeasureError):
        receiver.comparator_noise({name: value for name, value in devices.items() if "xcomp" not in name}, 300e-6)
    with pytest.raises(MeasureError):
        receiver.comparator_noise({name: value for name, value in devices.items() if "xcomp" in name}, 300e-6)
    with pytest.raises(MeasureError):
        receiver.comparator_noise(devices, 0.0)


def test_margin_sigma():
    print("model: 40 mV over 300 and 80 uV rms is 129 sigma, and a negative margin stays negative")
    assert receiver.margin_sigma(40e-3, 300e-6, 80e-6) == pytest.approx(40e-3 / math.hypot(300e-6, 80e-6))
    assert receiver.margin_sigma(40e-3, 300e-6, 80e-6) < receiver.margin_sigma(40e-3, 300e-6) < 134
    assert receiver.margin_sigma(-3e-3, 1e-3) == pytest.approx(-3)
    with pytest.raises(MeasureError):
        receiver.margin_sigma(40e-3, 300e-6, 0.0)
    with pytest.raises(MeasureError):
        receiver.margin_sigma(40e-3)


def test_square_line_of_a_square_law():
    print("model: a square law of gain 10 needs a 20 mVppd square to rise by 10 mV, and 40 mVppd for 40 mV")
    chain = receiver.Chain(synthetic(lambda o2: o2**2 - 0.25**2))
    assert chain.square_line(0.01) == pytest.approx(0.020, abs=1e-6)
    assert chain.square_line(0.04) == pytest.approx(0.040, abs=1e-6)
    assert chain.square_line(-0.01) == 0.0
    with pytest.raises(MeasureError):
        chain.square_line(100.0)


def test_square_line_averages_polarities():
    print("model: a detector that only sees positive O2 needs the square's half that it sees twice as high")
    chain = receiver.Chain(synthetic(lambda o2: np.where(o2 > 0, o2, 0.0)))
    assert chain.square_line(0.01) == pytest.approx(2 * 2 * 0.01 / 10, abs=1e-6)


# Block log

def test_blocks_from_case():
    print("model: the stored block runs of tt, cmsel 0.5")
    blocks = receiver.parse_blocks((CASES / "blocks.log").read_text(), CASES / "model_sweep.txt")
    assert blocks.figures["replica_vd"] == pytest.approx(0.17144, rel=1e-4)
    assert len(blocks.common_modes) == 11 and blocks.codes[15] == pytest.approx(-0.00593271)
    chain = receiver.Chain(blocks)
    assert chain.delay == pytest.approx(4.18e-9, rel=0.01)
    assert 40e-3 < chain.threshold(0) < chain.threshold(1) < 100e-3


@pytest.mark.parametrize("edit", ["drop a1", "drop cm", "garble filter", "nan", "short sweep", "drop harmonic",
                                  "one-way sweep"])
def test_bad_blocks_fail(tmp_path, edit):
    print(f"model: block log with {edit} must fail")
    text = (CASES / "blocks.log").read_text()
    sweep = tmp_path / "model_sweep.txt"
    shutil.copy(CASES / "model_sweep.txt", sweep)
    if edit == "drop a1":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("a1 ="))
    elif edit == "drop cm":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("cm_point")
                         or line.startswith("cm_point 0.1 "))
    elif edit == "garble filter":
        text = text.replace("filter_point 4e6 0.13102", "filter_point 4e6 0.13x02")
    elif edit == "nan":
        text = text.replace("gain_dc = 7.2184982029e+00", "gain_dc = nan")
    elif edit == "drop harmonic":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("path_point 3.75E+08"))
    elif edit == "one-way sweep":
        rows = sweep.read_text().splitlines()
        rows = sorted(rows, key=lambda row: float(row.split()[1]))
        sweep.write_text("\n".join(rows) + "\n")
    elif edit == "short sweep":
        sweep.write_text("\n".join(sweep.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(MeasureError):
        receiver.parse_blocks(text, sweep)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        receiver.parse_blocks((CASES / "blocks.log").read_text(), tmp_path / "model_sweep.txt")


# Transistor runs

TRIP = Trip(rising=1.5e-3, falling=1.2e-3, kick=-0.2e-3)


class Result:
    def __init__(self, mvppd):
        self.mvppd, self.points = mvppd, []


def fake_threshold(monkeypatch, behaviour):
    monkeypatch.setattr(bench, "transistor_thresholds", behaviour)


def test_transistor_runs_bracket_and_retry(monkeypatch):
    print("model: amplitudes at 0.85, 1 and 1.15 times the model, then one wider retry")
    calls = []

    def behaviour(setting, code, amplitudes, reset_output, limit, trip):
        calls.append(amplitudes)
        if len(calls) == 1:
            raise MeasureError("the amplitudes do not bracket the threshold")
        return {0: Result(60.0), 1: Result(90.0)}

    fake_threshold(monkeypatch, behaviour)
    found = bench.transistor_runs(None, 15, {0: 0.050, 1: 0.080}, 0.0, TRIP)
    assert found[1].mvppd == 90.0
    assert calls[0][0] == pytest.approx([0.0425, 0.050, 0.0575])
    assert calls[1][1] == pytest.approx([0.048, 0.080, 0.112])


def test_transistor_runs_round_and_fail_at_once(monkeypatch):
    print("model: amplitudes go out rounded to 10 uVppd, and a failed run is not retried")
    calls = []

    def behaviour(setting, code, amplitudes, reset_output, limit, trip):
        calls.append(amplitudes)
        raise MeasureError("threshold.log: ngspice exit code 1")

    fake_threshold(monkeypatch, behaviour)
    with pytest.raises(MeasureError):
        bench.transistor_runs(None, 15, {0: 0.0627834, 1: 0.0887153}, 0.0, TRIP)
    assert len(calls) == 1
    assert calls[0][1] == [0.07541, 0.08872, 0.10202]


def test_transistor_runs_fail_after_retry(monkeypatch):
    def behaviour(setting, code, amplitudes, reset_output, limit, trip):
        raise MeasureError("the amplitudes do not bracket the threshold")

    fake_threshold(monkeypatch, behaviour)
    with pytest.raises(MeasureError):
        bench.transistor_runs(None, 15, {0: 0.050, 1: 0.080}, 0.0, TRIP)


def test_transistor_runs_pass_the_calibration(monkeypatch):
    print("model: the transistor runs get the calibration's reset output and the bench's own limit")
    calls = []

    def behaviour(setting, code, amplitudes, reset_output, limit, trip):
        calls.append((reset_output, limit, trip))
        return {0: Result(60.0), 1: Result(90.0)}

    fake_threshold(monkeypatch, behaviour)
    bench.transistor_runs(None, 15, {0: 0.050, 1: 0.080}, -1.5e-4, TRIP)
    assert calls == [(-1.5e-4, bench.SAME_SAMPLE_V, TRIP)]


def test_error_pct_both_ways():
    print("model: 55 against 50 and 45 against 50 are both 10 %")
    assert bench.error_pct(0.055, 50.0) == pytest.approx(10.0)
    assert bench.error_pct(0.045, 50.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        bench.error_pct(0.05, 0.0)


# Whole bench on canned logs

def run_bench(tmp_path, calibration=CALIBRATION_LOG, blocks=None, sweep=True, environment=None, noise=True):
    tools = tmp_path / "tools"
    tools.mkdir()
    spice = tools / "ngspice"
    spice.write_text(FAKE_SPICE)
    spice.chmod(spice.stat().st_mode | stat.S_IEXEC)
    (tools / "calibrate.log").write_text(calibration)
    (tools / "blocks.log").write_text((CASES / "blocks.log").read_text() if blocks is None else blocks)
    if sweep:
        shutil.copy(CASES / "model_sweep.txt", tools / "model_sweep.txt")
    if noise:
        shutil.copy(CASES / "comparator_noise.txt", tools / "comparator_noise.txt")
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    given = {"PATH": f"{tools}:{os.environ['PATH']}", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
             "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
             "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_TRANSISTORS": "0",
             "FAKE_RESET_OUTPUT": "-1.787682767e-01", "FAKE_TRIP": "1.5e-3", "FAKE_KICK": "-0.2e-3"}
    given.update(environment or {})
    given = {name: value for name, value in given.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "model.bench"], capture_output=True, text=True, cwd=ROOT, env=given)


def figures(stdout):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout):
        found.setdefault(name, []).append(float(value))
    return found


@pytest.fixture
def controller():
    if not (ROOT / "build" / "rtl" / "wake_ctrl.vvp").is_file():
        pytest.fail("build/rtl/wake_ctrl.vvp missing: run make")
    if not Path(os.environ.get("PDK_ROOT", "/nokit")).is_dir():
        pytest.fail("PDK_ROOT not set")


def test_model_alone(tmp_path, controller):
    print("model: model-only run on canned logs, cmsel unset")
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cmsel 0" in result.stdout
    values = figures(result.stdout)
    assert "threshold_err_pct" not in values
    assert 40 < values["model_threshold_mvppd"][0] < values["model_threshold_sine_mvppd"][0] < 100
    assert values["formula_threshold_mvppd"][0] == pytest.approx(2 * 171.44 / (3.81752 * 1.80601), rel=1e-3)
    assert values["trim_code"] == [15]

    # the listening run's trip, less its kick, is the level at which the model solves
    assert values["comparator_offset_mv"][0] == pytest.approx(1.5, abs=0.25)
    assert values["comparator_kick_mv"][0] == pytest.approx(-0.2, abs=1e-6)
    level = values["comparator_level_mv"][0]
    assert level == pytest.approx(values["comparator_offset_mv"][0] + 0.2, abs=1e-6)
    chain = receiver.Chain(receiver.parse_blocks((CASES / "blocks.log").read_text(), CASES / "model_sweep.txt"))
    for name, shape in (("model_threshold_mvppd", 0), ("model_threshold_sine_mvppd", 1)):
        assert values[name][0] == pytest.approx(chain.threshold(shape, level * 1e-3) * 1e3, abs=1e-3)
        assert values[name][0] > chain.threshold(shape) * 1e3 + 1.0
    assert values["balance_offset_mv"][0] == pytest.approx(-0.67247512452, rel=1e-5)
    assert values["squarer_offset_mv"][0] == pytest.approx(values["detector_offset_mv"][0] - 0.67247512452,
                                                           abs=1e-5)

    # the comparator's own 1.557 mV at its preamplifier output against the others' 2.146 mV, over 334.2 uV at ENV
    gain = 2.1457866e-3 / 334.19958925e-6
    assert values["comparator_gain"][0] == pytest.approx(gain, rel=1e-5)
    assert values["comparator_noise_uv"][0] == pytest.approx(1.5565289e-3 / gain * 1e6, rel=1e-5)
    noise = math.hypot(334.19958925, 1.5565289e-3 / gain * 1e6)
    assert values["decision_noise_uv"][0] == pytest.approx(noise, rel=1e-5)
    assert values["idle_margin_sigma"][0] == pytest.approx(values["idle_margin_mv"][0] * 1e3 / noise, rel=1e-5)
    assert 30 < values["idle_margin_mv"][0] < 80
    assert values["idle_margin_mvppd"][0] == pytest.approx(chain.square_line(values["idle_margin_mv"][0] * 1e-3) * 1e3,
                                                           rel=1e-5)
    assert "false_wake_probability" not in values


@pytest.mark.parametrize("case", ["other sample", "no sweep", "garbled", "transistors", "listening sample",
                                  "no trip", "no noise table"])
def test_bench_failures(tmp_path, controller, case):
    print(f"model: {case} must fail")
    calibration, blocks, sweep, environment, noise = CALIBRATION_LOG, None, True, {}, True
    if case == "other sample":
        calibration = CALIBRATION_LOG.replace("-1.787682767e-01", "-1.797682767e-01")
    elif case == "listening sample":
        environment = {"FAKE_RESET_OUTPUT": "-1.788682767e-01"}
    elif case == "no trip":
        environment = {"FAKE_TRIP": "0.05"}
    elif case == "no sweep":
        sweep = False
    elif case == "no noise table":
        noise = False
    elif case == "garbled":
        blocks = (CASES / "blocks.log").read_text().replace("replica_vd = 1.7144", "replica_vd = x1.7144")
    elif case == "transistors":
        environment = {"SIGNOFF_TRANSISTORS": "yes"}
    result = run_bench(tmp_path, calibration, blocks, sweep, environment, noise)
    assert result.returncode != 0
    assert "model_threshold_mvppd" not in result.stdout


def test_listening_trip_retries_once_on_a_wider_ramp():
    print("model bench: a trip outside the first ramp is found on the wider one, and only that one retry is made")
    asked = []

    def line_at(level, from_rest=False):
        return 0.01 + level

    def run(low, high):
        asked.append(round(high - low, 6))
        if len(asked) == 1:
            raise OutsideRamp("too near its end")
        return "trip"

    assert bench.listening_trip(run, line_at) == "trip"
    assert asked == [0.012, 0.024]


def test_listening_trip_fails_outside_every_ramp():
    def run(low, high):
        raise OutsideRamp("never change")

    with pytest.raises(OutsideRamp):
        bench.listening_trip(run, lambda level, from_rest=False: 0.01 + level)


def test_listening_trip_does_not_retry_other_failures():
    calls = []

    def run(low, high):
        calls.append(1)
        raise MeasureError("chatter")

    with pytest.raises(MeasureError, match="chatter"):
        bench.listening_trip(run, lambda level, from_rest=False: 0.01 + level)
    assert len(calls) == 1
