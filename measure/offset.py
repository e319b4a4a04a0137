"""Input-referred offset of the receiver before and after its own calibration."""

import math
import re
import sys

from measure.calibrated import NUMBER, ROOT, Setting, compose, run_at_code, run_spice
from measure.tables import MeasureError

# Least differential gain to the comparator input that makes an offset readable
MIN_GAIN = 0.5

# Shares of the line's common-mode range with a trimmed point, and those whose offsets are judged
SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
OFFSET_SHARES = (0.0, 0.5, 1.0)


def input_offset(output, gain):
    """Differential input in volts that nulls the output."""
    if not (math.isfinite(output) and math.isfinite(gain)) or abs(gain) < MIN_GAIN:
        raise MeasureError(f"no offset from output {output} V and gain {gain}")
    return -output / gain


def points(text, untrimmed=1):
    """The untrimmed points, and the trimmed ones as {share of the line's range: (common mode, output, gain)}."""
    found = [tuple(float(number) for number in numbers) for numbers in
             re.findall(rf"(?m)^point untrimmed ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)]
    trimmed = {}
    for share, *numbers in re.findall(rf"(?m)^point trimmed ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text):
        trimmed[float(share)] = tuple(float(number) for number in numbers)
    if len(found) != untrimmed or sorted(trimmed) != list(SHARES):
        raise MeasureError(f"{len(found)} untrimmed points and trimmed ones at shares {sorted(trimmed)}, "
                           f"{untrimmed} and {list(SHARES)} expected")
    return found, trimmed


def worst(offsets):
    return max(abs(value) for value in offsets)


def nominal_gains(setting, code):
    """Gains at the three common modes of the same corner and code with the kit's mismatch off."""
    text = compose(ROOT / "benches" / "offset.sp", setting, {"code": code, "nominal": 1, "MC_MM_SWITCH": 0})
    _, trimmed = points(run_spice(text, "offset_nominal", setting.folder), untrimmed=0)
    return trimmed


def gain_ratios(trimmed, nominal):
    """Each common mode's gain over the corner's gain without mismatch there."""
    ratios = []
    if sorted(trimmed) != sorted(nominal):
        raise MeasureError(f"gains at shares {sorted(trimmed)} against nominal ones at {sorted(nominal)}")
    for share in sorted(trimmed):
        (linecm, _, gain), (nominal_cm, _, nominal_gain) = trimmed[share], nominal[share]
        if not math.isclose(linecm, nominal_cm, abs_tol=1e-6):
            raise MeasureError(f"gain at {linecm:.4f} V against the nominal one at {nominal_cm:.4f} V")
        if not (math.isfinite(gain) and math.isfinite(nominal_gain)) or abs(nominal_gain) < MIN_GAIN:
            raise MeasureError(f"no gain ratio from {gain} and {nominal_gain} at {linecm:.3f} V")
        ratios.append(gain / nominal_gain)
    return ratios


def main():
    try:
        setting = Setting()
        code, text, held, shift = run_at_code(setting, "offset", ["search_code"])
        untrimmed, trimmed = points(text)
        raw = input_offset(*untrimmed[0][1:])
        offsets = [input_offset(*trimmed[share][1:]) for share in OFFSET_SHARES]
        ratios = gain_ratios(trimmed, nominal_gains(setting, code))
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for share, ratio in zip(sorted(trimmed), ratios):
        linecm, output, gain = trimmed[share]
        words = f"{input_offset(output, gain)*1e3:+.3f} mV, " if share in OFFSET_SHARES else ""
        print(f"offset: {words}gain {gain:.2f} at {linecm:.3f} V, {ratio:.3f} of the gain without mismatch")
    print(f"sample_shift_uv = {shift*1e6:.3f}")
    print(f"trim_code = {code}")
    print(f"search_code = {round(held['search_code'])}")
    print(f"code_diff = {code - round(held['search_code'])}")
    print(f"vos_raw_mv = {abs(raw)*1e3:.3f}")
    print(f"vos_trim_mv = {worst(offsets)*1e3:.3f}")
    print(f"gain_ratio = {min(ratios):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
