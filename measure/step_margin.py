"""Phase margin of a loop from the overshoot of its step response."""

import math
import os
import sys
from pathlib import Path

from measure.tables import MeasureError, read_columns

# Share of the record after the step over which the final value is taken
FINAL_SHARE = 0.2
# Largest drift over that share, against the step, for a settled record
SETTLED = 0.02
# Smallest step, in volts, that the overshoot is read from
MIN_STEP = 1e-4


def overshoot(time, value, step_at):
    """Overshoot of a step response as a share of the step, from the record before and after step_at."""
    before = [v for t, v in zip(time, value) if t < step_at]
    after = [(t, v) for t, v in zip(time, value) if t >= step_at]
    if len(before) < 2 or len(after) < 10:
        raise MeasureError(f"too few points around the step at {step_at:g} s")
    start = before[-1]
    tail_from = after[-1][0] - FINAL_SHARE * (after[-1][0] - step_at)
    tail = [v for t, v in after if t >= tail_from]
    final = sum(tail) / len(tail)
    step = final - start
    if abs(step) < MIN_STEP:
        raise MeasureError(f"the response moved by {step*1e3:.3f} mV only")
    if (max(tail) - min(tail)) > SETTLED * abs(step):
        raise MeasureError("the response has not settled by the end of the record")
    peak = max(v for _, v in after) if step > 0 else min(v for _, v in after)
    return max((peak - final) / step, 0.0)


def phase_margin(share):
    """Phase margin in degrees of the second-order loop whose closed-loop step overshoots by share."""
    if share <= 0:
        return 90.0
    if share >= 1:
        return 0.0
    damping = -math.log(share) / math.sqrt(math.pi**2 + math.log(share)**2)
    crossing = math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)
    return math.degrees(math.atan2(2 * damping, crossing))


def step_time(time, mark):
    """First time the marker passes half of its unit step."""
    for t, m in zip(time, mark):
        if m > 0.5:
            return t
    raise MeasureError("the step marker never rises")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # wrdata pairs: time, PMOS gate, time, step marker
        time, value, _, mark = read_columns(folder / "balance_step.txt", 4)
        share = overshoot(time, value, step_time(time, mark))
    except MeasureError as error:
        print(f"step margin: {error}", file=sys.stderr)
        return 1
    print(f"balance_overshoot_pct = {share*100:.2f}")
    print(f"balance_pm_deg = {phase_margin(share):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
