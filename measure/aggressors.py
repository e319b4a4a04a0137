"""Smallest supply ripple and idle common-mode step that wake the receiver."""

import argparse
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from measure.calibrated import NUMBER, ROOT
from measure.tables import MeasureError

CONFIG = "signoff/wakerx.toml"
LIMITS = ROOT / "signoff" / "wakerx.limits.toml"

# First pass of evenly spaced levels, then bisection steps between the first waking level and the one below it
GRID = 4
STEPS = 4
MINUTES = 15

OUTCOME_NAMES = ("wake_count", "false_wake_count", "cal_fail")


@dataclass(frozen=True)
class Aggressor:
    name: str
    setting: str
    common_modes: tuple
    high: float
    words: str


# The ripple runs at the lowest common mode, where the supply rejection is lowest (psrr_10mhz). The step goes
# towards mid-rail from idle common modes below and inside the preamplifier's hand-over band (about 0.35 to
# 0.75 V), where the band lies at another cmsel at each corner; a step from above mid-rail never reaches it.
AGGRESSORS = (
    Aggressor("ripple", "ripple", (0.0,), 0.8, "10 MHz square supply ripple, peak to peak, clock-aligned, cmsel 0"),
    Aggressor("cmstep", "cmstep", (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45), 0.4,
              "idle common-mode step towards mid-rail, 20 ns edges, the cmsel that wakes at the least step"),
)


@dataclass
class Outcome:
    wake_count: int
    false_wake_count: int
    cal_fail: int

    @property
    def upset(self):
        """A WAKE edge anywhere after calibration, or a failed calibration, which holds WAKE low."""
        return self.wake_count + self.false_wake_count > 0 or self.cal_fail > 0

    def describe(self):
        if self.cal_fail:
            return "CAL_FAIL"
        if self.wake_count + self.false_wake_count:
            return f"wakes ({self.wake_count} in the window, {self.false_wake_count} before it)"
        return "quiet"


@dataclass
class Search:
    quiet: float
    wakes: float | None
    runs: dict = field(default_factory=dict)
    monotone: bool = True


def search(probe, low, high, grid=GRID, steps=STEPS):
    """Smallest level in (low, high] that upsets the part, within (high - low) / grid / 2**steps.

    probe takes a list of levels and returns one bool (upset) for each. low is taken as quiet without a run.
    A quiet grid level above the first upsetting one clears `monotone`, and the edge below that first level
    is still the one refined."""
    if not high > low or grid < 1 or steps < 0:
        raise MeasureError(f"no search range: {low} to {high}, {grid} levels, {steps} steps")

    def run(levels):
        found = list(probe(levels))
        if len(found) != len(levels) or not all(isinstance(value, bool) for value in found):
            raise MeasureError(f"{len(levels)} levels run, {found!r} returned")
        runs.update(zip(levels, found))
        return found

    # spaced levels
    runs = {}
    levels = [low + (high - low) * step / grid for step in range(1, grid + 1)]
    run(levels)
    upsetting = [level for level in levels if runs[level]]
    if not upsetting:
        return Search(levels[-1], None, runs)
    first = upsetting[0]
    monotone = all(runs[level] for level in levels if level > first)
    quiet = max([low] + [level for level in levels if level < first])

    # bisection below the first upsetting level
    wakes = first
    for _ in range(steps):
        middle = (quiet + wakes) / 2
        if run([middle])[0]:
            wakes = middle
        else:
            quiet = middle
    return Search(quiet, wakes, runs, monotone)


def read_outcome(folder):
    """Wake counts and CAL_FAIL of the one wake run in a signoff sim folder; anything missing raises."""
    logs = sorted(Path(folder).glob("spec/wake/*/post.log"))
    if len(logs) != 1:
        raise MeasureError(f"{folder}: {len(logs)} wake runs, one expected")
    text = logs[0].read_text(errors="replace")
    found = {}
    for name in OUTCOME_NAMES:
        hits = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(hits) != 1:
            raise MeasureError(f"{logs[0]}: {len(hits)} values of {name}, one expected")
        if not re.fullmatch(NUMBER, hits[0]) or float(hits[0]) != int(float(hits[0])) or float(hits[0]) < 0:
            raise MeasureError(f"{logs[0]}: {name} = {hits[0]} is not a count")
        found[name] = int(float(hits[0]))
    return Outcome(**found)


