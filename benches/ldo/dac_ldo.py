#!/usr/bin/env python3
# ============================================================================
# dac_ldo.py         Step error of VPA over the 64 forced codes
# ============================================================================
import os
import sys

import numpy as np

from meas.steps import step_error_lsb
from meas.waveform import MeasurementError, column, read_columns

CODES = 64


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_columns(os.path.join(run, "dac_ldo_levels.txt"))
    codes = column(columns, "code")
    levels = column(columns, "vpa")
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasurementError(f"expected codes 0 to {CODES - 1} in order, found {codes.size} rows")

    for error in step_error_lsb(levels):
        print(f"dnl_lsb = {error:.4f}")
    print(f"lsb_mv = {(levels[-1] - levels[0]) / (CODES - 1) * 1e3:.3f}")
    print(f"vpa_code0 = {levels[0]:.4f}")
    print(f"vpa_code63 = {levels[-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"dac_ldo: {error}", file=sys.stderr)
        sys.exit(1)
