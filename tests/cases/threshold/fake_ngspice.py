#!/usr/bin/env python3
# Stand-in for ngspice in the threshold tests
# It writes a trace for each run listed in the deck, with ENV - ENVREF at the rising clock edges set by a known
# square law in the amplitude, a dip at the falling edges and D from a comparator that trips at FAKE_TRIP, then
# prints the canned log.
import os
import re
import sys
from pathlib import Path

import numpy as np

ZEROS = {0: 0.0588, 1: 0.0822}
SLOPE = 6.0
TRIP = float(os.environ.get("FAKE_TRIP", "0"))

deck = Path(sys.argv[-1]).read_text()
shapes = [float(value) for value in re.search(r"(?m)^compose shapes values (.*)$", deck).group(1).split()]
amplitudes = [float(value) for value in re.search(r"(?m)^compose amplitudes values (.*)$", deck).group(1).split()]
times = np.arange(0, 630.001e-9, 50e-12)
phase = times % 10e-9
clock = np.clip(np.minimum(phase / 100e-12, (5.1e-9 - phase) / 100e-12), 0, 1) * 1.8
for index, (shape, amplitude) in enumerate(zip(shapes, amplitudes)):
    figure = SLOPE * (amplitude**2 - ZEROS[int(shape)]**2)
    difference = np.where(abs(phase - 5e-9) < 1e-9, figure - 5e-3, figure)
    d = np.full_like(times, 1.8 if figure > TRIP else 0.0)
    rows = np.column_stack([times, clock, 1.0 + difference, np.full_like(times, 1.0), d])
    np.savetxt(f"threshold_{index}.txt", rows, fmt="%.9e")
print(Path(os.environ.get("THRESHOLD_LOG", Path(__file__).resolve().with_name("threshold.log"))).read_text(), end="")
