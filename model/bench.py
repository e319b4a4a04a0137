"""Threshold model bench: calibration, block runs, transistor thresholds, then the model."""

import math
import os
import sys
import time
from pathlib import Path

from measure.calibrated import ROOT, SAME_SAMPLE_V, Setting, calibrate, compose, run_spice, same_sample
from measure.listen_offset import OutsideRamp, listen_offset
from measure.tables import MeasureError
from measure.threshold import transistor_thresholds
from model import receiver

BLOCKS = Path(__file__).with_name("blocks.sp")
DEFAULT_CMSEL = "0"
# Amplitudes of the transistor runs about the model's threshold, then the wider set of the one retry
SPANS = ((0.85, 1.0, 1.15), (0.6, 1.0, 1.4))

# The listening run ramps the line between the levels where the static ENV - ENVREF is this far either side of
# zero, which leaves room for the comparator's trip and its kick; a trip outside the first span gets one retry
# at the wider one
LISTEN_SPANS_V = (6e-3, 12e-3)


def listening_trip(run, line_at, spans=LISTEN_SPANS_V):
    """Trip of the listening run on the first span whose ramp holds it.

    run(low, high) makes one run between two line levels; line_at(level, from_rest) gives the line level at which the
    static ENV - ENVREF reaches level."""
    for number, span in enumerate(spans):
        low, high = line_at(-span, from_rest=True), line_at(span)
        try:
            return run(low, high)
        except OutsideRamp as error:
            if number == len(spans) - 1:
                raise
            print(f"model: {error}; again with the ramp at {spans[number + 1]*1e3:g} mV", flush=True)


def report(name, value, source, words):
    print(f"{name}: {words} ({source})")
    print(f"{name} = {value:.6g}")


def flag(environment, name, default):
    text = environment.get(name, default)
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0, 1):
        raise MeasureError(f"{name} must be 0 or 1, not {text!r}")
    return value == 1


def error_pct(model, transistors_mvppd):
    """Absolute error of the model (V) in percent of the transistors' figure (mVppd)."""
    if not transistors_mvppd > 0:
        raise MeasureError(f"no transistor threshold ({transistors_mvppd})")
    return abs(model * 1e3 - transistors_mvppd) / transistors_mvppd * 100


def transistor_runs(setting, code, predictions, reset_output, trip):
    """Thresholds of the whole receiver at steady bursts about the model's figures, one retry wider.

    The runs must hold the calibration's mismatch sample: their reset state lies within SAME_SAMPLE_V of
    reset_output. trip is the comparator's trip from the listening run of the same sample.
    """
    for attempt, span in enumerate(SPANS):
        # round to 10 uVppd, so the amplitudes that the deck echoes read back exactly
        amplitudes = {shape: [round(factor * predictions[shape], 5) for factor in span] for shape in predictions}
        print("model: transistor runs at " + ", ".join(
            f"{receiver.SHAPES[shape]} " + " ".join(f"{value*1e3:.1f}" for value in amplitudes[shape])
            for shape in amplitudes) + " mVppd", flush=True)
        try:
            return transistor_thresholds(setting, code, amplitudes, reset_output, SAME_SAMPLE_V, trip)
        except MeasureError as error:
            if attempt == len(SPANS) - 1 or "bracket" not in str(error):
                raise
            print(f"model: {error}; widening the amplitudes once", flush=True)


