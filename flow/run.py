"""Controller place and route, timing and power."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TYPICAL_VOLTS = 1.8

# The cell models give flip-flops this delay and gates none. It is kept far
# below the testbenches' 0.1 ns strobes, so that outputs read as in the RTL.
NETLIST_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.01"]
NETLIST_BENCHES = {
    "bench": ROOT / "tests/logic/tb_wake_ctrl.sv",
    "reset": ROOT / "tests/logic/tb_reset.sv",
    "listen": ROOT / "flow/tb_listen.sv",
}


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Values of 'name = number' lines; every name must appear exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} values in the report")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name}: not a number: {found[0]}") from None
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name}: {found[0]}, so nothing was measured")
    return figures


def route_violations(report):
    """Count of violations in the detailed router's DRC report (an empty report means none)."""
    if not report.is_file():
        raise FlowError(f"{report}: missing")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))


def summarize(by_corner, drc_count, netlist):
    """Worst slack over slow and fast, violations, the typical listening current and the netlist's failures."""
    missing = {"slow", "fast", "typical"} - set(by_corner)
    if missing:
        raise FlowError(f"no figures for the {', '.join(sorted(missing))} corner")
    setup = min(by_corner[corner]["setup_slack_ns"] for corner in ("slow", "fast"))
    hold = min(by_corner[corner]["hold_slack_ns"] for corner in ("slow", "fast"))
    typical = by_corner["typical"]
    if typical["unannotated_pins"] != 0:
        raise FlowError(f"{int(typical['unannotated_pins'])} pins have no activity from the listening run")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc_count + int(typical["antenna_nets"]),
        "listen_ua": typical["power_w"] / TYPICAL_VOLTS * 1e6,
        "netlist_failures": int(netlist["failures"] + netlist["unknown_outputs"]),
    }


def run(command, log, **options):
    """Run a tool with its output in a log; a failure raises. The bench's own time limit in signoff stops a hang."""
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def simulate_netlist(netlist, work):
    """Run the controller's testbenches on the routed netlist; returns their figures and the listening activity."""
    models = [str(KIT / "verilog/primitives.v"), str(KIT / "verilog/sky130_fd_sc_hd.v")]
    figures = {}
    for name, bench in NETLIST_BENCHES.items():
        print(f"flow: {name} testbench on the routed netlist", flush=True)
        program = work / f"{name}.vvp"
        run(["iverilog", "-g2012", *NETLIST_DEFINES, "-o", str(program), *models, str(netlist), str(bench)],
            work / f"{name}_compile.log")
        text = run(["vvp", "-n", str(program)], work / f"{name}.log", cwd=work)
        if "$finish called" not in text:
            raise FlowError(f"the {name} testbench did not reach its end")
        if name == "bench":
            figures |= read_figures(text, ["failures"])
        elif name == "reset":
            figures |= read_figures(text, ["unknown_outputs"])
    activity = work / "listen.vcd"
    if not activity.is_file() or activity.stat().st_size == 0:
        raise FlowError(f"{activity}: missing or empty")
    print(f"flow: netlist {int(figures['failures'])} failed checks, {int(figures['unknown_outputs'])} unknown outputs",
          flush=True)
    return figures, activity


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    cores = min(4, os.cpu_count() or 2)
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), WORK_HOME=str(work), TMPDIR="/tmp")
    results = work / "results/sky130hd/wake_ctrl/base"
    start = time.monotonic()
    try:
        # Place and route with the stock flow
        print(f"flow: place and route of wake_ctrl on {cores} cores", flush=True)
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"NUM_CORES={cores}"],
            work / "flow.log", env=environment, cwd=work)
        print(f"flow: routed after {time.monotonic() - start:.0f} s", flush=True)
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
            if not (results / name).is_file():
                raise FlowError(f"{results / name}: missing")

        # Simulate the routed netlist
        netlist, activity = simulate_netlist(results / "6_final.v", work)

        # Time every library corner, and take the power at the typical one
        by_corner = {}
        for corner, liberty in CORNERS.items():
            print(f"flow: timing at the {corner} corner", flush=True)
            settings = dict(environment, RESULTS=str(results), LIBERTY=str(KIT / "lib" / liberty))
            names = ["setup_slack_ns", "hold_slack_ns"]
            if corner == "typical":
                settings |= {"ACTIVITY": str(activity), "ACTIVITY_SCOPE": "tb_listen/dut"}
                names += ["unannotated_pins", "power_w", "antenna_nets"]
            text = run(["openroad", "-exit", "-no_init", str(ROOT / "flow/timing.tcl")],
                       work / f"timing_{corner}.log", env=settings, cwd=work)
            by_corner[corner] = read_figures(text, names)
            print(f"flow: {corner}: setup {by_corner[corner]['setup_slack_ns']:.3f} ns, "
                  f"hold {by_corner[corner]['hold_slack_ns']:.3f} ns", flush=True)
        drc_count = route_violations(work / "reports/sky130hd/wake_ctrl/base/5_route_drc.rpt")
        summary = summarize(by_corner, drc_count, netlist)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: done after {time.monotonic() - start:.0f} s", flush=True)
    for name, value in summary.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
