# Folding of extracted fingers
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_extracted.spice"


def schematic(tmp_path, ports):
    path = tmp_path / "pair.spice"
    path.write_text(f".subckt pair {ports}\n.ends\n")
    return path


def test_parallel_fingers_fold_into_one_device(tmp_path):
    target = tmp_path / "out.spice"
    merge.main(str(CASE), str(schematic(tmp_path, "A B OUT VSS")), str(target))
    lines = target.read_text().splitlines()
    devices = [line for line in lines if "nfet" in line]
    assert len(devices) == 3
    assert "mult=2 m=2" in devices[0] and "w=1 l=0.5" in devices[0]
    assert "ad=0.29 " in devices[0] and "as=0.58 " in devices[0]
    assert devices[1].endswith("mult=1 m=1") and "w=2" in devices[1]
    assert any(line.startswith("C0 OUT VSS 1.5f") for line in lines)


def test_ports_follow_the_schematic(tmp_path):
    target = tmp_path / "out.spice"
    merge.main(str(CASE), str(schematic(tmp_path, "OUT VSS B A")), str(target))
    assert ".subckt pair OUT VSS B A" in target.read_text()


def test_port_mismatch_fails(tmp_path):
    with pytest.raises(ValueError):
        merge.main(str(CASE), str(schematic(tmp_path, "A B OUT")), str(tmp_path / "out.spice"))


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair A B OUT VSS\nC0 OUT VSS 1f\n.ends\n")
    with pytest.raises(SystemExit):
        merge.main(str(empty), str(schematic(tmp_path, "A B OUT VSS")), str(tmp_path / "out.spice"))


def test_garbled_size_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("ad=0.29 pd=2.58 as=0.58", "ad=0.2x9 pd=2.58 as=0.58"))
    with pytest.raises(ValueError):
        merge.main(str(garbled), str(schematic(tmp_path, "A B OUT VSS")), str(tmp_path / "out.spice"))


def test_usage_without_arguments_fails():
    result = subprocess.run([sys.executable, str(Path(merge.__file__))], capture_output=True, text=True)
    assert result.returncode != 0
