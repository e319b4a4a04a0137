"""Preamplifier supply rejection at the code of the receiver's own calibration."""

import sys

from measure.calibrated import ROOT, Setting, calibrate, compose, run_spice, same_sample, values
from measure.tables import MeasureError


def main():
    try:
        setting = Setting()
        code, calibration = calibrate(setting)
        print(f"psrr: calibrated code {code}", flush=True)
        text = run_spice(compose(ROOT / "benches" / "psrr.sp", setting, {"code": code}), "psrr", setting.folder)
        found = values(text, ["reset_output", "diff_gain", "psrr_db"])
        shift = same_sample(calibration["reset_output"], found["reset_output"])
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
