"""Figures of one bench at two time-step settings, case by case."""

import math
import re
import sys
from pathlib import Path

from measure.calibrated import NUMBER
from measure.tables import MeasureError

# Case folder names carry the settings as _tmax_<value> and _truncation_<value>
SETTING = re.compile(r"_(tmax|truncation)_([^_]+)")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Figures that must agree exactly, and the absolute tolerance of the others by unit
EXACT = {"wake_count", "false_wake_count", "cal_fail", "trim_code", "search_code", "code_diff", "code_change",
         "cal_done_rose", "settled_done_rose"}
TOLERANCES = (("_ns", 1.0), ("_v", 0.2e-3), ("_mv", 0.2), ("_uv", 1.0), ("_ua", 0.5), ("cal_cycles", 0.01))
RELATIVE = 1e-3

# The start-up bench's samples of the logic lines (p0 to p4, pfail), in volts at a rail
LINE_SAMPLE = re.compile(r"p(\d|fail)")
LINE_SAMPLE_V = 1e-3


def seconds(text):
    """A time written as ngspice does (400p, 1e-10, 0.2n)."""
    hit = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not hit:
        raise MeasureError(f"time step {text!r} is not a number")
    return float(hit.group(1)) * SUFFIXES.get(hit.group(2), 1.0)


def case_key(name):
    """The case without its step settings, and the settings as (largest step in s, truncation tolerance)."""
    found = dict(SETTING.findall(name))
    if "tmax" not in found:
        raise MeasureError(f"{name}: no tmax in the case name")
    truncation = float(found["truncation"]) if "truncation" in found else math.nan
    return SETTING.sub("", name), (seconds(found["tmax"]), truncation)


def figures(folder):
    """Every 'name = number' that the case's logs print, the last one of each name."""
    found = {}
    logs = sorted(path for path in Path(folder).glob("*.log"))
    if not logs:
        raise MeasureError(f"{folder}: no log")
    for path in logs:
        for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
            if not re.fullmatch(NUMBER, value):
                raise MeasureError(f"{path}: {name} = {value} is not a number")
            found[name] = float(value)
    if not found:
        raise MeasureError(f"{folder}: no figures")
    return found


def tolerance(name, reference):
    if name in EXACT:
        return 0.0
    if LINE_SAMPLE.fullmatch(name):
        return LINE_SAMPLE_V
    for suffix, limit in TOLERANCES:
        if name.endswith(suffix):
            return limit
    return abs(reference) * RELATIVE


def compare(reference, other):
    """Names whose figures differ beyond their tolerance, or that only one side printed."""
    differing = sorted(set(reference) ^ set(other))
    for name in sorted(set(reference) & set(other)):
        if abs(other[name] - reference[name]) > tolerance(name, reference[name]):
            differing.append(name)
    return differing


def cases(roots):
    """Case folders of signoff output folders, grouped by case, each group's settings finest first."""
    folders = []
    for root in roots:
        found = [path for path in Path(root).glob("spec/*/*") if path.is_dir()]
        if not found:
            raise MeasureError(f"{root}: no case folders under spec/")
        folders += found
    groups = {}
    for folder in folders:
        key, setting = case_key(folder.name)
        groups.setdefault(key, []).append((setting, folder))
    for key, members in groups.items():
        if len(members) < 2:
            raise MeasureError(f"{key}: one step setting only")
        members.sort(key=lambda member: (member[0][0], math.inf if math.isnan(member[0][1]) else member[0][1]))
    return groups


def main(arguments):
    if not arguments:
        print("usage: python3 -m measure.step_compare SIGNOFF_OUT_FOLDER...", file=sys.stderr)
        return 2
    try:
        groups = cases(arguments)
        failures = 0
        for key in sorted(groups):
            (finest, reference_folder), *others = groups[key]
            reference = figures(reference_folder)
            for setting, folder in others:
                differing = compare(reference, figures(folder))
                failures += bool(differing)
                words = "unchanged" if not differing else "differs in " + ", ".join(
                    f"{name} ({reference.get(name, 'none')} against {figures(folder).get(name, 'none')})"
                    for name in differing)
                print(f"step_compare: {key}: tmax {setting[0]*1e12:g} ps, truncation {setting[1]:g} against "
                      f"tmax {finest[0]*1e12:g} ps, truncation {finest[1]:g}: {words}")
    except MeasureError as error:
        print(f"step_compare: {error}", file=sys.stderr)
        return 2
    print(f"step_compare: {failures} of {sum(len(members) - 1 for members in groups.values())} comparisons differ")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
