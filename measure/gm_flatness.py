#!/usr/bin/env python3
"""Preamplifier gm flatness over input common mode."""
import math
import os
import sys

TABLE = "gm_table.txt"
MIN_POINTS = 15
MID_TOLERANCE = 0.5e-3


def fail(message):
    print(f"gm_flatness: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    # Read wrdata rows: frequency, common mode, A1, then any extra columns
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    fail(f"{path}:{number}: not a number row")
                if len(values) < 3:
                    fail(f"{path}:{number}: expected frequency, common mode and gain")
                if not all(math.isfinite(value) for value in values[:3]):
                    fail(f"{path}:{number}: gain or common mode is not finite")
                rows.append((values[1], values[2]))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    return rows


def mid_rail_gain(points, vdd):
    # Take the swept point at VDD/2 itself, because A1 bends between the points either side of it
    mid = vdd / 2
    cm, gain = min(points, key=lambda point: abs(point[0] - mid))
    if abs(cm - mid) > MID_TOLERANCE:
        fail(f"no swept common mode at mid-rail {mid:.4f} V (nearest {cm:.4f} V)")
    return gain


def gm_deviation(rows, vdd):
    # A1 = gm1 R1 with R1 fixed, so the ratio of gains is the ratio of gm1
    points = sorted(rows)
    if len({cm for cm, _ in points}) < MIN_POINTS:
        fail(f"only {len(points)} common modes, need at least {MIN_POINTS}")
    if points[0][0] > 0.15 + 1e-3 or points[-1][0] < vdd - 0.15 - 1e-3:
        fail(f"sweep {points[0][0]:.3f} to {points[-1][0]:.3f} V does not span 0.15 V to VDD - 0.15 V")
    if any(gain <= 0 for _, gain in points):
        fail("gain is zero or negative")
    mid = mid_rail_gain(points, vdd)
    worst_cm, worst = max(((cm, abs(gain / mid - 1)) for cm, gain in points), key=lambda item: item[1])
    return worst * 100, worst_cm, mid


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, TABLE)
    rows = read_table(path)
    if not rows:
        fail(f"{path} holds no rows")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text:
        try:
            vdd = float(vdd_text)
        except ValueError:
            fail(f"SIGNOFF_VDD is not a number: {vdd_text}")
    else:
        # Take VDD from the sweep, whose last point is VDD - 0.15 V
        vdd = max(cm for cm, _ in rows) + 0.15
    deviation, worst_cm, mid = gm_deviation(rows, vdd)
    print(f"gm flatness: {len(rows)} points, A1 at mid-rail {mid:.4g}, worst at {worst_cm:.3f} V")
    print(f"gm_dev_pct = {deviation:.3f}")


if __name__ == "__main__":
    main()
