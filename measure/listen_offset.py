"""Trip point of the comparator while the receiver listens."""

import math
from dataclasses import dataclass

import numpy as np

from measure.calibrated import ROOT, compose, run_spice, same_sample, values
from measure.tables import MeasureError, read_columns
from measure.threshold import read_decisions

DECK = ROOT / "benches" / "listen_offset.sp"
TRACE = "listen_offset.txt"

# Ramp of the deck: held at the low level, up to the high level and back down
HOLD = 300e-9
RAMP = 300e-9
RUN_END = HOLD + 2 * RAMP

# The clocked level must be steady over the end of the hold
SETTLE_WINDOW = 100e-9
SETTLED_V = 0.1e-3

# Decisions needed on each side of the change within one ramp, and the largest step of ENV - ENVREF
# between the two decisions that bracket it
SIDE_DECISIONS = 3
RESOLUTION_V = 1e-3


class OutsideRamp(MeasureError):
    """The decisions did not change well inside a ramp, so a wider ramp may find the trip."""


@dataclass
class Trip:
    """Where the decisions change, in V of ENV - ENVREF sampled at the rising clock edges.

    rising is the level at which the decisions turn high as the input rises (from a low decision), falling the
    level at which they turn low again. kick is the clocked level at the hold less the unclocked one, which the
    comparator's kickback leaves on the filter capacitors.
    """
    rising: float
    falling: float
    kick: float
    resolution: float = 0.0
    line: float = math.nan

    @property
    def hysteresis(self):
        return self.rising - self.falling

    @property
    def unclocked(self):
        """The rising trip in the detector's unclocked terms, those of the block runs' static curves."""
        return self.rising - self.kick


def change(levels, states, upward):
    """Level in V at which one ramp's decisions change, and the step between the two that bracket it.

    levels and states are in time order; the decisions must change exactly once, and in the ramp's direction."""
    name = "up" if upward else "down"
    if len(levels) != len(states) or len(levels) < 2 * SIDE_DECISIONS:
        raise MeasureError(f"{len(levels)} decisions on the {name} ramp, {2 * SIDE_DECISIONS} at least expected")
    shown = f"ENV - ENVREF from {levels[0]*1e3:+.3f} to {levels[-1]*1e3:+.3f} mV"
    index = [k for k in range(1, len(states)) if states[k] != states[k - 1]]
    if not index:
        raise OutsideRamp(f"the decisions never change on the {name} ramp, all {'high' if states[0] else 'low'} "
                          f"({shown})")
    if len(index) > 1:
        places = ", ".join(f"{levels[k]*1e3:+.3f}" for k in index)
        raise MeasureError(f"the decisions chatter on the {name} ramp: {len(index)} changes, at {places} mV")
    k = index[0]
    if states[k] != upward:
        raise MeasureError(f"the decisions turn {'high' if states[k] else 'low'} as the {name} ramp "
                           f"{'lowers' if not upward else 'raises'} ENV - ENVREF, so D has the wrong sense ({shown})")
    if k < SIDE_DECISIONS or len(states) - k < SIDE_DECISIONS:
        raise OutsideRamp(f"the decisions change {k} of {len(states)} decisions into the {name} ramp, "
                          f"too near its end ({shown})")
    before, after = levels[k - 1], levels[k]
    if (after - before) * (1 if upward else -1) <= 0:
        raise MeasureError(f"ENV - ENVREF goes from {before*1e3:+.3f} to {after*1e3:+.3f} mV at the change, "
                           f"against the {name} ramp")
    if abs(after - before) > RESOLUTION_V:
        raise MeasureError(f"ENV - ENVREF steps by {abs(after - before)*1e3:.3f} mV at the change on the {name} ramp, "
                           f"{RESOLUTION_V*1e3:g} mV at most")
    return (before + after) / 2, abs(after - before)


def trip_from_traces(times, clock, d, env, envref, line, supply):
    """The trip point from one run's traces (arrays in s and V)."""
    times, clock, d = (np.asarray(values_, dtype=float) for values_ in (times, clock, d))
    difference = np.asarray(env, dtype=float) - np.asarray(envref, dtype=float)
    line = np.asarray(line, dtype=float)
    if not 0.5 < supply < 2.5:
        raise MeasureError(f"supply of {supply} V")
    if times[0] != 0 or times[-1] < RUN_END - 1e-12 or np.any(np.diff(times) <= 0):
        raise MeasureError(f"the trace runs from {times[0]*1e9:g} to {times[-1]*1e9:g} ns, "
                           f"0 to {RUN_END*1e9:g} ns with rising times expected")
    level = supply / 2
    edges, states = read_decisions(times, clock, d, level)
    sampled = np.interp(edges, times, difference)

    # Read the kick from the settled end of the hold against the unclocked start
    window = (edges >= HOLD - SETTLE_WINDOW) & (edges <= HOLD)
    if np.count_nonzero(window) < 4:
        raise MeasureError(f"{np.count_nonzero(window)} decisions at the end of the hold, 4 at least expected")
    held = sampled[window]
    if held.max() - held.min() > SETTLED_V:
        raise MeasureError(f"ENV - ENVREF moves by {(held.max() - held.min())*1e3:.3f} mV over the end of the hold, "
                           "so the clocked level has not settled")
    kick = float(held.mean() - difference[0])

    # Find the change on each ramp
    up = (edges > HOLD) & (edges <= HOLD + RAMP)
    down = (edges > HOLD + RAMP) & (edges <= RUN_END)
    rising, step_up = change(sampled[up], states[up], True)
    falling, step_down = change(sampled[down], states[down], False)
    at = edges[up][np.argmax(states[up])]
    return Trip(float(rising), float(falling), kick, float(max(step_up, step_down)), float(np.interp(at, times, line)))


def listen_offset(setting, code, low, high, reset_output, limit, step=200e-12):
    """Trip point of the comparator at the trim code, from the whole receiver listening to a line ramp.

    low and high are the line differentials in V between which the ramp runs. reset_output is the comparator's
    input at the reset state that the calibration's run printed; the run must print the same within limit volts.
    """
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise MeasureError(f"trim code {code!r} is not an integer from 0 to 31")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high < 0.3):
        raise MeasureError(f"line levels {low} and {high} V, rising and between 0 and 0.3 V expected")

    # Remove the trace of an earlier call, so that a run which writes none cannot pass
    trace = setting.folder / TRACE
    trace.unlink(missing_ok=True)

    params = {"code": code, "low": f"{low:.9g}", "high": f"{high:.9g}", "hold": HOLD, "ramp": RAMP, "step": step}
    text = run_spice(compose(DECK, setting, params), "listen_offset", setting.folder)
    printed = values(text, ["supply", "reset_output", "applied"])
    shift = same_sample(reset_output, printed["reset_output"], limit)
    print(f"listen_offset: reset state {shift*1e6:.3f} uV from the calibration's", flush=True)
    if round(printed["applied"]) != code:
        raise MeasureError(f"the run held code {printed['applied']:g} on the trim lines, {code} expected")

    times, clock, d, env, envref, inp, inn = read_columns(trace, 7)
    trip = trip_from_traces(times, clock, d, env, envref, np.asarray(inp) - np.asarray(inn), printed["supply"])
    print(f"listen_offset: decisions turn high at {trip.rising*1e3:+.3f} mV and low at {trip.falling*1e3:+.3f} mV "
          f"of ENV - ENVREF, kick {trip.kick*1e3:+.3f} mV, line {trip.line*1e3:.3f} mV", flush=True)
    return trip
