"""Bias settling after the supply ramp, and calibration after reset release."""

import os
import sys
from pathlib import Path

from measure.tables import MeasureError, read_columns

BAND = 0.05
WINDOW = 100e-9


def settle_time(time, current, start, reference_time):
    """Time after `start` when `current` last leaves 5% of its mean over the window before `reference_time`."""
    window = [value for moment, value in zip(time, current)
              if reference_time - WINDOW <= moment <= reference_time]
    if not window:
        raise MeasureError("no samples in the window before the reference time")
    final = sum(window) / len(window)
    if final == 0:
        raise MeasureError("zero current before the reference time")
    last_outside = start
    for moment, value in zip(time, current):
        if start <= moment <= reference_time and abs(value / final - 1) > BAND:
            last_outside = moment
    if last_outside >= reference_time - WINDOW:
        raise MeasureError("current still outside its band before the reference time")
    return last_outside - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # wrdata of a two-element vector: ramp end, reset release
        _, events = read_columns(folder / "startup_events.txt", 2)
        ramp_end, release = events[0], events[1]
        # wrdata pairs: time and one probe current per bias line
        columns = read_columns(folder / "startup_bias.txt", 8)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    time = columns[0]
    names = ["nbc", "nbp", "pbc", "pbp"]
    worst = 0.0
    try:
        for index, name in enumerate(names):
            settle = settle_time(time, columns[2 * index + 1], ramp_end, release)
            print(f"bias line {name} settles {settle*1e9:.1f} ns after the ramp")
            worst = max(worst, settle)
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {worst*1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
