#!/usr/bin/env python3
"""CPU time of each bench's runs in a signoff output folder, as an RST table."""

import re
import sys
from pathlib import Path

USED = re.compile(r"^\w+: ngspice used ([0-9.]+) s of CPU$", re.M)

# Simulated time of one run in microseconds, from the decks, where a run is one transient of the receiver
CALIBRATION_US = 0.56
LISTEN_US = 0.9


def wake_us(case):
    amplitude = re.search(r"_vppd_([0-9.]+)", case)
    if not amplitude:
        raise ValueError(f"{case}: no vppd")
    return 0.65 + (0.45 if float(amplitude.group(1)) >= 0.07 else 2.0)


SIMULATED = {
    "wake": wake_us,
    "startup": lambda case: 5.21,
    "offset": lambda case: CALIBRATION_US,
    "psrr": lambda case: CALIBRATION_US,
    "model": lambda case: CALIBRATION_US + LISTEN_US + (0 if "_transistors_0" in case else 6 * 0.62),
}

# Benches that run no circuit simulator
NOT_SPICE = {"flow": "OpenROAD flow", "logic": "Icarus testbenches"}


def run_seconds(folder):
    """CPU seconds of one run: the sum that a command bench prints, else the deck's ngspice time."""
    command = folder / "command.log"
    if command.is_file():
        used = [float(value) for value in USED.findall(command.read_text(errors="replace"))]
        if used:
            return sum(used)
        # a command without ngspice (the logic and flow benches) runs from its command line's writing to its log's end
        started = folder / "command.log.cmd"
        if not started.is_file():
            raise ValueError(f"{command}: no CPU time printed and no command line")
        return command.stat().st_mtime - started.stat().st_mtime
    deck, log = folder / "run.sp", folder / "run.log"
    if deck.is_file() and log.is_file():
        # one ngspice thread runs from the deck's writing to the log's last line
        return log.stat().st_mtime - deck.stat().st_mtime
    raise ValueError(f"{folder}: neither a command log nor a deck and its log")


def table(root):
    rows, total = [], 0.0
    for bench in sorted(path for path in (Path(root) / "spec").iterdir() if path.is_dir()):
        cases = sorted(path for path in bench.iterdir() if path.is_dir())
        seconds = [run_seconds(case) for case in cases]
        total += sum(seconds) / 60
        simulated = [SIMULATED[bench.name](case.name) for case in cases] if bench.name in SIMULATED else None
        per_us = (f"{sum(seconds) / sum(simulated):.1f}" if simulated
                  else NOT_SPICE.get(bench.name, "operating points and AC"))
        rows.append((bench.name, len(cases), f"{sum(simulated) / len(cases):.2f}" if simulated else "",
                     f"{sum(seconds) / len(cases):.1f}", per_us, f"{sum(seconds) / 60:.1f}"))
    if not rows:
        raise ValueError(f"{root}: no benches under spec/")
    header = ("Bench", "Runs", "Simulated µs a run", "Core-s a run", "Core-s per simulated µs", "Core-min")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows, ("Total", sum(row[1] for row in rows), "", "", "", f"{total:.1f}")]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: doc/bench_times.py SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(arguments[0]))
    except (OSError, ValueError, KeyError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
