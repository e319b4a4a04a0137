"""Place and route the controller with the stock flow, then time it and read its power."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TYPICAL_VOLTS = 1.8


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Values of 'name = number' lines; every name must appear exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} values in the timing report")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name}: not a number: {found[0]}")
    return figures


def route_violations(report):
    """Count of violations in the detailed router's DRC report (an empty report means none)."""
    if not report.is_file():
        raise FlowError(f"{report}: missing")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))


def summarize(by_corner, drc_count):
    """Worst slack over slow and fast, violations, and the typical listening current."""
    setup = min(by_corner[corner]["setup_slack_ns"] for corner in ("slow", "fast"))
    hold = min(by_corner[corner]["hold_slack_ns"] for corner in ("slow", "fast"))
    antenna = max(by_corner[corner]["antenna_nets"] for corner in by_corner)
    current_ua = by_corner["typical"]["power_w"] / TYPICAL_VOLTS * 1e6
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc_count + int(antenna),
        "listen_ua": current_ua,
    }


def main():
    work = ROOT / "build" / "flow"
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), WORK_HOME=str(work), TMPDIR="/tmp")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    print("flow: place and route of wake_ctrl", flush=True)
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                               f"NUM_CORES={os.cpu_count() or 2}"],
                              env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"flow: the stock flow failed, see {log}", file=sys.stderr)
        return 1
    results = work / "results/sky130hd/wake_ctrl/base"
    by_corner = {}
    try:
        for corner, liberty in CORNERS.items():
            print(f"flow: timing at the {corner} corner", flush=True)
            timing = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow/timing.tcl")],
                                    env=dict(environment, RESULTS=str(results), LIBERTY=str(LIBRARY / liberty)),
                                    capture_output=True, text=True, timeout=600)
            if timing.returncode != 0:
                raise FlowError(f"openroad failed at {corner}: {timing.stderr.strip()[-400:]}")
            by_corner[corner] = read_figures(timing.stdout, ["setup_slack_ns", "hold_slack_ns", "power_w",
                                                             "antenna_nets"])
            print(f"flow: {corner}: setup {by_corner[corner]['setup_slack_ns']:.3f} ns, "
                  f"hold {by_corner[corner]['hold_slack_ns']:.3f} ns")
        drc_count = route_violations(work / "reports/sky130hd/wake_ctrl/base/5_route_drc.rpt")
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in summarize(by_corner, drc_count).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
