"""Tests of the supply rejection run."""

import os
import stat
import subprocess
import sys

import pytest

from tests.test_offset import CALIBRATION_LOG, FAKE_SPICE, ROOT

HOLD_LOG = """reset_output = -1.815172051e-01
diff_gain = 4.2
psrr_db = 36.5
"""


def run_psrr(tmp_path, hold=HOLD_LOG):
    tools = tmp_path / "tools"
    tools.mkdir()
    spice = tools / "ngspice"
    spice.write_text(FAKE_SPICE)
    spice.chmod(spice.stat().st_mode | stat.S_IEXEC)
    (tools / "calibrate.log").write_text(CALIBRATION_LOG)
    (tools / "psrr.log").write_text(hold)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    given = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(folder),
             "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
             "SIGNOFF_CMSEL": "0.5"}
    return subprocess.run([sys.executable, "-m", "measure.psrr"], capture_output=True, text=True, cwd=ROOT, env=given)


def test_figure_passed_on(tmp_path):
    print("psrr: 36.5 dB from the hold log")
    result = run_psrr(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "psrr_db = 36.500" in result.stdout


@pytest.mark.parametrize("hold", [HOLD_LOG.replace("psrr_db = 36.5", "psrr_db = nan"),
                                  HOLD_LOG.replace("psrr_db = 36.5\n", ""),
                                  HOLD_LOG.replace("-1.815172051e-01", "-1.715172051e-01")])
def test_bad_hold_fails(tmp_path, hold):
    print("psrr: a garbled, short or other-sample log must fail")
    result = run_psrr(tmp_path, hold)
    assert result.returncode != 0
    assert "psrr_db" not in result.stdout
