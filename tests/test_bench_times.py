# Bench CPU table tests

import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "bench_times.py"
spec = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def deck_run(root, case, seconds):
    folder = root / "spec" / "wake" / case
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    start = 1_800_000_000
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def command_run(root, case, lines):
    folder = root / "spec" / "offset" / case
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_known_table(tmp_path):
    print("bench_times: two wake runs and one offset run of known CPU time")
    deck_run(tmp_path, "tt_cmsel_0.5_vppd_0.1", 25)
    deck_run(tmp_path, "ff_hot_cmsel_1_vppd_0.04", 56)
    command_run(tmp_path, "tt_cmsel_0_sample_1", ["calibrate: ngspice used 6.0 s of CPU",
                                                  "offset: ngspice used 4.0 s of CPU"])
    text = bench_times.table(tmp_path)
    rows = text.split("   * - ")[1:]
    offset, wake, total = ([line.strip(" -") for line in row.splitlines()] for row in rows[1:])
    assert offset == ["offset", "1", "0.56", "10.0", "17.9", "0.2"]
    # 1.1 and 2.65 us of simulated time, 81 s in all
    assert wake == ["wake", "2", "1.88", "40.5", "21.6", "1.4"]
    assert total[0] == "Total" and total[-1] == "1.5"


def test_command_without_cpu_or_command_line_fails(tmp_path):
    command_run(tmp_path, "tt_cmsel_0_sample_1", ["calibrate: running ngspice"])
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)


def test_command_without_ngspice_takes_its_log_times(tmp_path):
    command_run(tmp_path, "tt", ["flow: routed"])
    folder = tmp_path / "spec" / "offset" / "tt"
    (folder / "command.log.cmd").write_text("cd . && python3 flow/run.py\n")
    os.utime(folder / "command.log.cmd", (1_800_000_000, 1_800_000_000))
    os.utime(folder / "command.log", (1_800_000_090, 1_800_000_090))
    assert bench_times.run_seconds(folder) == pytest.approx(90)


def test_run_without_log_fails(tmp_path):
    deck_run(tmp_path, "tt_cmsel_0.5_vppd_0.1", 25)
    (tmp_path / "spec" / "wake" / "tt_cmsel_0.5_vppd_0.1" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)


def test_flow_is_not_labelled_as_a_simulation(tmp_path):
    print("bench_times: a flow run names the flow, a gm run its operating points")
    for bench, case in (("flow", "default"), ("gm", "tt")):
        folder = tmp_path / "spec" / bench / case
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("gm: ngspice used 3.0 s of CPU\n" if bench == "gm" else "flow: routed\n")
        (folder / "command.log.cmd").write_text("cd .\n")
        os.utime(folder / "command.log.cmd", (1_800_000_000, 1_800_000_000))
        os.utime(folder / "command.log", (1_800_000_060, 1_800_000_060))
    rows = bench_times.table(tmp_path).split("   * - ")[1:]
    flow, gm = ([line.strip(" -") for line in row.splitlines()] for row in rows[1:3])
    assert flow[0] == "flow" and flow[4] == "OpenROAD flow" and flow[5] == "1.0"
    assert gm[0] == "gm" and gm[4] == "operating points and AC" and gm[5] == "0.1"
