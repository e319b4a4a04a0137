"""Input-referred offset of the receiver before and after trim."""

import os
import sys
from pathlib import Path

from measure.tables import MeasureError, read_columns, zero_crossing


def input_offset(path):
    """Differential input in volts that nulls the comparator input, from an offset sweep."""
    # wrdata pairs: sweep, C2P-C2N, sweep, INP-INN
    _, output, _, differential = read_columns(path, 4)
    offset = zero_crossing(differential, output)
    if offset is None:
        raise MeasureError(f"{path}: output never crosses zero over "
                           f"{min(differential)*1e3:.1f} to {max(differential)*1e3:.1f} mV")
    return offset


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        raw = input_offset(folder / "offset_raw.txt")
        trimmed = [input_offset(folder / f"offset_trim_{index}.txt") for index in range(3)]
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(trimmed):
        print(f"offset at common mode {index}: {value*1e3:.3f} mV")
    print(f"vos_raw_mv = {abs(raw)*1e3:.3f}")
    print(f"vos_trim_mv = {max(abs(value) for value in trimmed)*1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
