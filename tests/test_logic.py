"""Tests of the logic bench's script."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

STOPS_EARLY = """`timescale 1ns / 1ps
module tb_reset;
    initial begin
        $display("unknown_outputs = 0");
        $fatal(1);
    end
endmodule
"""

NO_SUMMARY = """`timescale 1ns / 1ps
module tb_reset;
    initial begin
        $display("reset test with no summary");
        $finish;
    end
endmodule
"""


def tree(tmp_path, reset_bench=None, patch=None):
    """A copy of the controller, its testbenches and the script, with one part replaced."""
    for name in ("rtl/wake_ctrl.sv", "tests/logic/run.sh", "tests/logic/tb_wake_ctrl.sv", "tests/logic/tb_reset.sv"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    if reset_bench is not None:
        (tmp_path / "tests/logic/tb_reset.sv").write_text(reset_bench)
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=tmp_path, check=True)
    return tmp_path


def bench(root, work):
    environment = dict(os.environ, SIGNOFF_DIR=str(work)) if work else {
        key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(["bash", str(root / "tests/logic/run.sh")], capture_output=True, text=True,
                          env=environment, timeout=120)


def figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


def test_controller_passes(tmp_path):
    print("logic: the controller as it stands")
    done = bench(tree(tmp_path / "project"), tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"cal_cycles": "50", "failures": "0", "unknown_outputs": "0"}


def test_planted_fault_fails(tmp_path):
    print("logic: the wake filter's planted fault")
    done = bench(tree(tmp_path / "project", patch="tests/faults/wake_filter_three.patch"), tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["failures"] == "1"


@pytest.mark.parametrize("reset_bench", [STOPS_EARLY, NO_SUMMARY], ids=["fatal", "no_summary"])
def test_unfinished_bench_fails(tmp_path, reset_bench):
    print("logic: a testbench that stops before its end")
    done = bench(tree(tmp_path / "project", reset_bench=reset_bench), tmp_path / "run")
    assert done.returncode != 0


def test_broken_source_fails(tmp_path):
    print("logic: a controller that does not compile")
    root = tree(tmp_path / "project")
    (root / "rtl/wake_ctrl.sv").write_text("module wake_ctrl (input logic clk\n")
    assert bench(root, tmp_path / "run").returncode != 0


def test_missing_folder_fails(tmp_path):
    print("logic: no run folder given")
    assert bench(tree(tmp_path / "project"), None).returncode != 0
