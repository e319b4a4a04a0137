"""Input-referred offset of the receiver before and after its own calibration."""

import math
import re
import sys

from measure.calibrated import NUMBER, Setting, run_at_code
from measure.tables import MeasureError

# Least differential gain to the comparator input that makes an offset readable
MIN_GAIN = 0.5


def input_offset(output, gain):
    """Differential input in volts that nulls the output."""
    if not (math.isfinite(output) and math.isfinite(gain)) or abs(gain) < MIN_GAIN:
        raise MeasureError(f"no offset from output {output} V and gain {gain}")
    return -output / gain


def points(text):
    """The untrimmed point and the three trimmed ones as (common mode, output, gain)."""
    found = {"untrimmed": [], "trimmed": []}
    for kind, *numbers in re.findall(rf"(?m)^point (untrimmed|trimmed) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text):
        found[kind].append(tuple(float(number) for number in numbers))
    if len(found["untrimmed"]) != 1 or len(found["trimmed"]) != 3:
        raise MeasureError(f"{len(found['untrimmed'])} untrimmed and {len(found['trimmed'])} trimmed points, 1 and 3 expected")
    return found["untrimmed"][0], found["trimmed"]


def worst(offsets):
    return max(abs(value) for value in offsets)


def main():
    try:
        setting = Setting()
        code, text, held, shift = run_at_code(setting, "offset", ["search_code"])
        untrimmed, trimmed = points(text)
        raw = input_offset(*untrimmed[1:])
        offsets = [input_offset(*point[1:]) for point in trimmed]
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for (linecm, _, gain), value in zip(trimmed, offsets):
        print(f"offset: {value*1e3:+.3f} mV at {linecm:.3f} V, gain {gain:.2f}")
    print(f"sample_shift_uv = {shift*1e6:.3f}")
    print(f"trim_code = {code}")
    print(f"search_code = {round(held['search_code'])}")
    print(f"code_diff = {code - round(held['search_code'])}")
    print(f"vos_raw_mv = {abs(raw)*1e3:.3f}")
    print(f"vos_trim_mv = {worst(offsets)*1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
