#!/usr/bin/env python3
"""Phase margins of the preamplifier's CMFB and FDP loops."""
import cmath
import math
import os
import sys

LOOPS = ("cmfb", "fdpn", "fdpp")
FDP_LOOPS = ("fdpn", "fdpp")
# Point 0 is the row's own common mode, points 40 to 70 the hand-over band in units of 10 mV
POINTS = ("0", "40", "45", "50", "55", "60", "65", "70")
# A loop that must work and never reaches 0 dB has no margin
FAILED_MARGIN = 0.0


class LoopError(Exception):
    pass


def read_run(path):
    # Read wrdata rows: frequency, then real and imaginary parts of vd and vt
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 5:
                raise LoopError(f"{path}:{number}: expected 5 columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise LoopError(f"{path}:{number}: not a number row")
            if not all(math.isfinite(value) for value in values):
                raise LoopError(f"{path}:{number}: value is not finite")
            rows.append((values[0], complex(values[1], values[2]), complex(values[3], values[4])))
    if len(rows) < 2:
        raise LoopError(f"{path} holds fewer than two frequencies")
    return rows


def loop_gain(voltage_run, current_run):
    """Solve the loop gain from the two injections of equal amplitude.

    Run v drives a current from the driver node to the gate node across the break resistor,
    run i drives a current into the gate node. At each frequency the driver is a source A*vt
    behind 1/gd, the gate side a load 1/gl, and the break resistor 1/gb; the two runs give
    four linear equations in gd, A*gd, gl and gb, and T = -A Zl / (Zd + Rb + Zl).
    """
    if len(voltage_run) != len(current_run):
        raise LoopError("the two injection runs have different frequency points")
    result = []
    for (freq, vd1, vt1), (freq2, vd2, vt2) in zip(voltage_run, current_run):
        if not math.isclose(freq, freq2, rel_tol=1e-6):
            raise LoopError(f"frequency {freq:g} does not match {freq2:g}")
        # Solve the gate node equations for gl and gb
        det = vt1 * (vt2 - vd2) - vt2 * (vt1 - vd1)
        if abs(det) == 0:
            raise LoopError(f"singular gate node equations at {freq:g} Hz")
        gl = ((vt2 - vd2) - (vt1 - vd1)) / det
        gb = (vt1 - vt2) / det
        # Solve the driver node equations for gd and A*gd
        det = -vd1 * vt2 + vd2 * vt1
        if abs(det) == 0:
            raise LoopError(f"singular driver node equations at {freq:g} Hz")
        right1 = -1 - gb * (vd1 - vt1)
        right2 = -gb * (vd2 - vt2)
        gd = (-right1 * vt2 + right2 * vt1) / det
        h = (vd1 * right2 - vd2 * right1) / det
        if gd == 0 or gl == 0 or gb == 0:
            raise LoopError(f"degenerate loop at {freq:g} Hz")
        gain = -(h / gd) * (1 / gl) / (1 / gd + 1 / gb + 1 / gl)
        result.append((freq, gain))
    return result


def unwrapped_phases(gains):
    phases = []
    previous = None
    for _, gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(gains):
    """Least margin over the unity-gain crossings, or None for an open loop."""
    magnitudes = [abs(gain) for _, gain in gains]
    if max(magnitudes) <= 1:
        return None
    if magnitudes[-1] >= 1:
        raise LoopError("loop gain is still above 0 dB at the highest frequency")
    phases = unwrapped_phases(gains)
    if magnitudes[0] >= 1 and gains[0][1].real < 0:
        return 0.0
    margins = []
    for index in range(len(gains) - 1):
        low, high = magnitudes[index], magnitudes[index + 1]
        if (low >= 1) != (high >= 1):
            # Interpolate the phase at 0 dB in log magnitude
            fraction = math.log(low) / (math.log(low) - math.log(high))
            phase = phases[index] + fraction * (phases[index + 1] - phases[index])
            margins.append(180 + phase)
    return min(margins)


def measure(folder, name, point=None):
    # The deck names each file after its point and gives it no extension
    tail = ".txt" if point is None else f"_{point}"
    voltage_run = read_run(os.path.join(folder, f"loop_{name}_v{tail}"))
    current_run = read_run(os.path.join(folder, f"loop_{name}_i{tail}"))
    gains = loop_gain(voltage_run, current_run)
    return phase_margin(gains), abs(gains[0][1])


def point_label(point):
    return "row common mode" if point == "0" else f"{int(point) / 100:.2f} V"


def summarize(results):
    """Worst CMFB margin and worst FDP margin over every point, with messages for the failures."""
    messages = []
    cmfb_margins = []
    fdp_margins = []
    for point in POINTS:
        margin = results[(point, "cmfb")][0]
        if margin is None:
            messages.append(f"CMFB loop never reaches 0 dB at {point_label(point)}")
            margin = FAILED_MARGIN
        cmfb_margins.append(margin)
        for name in FDP_LOOPS:
            margin = results[(point, name)][0]
            if margin is not None:
                fdp_margins.append(margin)
    if fdp_margins:
        fdp_margin = min(fdp_margins)
    else:
        messages.append("no FDP loop reaches 0 dB at any point")
        fdp_margin = FAILED_MARGIN
    return min(cmfb_margins), fdp_margin, messages


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    try:
        for point in POINTS:
            for name in LOOPS:
                results[(point, name)] = measure(folder, name, point)
    except LoopError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        sys.exit(1)

    # Report each loop at each point
    for point in POINTS:
        for name in LOOPS:
            margin, dc_gain = results[(point, name)]
            state = "open, no crossing" if margin is None else f"margin {margin:.1f} deg"
            print(f"{point_label(point)}, loop {name}: low-frequency gain {20 * math.log10(max(dc_gain, 1e-300)):.1f} dB, {state}")

    cmfb_margin, fdp_margin, messages = summarize(results)
    for message in messages:
        print(f"{message}, margin reported as {FAILED_MARGIN:.0f} deg")
    print(f"cmfb_pm_deg = {cmfb_margin:.2f}")
    print(f"fdp_pm_deg = {fdp_margin:.2f}")


if __name__ == "__main__":
    main()
