#!/usr/bin/env python3
# Stand-in for ngspice in the listening tests
# It writes the trace of the deck's line ramp, with ENV - ENVREF moving 12 mV from the low to the high line level,
# a comparator that decides high above FAKE_TRIP, and the clocked level FAKE_KICK above the unclocked start,
# then prints a log with the supply, the reset state and the code.
import os
import re
import sys
from pathlib import Path

import numpy as np


def param(deck, name):
    # The deck's last setting wins, as in ngspice
    text = re.findall(rf"(?m)^\.param {name}=(\S+)$", deck)[-1]
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


deck = Path(sys.argv[-1]).read_text()
low, high, hold, ramp, code = (param(deck, name) for name in ("low", "high", "hold", "ramp", "code"))
trip = float(os.environ.get("FAKE_TRIP", "1.5e-3"))
kick = float(os.environ.get("FAKE_KICK", "0.2e-3"))

# Line ramp and the detector's level
times = np.arange(0, hold + 2 * ramp + 25e-12, 50e-12)
line = np.interp(times, [0, hold, hold + ramp, hold + 2 * ramp], [low, low, high, low])
level = (line - (low + high) / 2) * 12e-3 / (high - low)
level = np.where(times < 20e-9, level - kick, level)

# Clock with 100 ps edges, and D from the level at each rising edge, valid 1 ns later
phase = times % 10e-9
clock = np.clip(np.minimum(phase / 100e-12, (5.1e-9 - phase) / 100e-12), 0, 1) * 1.8
edges = np.arange(0, times[-1], 10e-9) + 50e-12
decided = np.interp(edges, times, level) > trip
index = np.searchsorted(edges + 1e-9, times, side="right") - 1
d = np.where(index >= 0, decided[np.clip(index, 0, None)], False) * 1.8

rows = np.column_stack([times, clock, d, 1.0 + level, np.full_like(times, 1.0), 0.9 + line / 2, 0.9 - line / 2])
np.savetxt("listen_offset.txt", rows, fmt="%.12e")
log = os.environ.get("LISTEN_LOG")
if log:
    print(Path(log).read_text(), end="")
else:
    print(f"supply = 1.800000e+00\nreset_output = {os.environ.get('FAKE_RESET_OUTPUT', '-1.2345e-04')}\n"
          f"applied = {float(code):.6e}\n")
