"""Tests of the supply rejection run."""

import pytest

from tests.test_offset import run_command

HOLD_LOG = """reset_output = -1.815172051e-01
diff_gain = 4.2
psrr_db = 36.5
"""


def run_psrr(tmp_path, hold=HOLD_LOG):
    return run_command(tmp_path, "psrr", hold, cmsel="0.5")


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
