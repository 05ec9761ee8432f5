#!/usr/bin/env python3
# ============================================================================
# loop_full.py       Port amplitude and supply current after the search
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean, error_db, fundamental
from meas.steps import code_at
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
CAPTURE_EDGE = 10e-9
TARGET = 0.1
SETTLE_AFTER_DONE = 20e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(os.path.join(run, "loop_full.txt"))
    t = column(columns, "time")

    done = column(columns, "v(DONE)") > vdd / 2
    if not done.any():
        raise MeasurementError("DONE never rose, so the search did not finish")
    t_done = t[np.argmax(done)]
    start = t_done + SETTLE_AFTER_DONE
    stop = t[-1]

    amplitude = fundamental(t, column(columns, "v(RFOUT)"), CARRIER, start, stop)
    idd_vdd = -cycle_mean(t, column(columns, "i(vdd)"), CARRIER, start, stop)
    idd_ldo = -cycle_mean(t, column(columns, "i(vddldo)"), CARRIER, start, stop)
    vpa = cycle_mean(t, column(columns, "v(VPA)"), CARRIER, start, stop)

    print(f"search_us = {(t_done - CAPTURE_EDGE) * 1e6:.4f}")
    bits = [column(columns, f"v(xdut.code{bit})") for bit in range(5, -1, -1)]
    print(f"final_code = {code_at(t, bits, vdd / 2, t[-1])}")
    print(f"vpa_v = {vpa:.4f}")
    print(f"port_mv = {amplitude * 1e3:.3f}")
    print(f"cal_error_db = {error_db(amplitude, TARGET):.3f}")
    print(f"idd_ma = {(idd_vdd + idd_ldo) * 1e3:.4f}")
    print(f"idd_vdd_ma = {idd_vdd * 1e3:.4f}")
    print(f"idd_ldo_ma = {idd_ldo * 1e3:.4f}")
    # The VDD pin feeds the pre-driver, the DAC string and the detection blocks,
    # which are off after DONE
    print(f"vdd_pin_share_pct = {100 * idd_vdd / (idd_vdd + idd_ldo):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop_full: {error}", file=sys.stderr)
        sys.exit(1)
