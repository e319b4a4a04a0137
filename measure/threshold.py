"""Wake threshold of the receiver's transistors at a fixed trim code."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from measure.calibrated import NUMBER, ROOT, compose, run_spice, same_sample, values
from measure.tables import MeasureError, read_columns

DECK = ROOT / "benches" / "threshold.sp"
SHAPES = {0: "trapezoid", 1: "sine"}
CLOCK_PERIOD = 10e-9
DECISIONS = 4

# Burst start and run end of the deck, and the two periods that are sampled
BURST_START = 20e-9
# The run ends a clock period after the last sampled edge, whose decision D shows until the next edge
RUN_END = 630e-9
CHECK_START = BURST_START + 520e-9
FINAL_START = BURST_START + 560e-9

# Largest change of the figure between the two sampled periods
SETTLED_V = 0.1e-3

# D is read at the rising clock edge after each decision, as the controller reads it, and must sit this close
# to a rail there (share of VDD)
LOGIC_MARGIN = 0.2

# Room about the comparator's trip points within which a decision of the sampled period may go either way
DECISION_MARGIN_V = 1e-3


@dataclass
class Threshold:
    """Threshold of one burst shape in mVppd, and (amplitude in Vppd, least sampled ENV - ENVREF in V) points.

    The threshold is where the points reach the comparator's rising trip, not zero."""
    mvppd: float
    points: list = field(default_factory=list)