def main():
    started = time.monotonic()
    environment = dict(os.environ)
    try:
        if not environment.get("SIGNOFF_CMSEL"):
            environment["SIGNOFF_CMSEL"] = DEFAULT_CMSEL
            print(f"model: SIGNOFF_CMSEL not set, so cmsel {DEFAULT_CMSEL}")
        transistors = flag(environment, "SIGNOFF_TRANSISTORS", "1")
        setting = Setting(environment)
        print(f"model: cmsel {setting.cmsel:g}, transistor thresholds {'on' if transistors else 'off'}")

        # calibrate, then run the blocks at that code
        code, calibration = calibrate(setting)
        print(f"model: calibrated code {code}", flush=True)
        noise_path = setting.folder / receiver.NOISE_FILE
        noise_path.unlink(missing_ok=True)
        text = run_spice(compose(BLOCKS, setting, {"code": code}), "blocks", setting.folder)
        blocks = receiver.parse_blocks(text, setting.folder / "model_sweep.txt")
        shift = same_sample(calibration["reset_output"], blocks.figures["reset_output"], SAME_SAMPLE_V)
        chain = receiver.Chain(blocks)

        # comparator trip while listening, on a line ramp across the static curve's zero
        trip = listening_trip(lambda low, high: listen_offset(setting, code, low, high, calibration["reset_output"],
                                                              SAME_SAMPLE_V), chain.line_at)

        # model thresholds at the trip, in the static curve's terms
        figures = blocks.figures
        level = trip.unclocked
        models = {shape: chain.threshold(shape, level) for shape in receiver.SHAPES}
        sensitivity = {shape: chain.level_sensitivity(shape, level) for shape in receiver.SHAPES}
        formula = receiver.formula_threshold(figures["replica_vd"], figures["a1"], figures["a2"])
        measured = transistor_runs(setting, code, models, calibration["reset_output"], trip) if transistors else None
        errors = {shape: error_pct(models[shape], measured[shape].mvppd) for shape in models} if measured else {}
        tau, tau_spread = receiver.filter_tau(blocks.filter_points)

        # offsets of the detector at ENV - ENVREF
        balance = figures["balance_offset"]
        detector = chain.detector_offset(figures["replica_vd"])
        squarers = detector + balance

        # noise and idle margin
        noise_env = figures["noise_env_out_total"]
        noise_in = figures["noise_o2_out_total"] / abs(figures["gain_dc"])
        comparator_noise, comparator_gain = receiver.comparator_noise(receiver.noise_totals(noise_path), noise_env)
        decision_noise = math.hypot(noise_env, comparator_noise)
        rectified = 0.5 * chain.curvature() * figures["noise_o2_out_total"] ** 2
        margin = level - (figures["env_idle"] - figures["envref_idle"] + rectified)
        margin_line = chain.square_line(margin)
        margin_sigma = receiver.margin_sigma(margin, noise_env, comparator_noise)

        # offset
        residual = receiver.input_offset(figures["o2_offset"], figures["gain_dc"])
        untrimmed = receiver.input_offset(blocks.untrimmed[1], blocks.untrimmed[2])
        step = receiver.trim_step(blocks.codes, figures["gain_dc"])
        line_cm = blocks.untrimmed[0]
        far = receiver.farthest(blocks.common_modes, line_cm)
        other = receiver.input_offset(far[3], far[4])
        coefficients = receiver.kit_coefficients(os.environ.get("PDK_ROOT", ""))
        preamp = (ROOT / "cells" / "preamp.spice").read_text()
        sigma_n = receiver.pair_sigma(coefficients["nfet_01v8"], *receiver.device_size(preamp, "XMn1"))
        sigma_p = receiver.pair_sigma(coefficients["pfet_01v8"], *receiver.device_size(preamp, "XMp1"))
        a1_values = [point[1] for point in blocks.common_modes]
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"sample_shift_uv = {shift*1e6:.3f}")
    print(f"trim_code = {code}")

    # thresholds
    if measured is not None:
        for shape in receiver.SHAPES:
            report("threshold_err_pct", errors[shape], "model against transistors",
                   f"{receiver.SHAPES[shape]} model {models[shape]*1e3:.2f} mVppd, "
                   f"transistors {measured[shape].mvppd:.2f} mVppd")
        report("threshold_mvppd", measured[0].mvppd, "transistors", "trapezoid threshold, interpolated")
        report("threshold_sine_mvppd", measured[1].mvppd, "transistors", "sine threshold, interpolated")
    else:
        print("model: transistor threshold runs skipped, transistors set to 0")
    report("model_threshold_mvppd", models[0] * 1e3, "model",
           "trapezoid threshold from the large-signal curves, filter and least clock-edge sample at the trip")
    report("model_threshold_sine_mvppd", models[1] * 1e3, "model", "sine threshold, the same way")

    # comparator and detector offsets, and their share of the threshold
    report("comparator_offset_mv", trip.rising * 1e3, "listening run, transistors",
           "ENV - ENVREF at the clock edges where the decisions turn high on a slow line ramp")
    report("comparator_hysteresis_mv", trip.hysteresis * 1e3, "listening run, transistors",
           f"rising trip less falling trip, read to {trip.resolution*1e3:.2f} mV")
    report("comparator_kick_mv", trip.kick * 1e3, "listening run, transistors",
           "clocked ENV - ENVREF less its unclocked level, from the comparator's kickback")
    report("comparator_level_mv", level * 1e3, "listening run, transistors",
           "the trip in the block runs' static ENV - ENVREF, at which the model solves")
    report("balance_offset_mv", balance * 1e3, "block runs", "rmid - cmid of the threshold reference while idle")
    report("detector_offset_mv", detector * 1e3, "block runs",
           "static ENV - ENVREF with O2 at the replica's differential, both polarities averaged")
    report("squarer_offset_mv", squarers * 1e3, "block runs",
           "the detector's offset less that of the balance amplifier: squarers, replica, R_T and filters")
    for shape in receiver.SHAPES:
        name = receiver.SHAPES[shape]
        report(f"threshold_per_mv_{name}", sensitivity[shape], "model",
               f"{name} threshold change in mVppd per mV of trip")
        report(f"comparator_shift_{name}_mvppd", level * sensitivity[shape] * 1e3, "model",
               f"{name} threshold change from the comparator's trip")
        report(f"balance_shift_{name}_mvppd", balance * sensitivity[shape] * 1e3, "model",
               f"{name} threshold change from the balance amplifier's offset")
        report(f"squarer_shift_{name}_mvppd", -squarers * sensitivity[shape] * 1e3, "model",
               f"{name} threshold change from the squarers against the replica")
    report("formula_threshold_mvppd", formula * 1e3, "model", "2 ITH R_T / (A1 A2) with k of 1")
    for shape in receiver.SHAPES:
        report(f"k_{receiver.SHAPES[shape]}", models[shape] / formula, "model",
               f"large-signal threshold over the formula's, {receiver.SHAPES[shape]}")
        report(f"ripple_{receiver.SHAPES[shape]}_mv", chain.ripple(models[shape], shape) * 1e3, "model",
               "peak-to-peak ENV - ENVREF over a burst period at the threshold")

    # blocks
    report("a1", figures["a1"], "block runs", f"preamplifier gain at 25 MHz from the pins at {line_cm:.3f} V")
    report("a2", figures["a2"], "block runs", "gain stage gain at 25 MHz")
    report("a1_dev_pct", receiver.deviation_pct(a1_values), "block runs",
           f"A1 deviation from mid-rail over {len(a1_values)} common modes")
    report("replica_vd_mv", figures["replica_vd"] * 1e3, "block runs", "ITH R_T across the replica gates")
    report("path_delay_ns", chain.delay * 1e9, "block runs", "line to O2 delay from the 25 MHz phase")
    report("gain_scale_25mhz", chain.scale, "block runs", "line to O2 gain at 25 MHz over the gain at 1 kHz")
    report("tau_ns", tau * 1e9, "block runs",
           f"envelope filter, one pole from 1 to 8 MHz, spread {tau_spread*100:.1f} %")

    # noise and idle margin
    report("noise_in_uv", noise_in * 1e6, "block runs",
           ".noise estimate: O2 noise from 1 kHz to 10 GHz over the low-frequency gain, input-referred rms")
    report("noise_env_uv", noise_env * 1e6, "block runs",
           ".noise estimate: ENV - ENVREF rms, 1 kHz to 10 GHz, without the comparator's own devices")
    report("comparator_gain", comparator_gain, "block runs",
           "comparator preamplifier, ENV - ENVREF to its output, from the other devices' noise there")
    report("comparator_noise_uv", comparator_noise * 1e6, "block runs",
           ".noise estimate: the comparator's own devices at its preamplifier output over that gain, rms, "
           "StrongARM in reset")
    report("decision_noise_uv", decision_noise * 1e6, "block runs",
           "rms sum of the two, the noise of one decision referred to ENV - ENVREF")
    report("idle_margin_mv", margin * 1e3, "model",
           "the trip less ENV - ENVREF while idle and the O2 noise rectified by the detector")
    report("idle_margin_mvppd", margin_line * 1e3, "model",
           "steady square line differential that lifts the static ENV - ENVREF by the idle margin")
    report("idle_margin_sigma", margin_sigma, "model", "idle margin over the decision noise")

    # offset
    report("vos_residual_mv", residual * 1e3, "block runs",
           "input offset at the calibrated code, O2 output over the 1 kHz gain")
    report("vos_untrimmed_mv", untrimmed * 1e3, "block runs",
           "input offset of this sample with the DAC at zero (code 10000 and the half step)")
    report("vos_sigma_n_pair_mv", sigma_n * 1e3, "kit",
           "NMOS input pair offset sigma from the kit's vth0 mismatch coefficient and the drawn area")
    report("vos_sigma_p_pair_mv", sigma_p * 1e3, "kit", "PMOS input pair, the same way")
    report("trim_step_mv", step * 1e3, "block runs", "input-referred step of one code at the calibrated code")
    report("vos_other_half_mv", other * 1e3, "block runs",
           f"input offset at {far[0]:.3f} V, the end of the range farthest from the calibration")

    # supply
    report("psrr_db", figures["psrr_db"], "block runs", "preamplifier differential PSRR at 10 MHz at the code")
    report("supply_o2_per_v", figures["supply_o2"], "block runs", "O2 differential per volt of VDD at 10 MHz")
    report("supply_env_per_v", figures["supply_env"], "block runs", "ENV - ENVREF per volt of VDD at 10 MHz")
    print(f"model: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