def corners(path=LIMITS):
    """Names of the corners of the limits file, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}")
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise MeasureError(f"{path}: no named corners")
    return names


def wake_command(aggressor, corner, level, cmsel, folder):
    settings = {"cmsel": cmsel, "vppd": 0, "shape": 0, "shift": 0, "ripple": 0, "cmstep": 0,
                aggressor.setting: round(level, 6)}
    command = ["signoff", "sim", CONFIG, "wake", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value:g}"]
    return command


def run_wake(aggressor, corner, level, cmsel, out):
    """One wake run at the level; signoff sim judges every wake row here, so its exit status is not read."""
    folder = out / f"{corner}-{aggressor.name}-{level*1e3:.2f}mv-cmsel{cmsel:g}"
    log = out / f"{folder.name}.log"
    started = time.monotonic()
    try:
        with open(log, "w") as output:
            subprocess.run(wake_command(aggressor, corner, level, cmsel, folder), cwd=ROOT, stdout=output,
                           stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{log}: no end within {MINUTES} minutes")
    outcome = read_outcome(folder)
    print(f"aggressors: {corner} {aggressor.name} {level*1e3:.2f} mV cmsel {cmsel:g}: {outcome.describe()} "
          f"({time.monotonic() - started:.0f} s)", flush=True)
    return outcome


def any_common_mode(run, common_modes, level, jobs, outcomes):
    """Whether any common mode upsets the part at the level, run `jobs` at a time until one does.

    Common modes that upset at the least level so far go first, so a waking level mostly costs one batch."""
    def least(cmsel):
        upsetting = [key[0] for key, outcome in outcomes.items() if key[1] == cmsel and outcome.upset]
        return (min(upsetting) if upsetting else float("inf"), common_modes.index(cmsel))

    order = sorted(common_modes, key=least)
    for start in range(0, len(order), jobs):
        batch = order[start:start + jobs]
        with ThreadPoolExecutor(max_workers=len(batch)) as pool:
            found = list(pool.map(lambda cmsel: run(level, cmsel), batch))
        outcomes.update({(level, cmsel): outcome for cmsel, outcome in zip(batch, found)})
        if any(outcome.upset for outcome in found):
            return True
    return False


def find(aggressor, corner, out, jobs=1, slots=None):
    """The search of one aggressor at one corner; slots caps the wake runs under way across every search."""
    slots = slots or threading.Semaphore(jobs)
    outcomes = {}

    def run(level, cmsel):
        with slots:
            return run_wake(aggressor, corner, level, cmsel, out)

    def probe(levels):
        return [any_common_mode(run, aggressor.common_modes, level, jobs, outcomes) for level in levels]

    return search(probe, 0.0, aggressor.high), outcomes


def summary(aggressor, corner, found, outcomes):
    """One line of the result: the edge and the common modes that set it, or the top level where none upset."""
    if found.wakes is None:
        text = f"no upset up to {found.quiet*1e3:.2f} mV"
    else:
        setting = [f"cmsel {cmsel:g} ({outcome.describe()})" for (level, cmsel), outcome in sorted(outcomes.items())
                   if level == found.wakes and outcome.upset]
        text = f"upset at {found.wakes*1e3:.2f} mV at {', '.join(setting)}; quiet at {found.quiet*1e3:.2f} mV"
        if not found.monotone:
            above = [f"{level*1e3:.2f}" for level in sorted(found.runs)
                     if level > found.wakes and not found.runs[level]]
            text += f"; not monotone, quiet again at {', '.join(above)} mV"
    return f"{corner:8} {aggressor.name:7} {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/aggressors")
    parser.add_argument("-j", type=int, default=2, dest="jobs")
    parser.add_argument("--corner", help="corners with commas between them, default every corner of the limits file")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        names = options.corner.split(",") if options.corner else corners()
        out = (ROOT / options.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        print(f"aggressors: {', '.join(names)}; {GRID} levels then {STEPS} bisection steps each, "
              f"{options.jobs} at a time, runs in {out}", flush=True)

        # every corner and aggressor is one search of its own, and all share the cores
        jobs = max(1, options.jobs)
        slots = threading.Semaphore(jobs)
        cases = [(aggressor, corner) for corner in names for aggressor in AGGRESSORS]
        with ThreadPoolExecutor(max_workers=len(cases)) as pool:
            results = list(pool.map(lambda case: find(*case, out, jobs, slots), cases))
    except MeasureError as error:
        print(f"aggressors: {error}", file=sys.stderr)
        return 1

    # results
    lines = [summary(aggressor, corner, *result) for (aggressor, corner), result in zip(cases, results)]
    for aggressor in AGGRESSORS:
        lines.append(f"{aggressor.name}: {aggressor.words}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"{sum(len(outcomes) for _, outcomes in results)} wake runs, {used.ru_utime + used.ru_stime:.0f} s "
                 f"of CPU, {time.monotonic() - started:.0f} s of wall time")
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