def rising_edges(times, clock, level):
    """Instants at which the clock rises through the level, interpolated between time points."""
    times, clock = np.asarray(times, dtype=float), np.asarray(clock, dtype=float)
    below = clock[:-1] < level
    above = clock[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def read_decisions(times, clock, d, level):
    """Rising clock edges and the comparator's decision at each, read from D at the next rising edge.

    The last edge, which has no next one, is dropped; D away from both rails fails."""
    times, d = np.asarray(times, dtype=float), np.asarray(d, dtype=float)
    edges = rising_edges(times, clock, level)
    states = np.interp(edges[1:], times, d)
    for edge, value in zip(edges, states):
        if abs(value - level) < level * (1 - 2 * LOGIC_MARGIN):
            raise MeasureError(f"D is {value:.3f} V a clock period after the edge at {edge*1e9:.1f} ns, "
                               "no clear decision")
    return edges[:-1], states > level


def checked_decisions(times, clock, difference, d, level, trip):
    """The comparator's decisions at the sampled period's four edges, checked against its trip points.

    Each decision is held to the trip that the decision before it selects (rising after a low one, falling after
    a high one), with DECISION_MARGIN_V of room either way."""
    edges, states = read_decisions(times, clock, d, level)
    chosen = np.nonzero(edges >= FINAL_START)[0][:DECISIONS]
    if len(chosen) < DECISIONS or chosen[0] == 0:
        raise MeasureError(f"{len(chosen)} decisions read in the sampled period, {DECISIONS} needed")
    for index in chosen:
        sample = float(np.interp(edges[index], times, difference))
        limit = trip.falling if states[index - 1] else trip.rising
        if (sample - limit) * (1 if states[index] else -1) < -DECISION_MARGIN_V:
            raise MeasureError(f"the comparator decided {'high' if states[index] else 'low'} at "
                               f"{edges[index]*1e9:.1f} ns with ENV - ENVREF {sample*1e3:+.3f} mV, against its trip "
                               f"of {limit*1e3:+.3f} mV")
    return [bool(state) for state in states[chosen]]


def decisions(times, clock, difference, level, start):
    """ENV - ENVREF at the first four rising clock edges from start on."""
    edges = rising_edges(times, clock, level)
    edges = edges[edges >= start][:DECISIONS]
    if len(edges) < DECISIONS:
        raise MeasureError(f"{len(edges)} rising clock edges after {start*1e9:.0f} ns, {DECISIONS} needed")
    return list(np.interp(edges, times, difference))


def least(samples):
    """The figure of one burst period: the filter wakes only when every decision is above."""
    if len(samples) != DECISIONS:
        raise MeasureError(f"{len(samples)} decisions, {DECISIONS} expected")
    return min(samples)


def settled_figure(times, clock, difference, level):
    """The least decision of the last period, after checking that an earlier period agrees."""
    if times[-1] < FINAL_START + DECISIONS * CLOCK_PERIOD - CLOCK_PERIOD / 2:
        raise MeasureError(f"the run ends at {times[-1]*1e9:.1f} ns, before the sampled period")
    earlier = least(decisions(times, clock, difference, level, CHECK_START))
    final = least(decisions(times, clock, difference, level, FINAL_START))
    if abs(final - earlier) > SETTLED_V:
        raise MeasureError(f"the envelope has not settled: {earlier*1e3:.3f} mV then {final*1e3:.3f} mV "
                           f"one burst period later")
    return final


def crossing(points):
    """Amplitude in Vppd at which the figure rises through zero.

    The zero is that of the parabola in amplitude through the bracketing pair and its nearer neighbour, or of
    the line through the pair when only two points are given.
    """
    points = sorted(points)
    amplitudes = [amplitude for amplitude, _ in points]
    if len(points) < 2 or len(set(amplitudes)) != len(amplitudes):
        raise MeasureError(f"{len(points)} points at {len(set(amplitudes))} distinct amplitudes, two or more needed")
    signs = [figure >= 0 for _, figure in points]
    changes = sum(low != high for low, high in zip(signs, signs[1:]))
    shown = ", ".join(f"{amplitude*1e3:.1f} mVppd: {figure*1e3:+.3f} mV" for amplitude, figure in points)
    if signs[0] or not signs[-1] or changes != 1:
        raise MeasureError(f"the amplitudes do not bracket a rising zero of ENV - ENVREF ({shown})")
    upper = signs.index(True)
    (low, below), (high, above) = points[upper - 1], points[upper]

    # Take the neighbour nearer the bracket as the third point
    chosen = [points[upper - 1], points[upper]]
    neighbours = [points[index] for index in (upper - 2, upper + 1) if 0 <= index < len(points)]
    if neighbours:
        chosen.append(min(neighbours, key=lambda point: min(abs(point[0] - low), abs(point[0] - high))))
    fit = np.polyfit([amplitude - low for amplitude, _ in chosen], [figure for _, figure in chosen], len(chosen) - 1)

    # Bisect the fit inside the bracket, where it changes sign exactly as the points do
    left, right = 0.0, high - low
    for _ in range(100):
        middle = (left + right) / 2
        if np.polyval(fit, middle) < 0:
            left = middle
        else:
            right = middle
    return low + (left + right) / 2


def parse_runs(text, runs, code):
    """Check that the log reports every run, in order, at the requested shape, amplitude and code."""
    found = re.findall(rf"(?m)^threshold_run (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
    if len(found) != len(runs):
        raise MeasureError(f"the log reports {len(found)} runs, {len(runs)} expected")
    # ngspice echoes six significant digits, so the read-back amplitude may differ by 5 parts in a million
    for index, ((shape, amplitude), (number, form, given, applied)) in enumerate(zip(runs, found)):
        if int(number) != index or float(form) != shape or not math.isclose(float(given), amplitude, rel_tol=1e-5):
            raise MeasureError(f"run {index} of the log is shape {form} at {given} Vppd, "
                               f"shape {shape} at {amplitude} Vppd expected")
        if round(float(applied)) != code:
            raise MeasureError(f"run {index} held code {applied} on the trim lines, {code} expected")


def checked_amplitudes(amplitudes):
    """The runs as (shape, amplitude) pairs, from a map of shape to line amplitudes in Vppd."""
    if not amplitudes or set(amplitudes) - set(SHAPES):
        raise MeasureError(f"shapes {sorted(amplitudes or [])}: only {sorted(SHAPES)} are known")
    runs = []
    for shape in sorted(amplitudes):
        values = [float(value) for value in amplitudes[shape]]
        if len(values) < 2 or not all(math.isfinite(value) and 0 < value < 1 for value in values):
            raise MeasureError(f"{SHAPES[shape]}: amplitudes {values} Vppd, two or more between 0 and 1 needed")
        runs.extend((shape, value) for value in values)
    return runs


def deck_text(setting, code, runs, step):
    """The bench composed for the setting, with its list of runs replaced by the requested one."""
    text = compose(DECK, setting, {"code": code, "step": step, "tburst": BURST_START, "stop": RUN_END})
    for name, column in (("shapes", 0), ("amplitudes", 1)):
        line = f"compose {name} values " + " ".join(f"{run[column]:.9g}" for run in runs)
        text, count = re.subn(rf"(?m)^compose {name} values .*$", line, text)
        if count != 1:
            raise MeasureError(f"{DECK}: {count} lists of {name}, one expected")
    return text


def transistor_thresholds(setting, code, amplitudes, reset_output, limit, trip, step=200e-12):
    """Threshold of each shape at the trim code, from the whole receiver in one ngspice run.

    reset_output is the comparator's input at the reset state that the calibration's run printed; the run must
    print the same within limit volts, so that both hold one mismatch sample. trip gives the comparator's trip
    points (rising and falling, V of ENV - ENVREF at the clock edges) from the listening run of the same sample:
    the threshold is the amplitude at which the least sample reaches the rising trip, and every decision of the
    sampled period must agree with them.
    """
    runs = checked_amplitudes(amplitudes)
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise MeasureError(f"trim code {code!r} is not an integer from 0 to 31")

    # Remove traces of an earlier call, so that a run which writes none cannot pass
    for index in range(len(runs)):
        (setting.folder / f"threshold_{index}.txt").unlink(missing_ok=True)

    text = run_spice(deck_text(setting, code, runs, step), "threshold", setting.folder)
    parse_runs(text, runs, code)
    printed = values(text, ["supply", "reset_output"])
    shift = same_sample(reset_output, printed["reset_output"], limit)
    print(f"threshold: reset state {shift*1e6:.3f} uV from the calibration's", flush=True)
    level = printed["supply"] / 2
    if not 0.5 < level < 1.25:
        raise MeasureError(f"the log gives a supply of {2*level} V")

    # Sample each run, check its decisions and gather the points of each shape
    points = {shape: [] for shape in amplitudes}
    for index, (shape, amplitude) in enumerate(runs):
        times, clock, env, envref, d = (np.asarray(column) for column in
                                        read_columns(setting.folder / f"threshold_{index}.txt", 5))
        difference = env - envref
        figure = settled_figure(times, clock, difference, level)
        states = checked_decisions(times, clock, difference, d, level, trip)
        print(f"threshold: {SHAPES[shape]} {amplitude*1e3:.1f} mVppd, ENV - ENVREF {figure*1e3:+.3f} mV, "
              f"decisions {''.join('1' if state else '0' for state in states)}", flush=True)
        points[shape].append((amplitude, figure))
    return {shape: Threshold(crossing([(amplitude, figure - trip.rising) for amplitude, figure in found]) * 1e3,
                             sorted(found))
            for shape, found in points.items()}
