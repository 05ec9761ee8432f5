#!/usr/bin/env python3
# ============================================================================
# drv_current.py     Pre-driver current and dead time over whole cycles
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean, fundamental, harmonic, power_dbm
from meas.waveform import MeasurementError, column, crossings, read_columns

CARRIER = 2.44e9
START = 4e-9


def dead_time(t, falling, rising, level):
    # From each falling edge of one phase to the next rising edge of the other
    ends = crossings(t, falling, level, False)
    starts = crossings(t, rising, level, True)
    ends = ends[ends > START]
    gaps = [starts[starts > end][0] - end for end in ends if np.any(starts > end)]
    if len(gaps) < 3:
        raise MeasurementError("fewer than three phase edges after the start-up")
    return float(np.min(gaps)), float(np.max(gaps))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(os.path.join(run, "drv_current.txt"))
    t = column(columns, "time")
    stop = t[-1]

    current = cycle_mean(t, column(columns, "i(vdrv)"), CARRIER, START, stop)
    print(f"idrv_ma = {current * 1e3:.4f}")
    rfout = column(columns, "v(RFOUT)")
    amplitude = fundamental(t, rfout, CARRIER, START, stop)
    third = harmonic(t, rfout, CARRIER, 3, START, stop)
    print(f"pout_dbm = {power_dbm(amplitude):.3f}")
    print(f"h3_dbc = {20 * np.log10(third / amplitude):.2f}")

    # A gap longer than half a period means the phases overlap on that edge
    half = 0.5 / CARRIER
    for stage, high, low in (("ph", "v(PH_HI)", "v(PH_LO)"), ("a", "v(A_HI)", "v(A_LO)")):
        shortest_up, longest_up = dead_time(t, column(columns, low), column(columns, high), vdd / 2)
        shortest_down, longest_down = dead_time(t, column(columns, high), column(columns, low), vdd / 2)
        for name, shortest, longest in (("lh", shortest_up, longest_up), ("hl", shortest_down, longest_down)):
            value = shortest if longest < half else longest - 1.0 / CARRIER
            print(f"dead_{stage}_{name}_ps = {value * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"drv_current: {error}", file=sys.stderr)
        sys.exit(1)
