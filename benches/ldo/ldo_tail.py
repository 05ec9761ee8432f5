#!/usr/bin/env python3
# ============================================================================
# ldo_tail.py        VPA and VREF left to settle before each strobe time
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import running_mean
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
STROBE_NS = 250
AFTER_NS = (150, 200, 230, 250, 300, 400)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(os.path.join(run, "ldo_tail.txt"))
    t = column(columns, "time")
    code_bit = column(columns, "v(d4)")
    falling = np.flatnonzero((code_bit[:-1] > vdd / 2) & (code_bit[1:] <= vdd / 2))
    if len(falling) != 1:
        raise MeasurementError("expected one code step")
    step = t[falling[0]]
    if t[-1] < step + max(AFTER_NS) * 1e-9 + 50e-9:
        raise MeasurementError("the run ends too soon after the code step")

    means = {}
    for name in ("VPA", "vref"):
        t_mean, mean = means[name] = running_mean(t, column(columns, f"v({name})"), CARRIER)
        final = np.mean(mean[t_mean > t[-1] - 50e-9])
        for after in AFTER_NS:
            left = np.interp(step + after * 1e-9, t_mean, mean) - final
            print(f"{name.lower()}_left_{after}ns_mv = {left * 1e3:.4f}")

    t_mean, mean = means["VPA"]
    before = np.interp(step + (STROBE_NS - 20) * 1e-9, t_mean, mean)
    at = np.interp(step + STROBE_NS * 1e-9, t_mean, mean)
    print(f"vpa_move_last20ns_mv = {(at - before) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ldo_tail: {error}", file=sys.stderr)
        sys.exit(1)
