#!/usr/bin/env python3
# ============================================================================
# ldo_start.py       Time from EN to VPA within half an LSB
# ============================================================================
import os
import sys

import numpy as np

from meas.settle import settling_time
from meas.spectrum import cycle_mean, running_mean
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
FINAL_WINDOW = 50e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(os.path.join(run, "ldo_start.txt"))
    lsb = column(read_columns(os.path.join(run, "ldo_start_lsb.txt")), "lsb_v")[0]
    if not 0.005 < lsb < 0.03:
        raise MeasurementError(f"an LSB of {lsb * 1e3:.2f} mV is outside any plausible range")

    t = column(columns, "time")
    vpa = column(columns, "v(VPA)")
    enable = column(columns, "v(EN)")
    high = np.nonzero(enable > vdd / 2)[0]
    if high.size == 0:
        raise MeasurementError("EN never rose")
    t_enable = t[high[0]]

    final = cycle_mean(t, vpa, CARRIER, t[-1] - FINAL_WINDOW, t[-1])
    t_mean, vpa_mean = running_mean(t, vpa, CARRIER)
    settle = settling_time(t_mean, vpa_mean, final, lsb / 2, t_enable)

    print(f"lsb_mv = {lsb * 1e3:.3f}")
    print(f"vpa_final_v = {final:.4f}")
    print(f"settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ldo_start: {error}", file=sys.stderr)
        sys.exit(1)
