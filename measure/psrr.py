"""Preamplifier supply rejection at the code of the receiver's own calibration."""

import sys

from measure.calibrated import Setting, run_at_code
from measure.tables import MeasureError


def main():
    try:
        setting = Setting()
        code, _, found, shift = run_at_code(setting, "psrr", ["diff_gain", "psrr_db"])
    except MeasureError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    print(f"sample_shift_uv = {shift*1e6:.3f}")
    print(f"trim_code = {code}")
    print(f"diff_gain = {found['diff_gain']:.4g}")
    print(f"psrr_db = {found['psrr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
