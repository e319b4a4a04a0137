"""Runs of the receiver at the code of its own calibration."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from measure.tables import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "build" / "rtl" / "wake_ctrl.vvp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAULTS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such (vector|command)|unable to open|undefined parameter|mismatched|"
                    r"not a valid .* line|too (few|many) parameters", re.I | re.M)

# Largest change of the reset-state output between two runs of one sample. A transient's operating point and a
# plain one of the same sample differ by up to 2.2 uV (fs and tt without mismatch), while ten mismatch samples at
# tt lie at least 53 uV apart.
SAME_SAMPLE_V = 20e-6


class Setting:
    """Where a run of one corner and sample finds its models, cells and parameters."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CMSEL")
                   if not environment.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        try:
            self.cmsel = float(environment["SIGNOFF_CMSEL"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_CMSEL is not a number: {environment['SIGNOFF_CMSEL']}")
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise MeasureError(f"{path}: missing")
        # settings that a run may give every deck of the bench: the threshold current, the time step of the
        # transients, as the step checks give it, and the plots' curves
        self.given = {name: environment[f"SIGNOFF_{name.upper()}"] for name in ("ith", "tmax", "truncation", "curves")
                      if environment.get(f"SIGNOFF_{name.upper()}")}


def compose(template, setting, params):
    """Deck text: the template's title, the corner's header and cells, its body, then the parameters."""
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template}: empty")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    given = {"cmsel": setting.cmsel, **setting.given, **params}
    # the receiver's top level is read from the project, because a listed parent would hide its blocks' layouts
    top = ROOT / "cells" / "wakerx.spice"
    return "\n".join([lines[0], f'.include "{setting.header}"', f'.include "{setting.netlist}"', f'.include "{top}"', *body,
                      *(f".param {name}={value}" for name, value in given.items()), ".end", ""])


def run_spice(text, name, folder, minutes=10):
    """Run one deck in the folder and return its log, or raise on any failure."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    print(f"{name}: running ngspice", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{log}: no end within {minutes} minutes")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: ngspice used {used:.1f} s of CPU", flush=True)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{log}: ngspice exit code {done.returncode}")
    if fault := FAULTS.search(text):
        line = text[text.rfind("\n", 0, fault.start()) + 1:text.find("\n", fault.end())]
        raise MeasureError(f"{log}: {line.strip()}")
    return text


def values(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if not hits:
            raise MeasureError(f"no value of {name} in the log")
        value = float(hits[-1])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    return found


def calibrate(setting):
    """Trim code that the controller and the comparator choose in a transient, and the output at reset."""
    if not CONTROLLER.is_file():
        raise MeasureError(f"{CONTROLLER}: missing, run make")
    link = setting.folder / CONTROLLER.name
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)
    text = compose(ROOT / "benches" / "calibrate.sp", setting, {})
    found = values(run_spice(text, "calibrate", setting.folder), ["trim_code", "cal_done", "cal_fail", "reset_output"])
    if found["cal_done"] != 1:
        raise MeasureError("the calibration did not finish within the transient")
    return round(found["trim_code"]), found


def same_sample(calibration, held, limit=SAME_SAMPLE_V):
    """Fail unless two runs show one mismatch sample at the reset state, within limit volts."""
    shift = abs(calibration - held)
    if shift > limit:
        raise MeasureError(f"the runs disagree by {shift*1e6:.3f} uV at reset, so they hold different samples")
    return shift


def run_at_code(setting, name, names):
    """Calibrate, then run benches/NAME.sp at that code on the same sample; return code, log, values and shift."""
    code, calibration = calibrate(setting)
    print(f"{name}: calibrated code {code}", flush=True)
    text = run_spice(compose(ROOT / "benches" / f"{name}.sp", setting, {"code": code}), name, setting.folder)
    found = values(text, ["reset_output", *names])
    shift = same_sample(calibration["reset_output"], found["reset_output"])
    return code, text, found, shift
