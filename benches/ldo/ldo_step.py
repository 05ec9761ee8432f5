#!/usr/bin/env python3
# ============================================================================
# ldo_step.py        Settling of VPA to a quarter LSB after a code step
# ============================================================================
import os
import sys

import numpy as np

from meas.settle import settling_time
from meas.spectrum import cycle_mean, running_mean
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
STEP_LSB = 16
FINAL_WINDOW = 40e-9


def edges(t, x, level):
    """Times at which x crosses level, rising and falling."""
    above = x > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return [(t[k], bool(above[k + 1])) for k in index]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(os.path.join(run, "ldo_step.txt"))
    t = column(columns, "time")
    vpa = column(columns, "v(VPA)")
    crossings = edges(t, column(columns, "v(d5)"), vdd / 2)
    if [rising for _, rising in crossings] != [True, False]:
        raise MeasurementError("expected one rising and one falling code step")
    t_up, t_down = crossings[0][0], crossings[1][0]

    low = cycle_mean(t, vpa, CARRIER, t_up - FINAL_WINDOW, t_up)
    high = cycle_mean(t, vpa, CARRIER, t_down - FINAL_WINDOW, t_down)
    low_end = cycle_mean(t, vpa, CARRIER, t[-1] - FINAL_WINDOW, t[-1])
    lsb = (high - low) / STEP_LSB
    if lsb <= 0:
        raise MeasurementError("VPA did not rise with the code")

    t_mean, vpa_mean = running_mean(t, vpa, CARRIER)
    window = t_mean < t_down
    up = settling_time(t_mean[window], vpa_mean[window], high, lsb / 4, t_up)
    down = settling_time(t_mean, vpa_mean, low_end, lsb / 4, t_down)

    print(f"lsb_mv = {lsb * 1e3:.3f}")
    print(f"vpa_code24_v = {low:.4f}")
    print(f"vpa_code40_v = {high:.4f}")
    print(f"settle_up_ns = {up * 1e9:.2f}")
    print(f"settle_down_ns = {down * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ldo_step: {error}", file=sys.stderr)
        sys.exit(1)
