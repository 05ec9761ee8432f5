#!/usr/bin/env python3
# ============================================================================
# det_offset.py      Input-referred offset of followers and comparator
# ============================================================================
import os
import sys

import numpy as np

from meas.waveform import MeasurementError, column, read_columns

PERIOD = 500e-9
FALL = 250e-9
FIRST = 1
INPUT_WINDOW = 10e-9
OUT_GUARD = 2e-9


def mean_over(t, v, start, stop):
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise MeasurementError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def zero_crossing(x, y):
    # x where y falls through zero, by linear interpolation
    sign = y > 0
    index = np.nonzero(sign[:-1] & ~sign[1:])[0]
    if index.size == 0:
        raise MeasurementError("the follower difference never changes sign on the ramp")
    i = index[0]
    return x[i] + (0 - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = read_columns(os.path.join(folder, "det_offset.txt"))
    t = column(data, "time")
    clk = column(data, "v(clk)")
    out = column(data, "v(out)")
    vdet = column(data, "v(vdet)")
    vrep = column(data, "v(vrep)")
    vcm = column(data, "v(vcm)")
    vtarget = column(data, "v(vtarget)")

    vdd = float(np.max(clk))
    if vdd < 1.0:
        raise MeasurementError("CLK never reaches a logic high")
    strobes = int((t[-1] - FALL) // PERIOD) + 1
    if strobes < FIRST + 10:
        raise MeasurementError(f"only {strobes} strobes in the run")

    target, difference, decision = [], [], []
    for k in range(FIRST, strobes):
        strobe = k * PERIOD + FALL
        end = (k + 1) * PERIOD - OUT_GUARD
        if end > t[-1]:
            break
        before = (strobe - INPUT_WINDOW, strobe - 1e-9)
        target.append(mean_over(t, vtarget - vcm, *before))
        difference.append(mean_over(t, vdet - vrep, *before))
        decision.append(np.interp(end, t, out) > vdd / 2)
    target = np.array(target)
    difference = np.array(difference)
    decision = np.array(decision)

    if not decision[0] or decision[-1]:
        raise MeasurementError("OUT does not go from 1 to 0 on the ramp, so the offset "
                               "lies outside it")
    trip = np.nonzero(~decision)[0][0]
    if decision[trip:].any():
        print("note: OUT returns to 1 after the first 0 on the ramp", file=sys.stderr)

    # Trip between the last 1 and the first 0
    offset = 0.5 * (target[trip - 1] + target[trip])
    comparator = 0.5 * (difference[trip - 1] + difference[trip])
    follower = zero_crossing(target, difference)
    step = target[trip] - target[trip - 1]

    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"follower_offset_mv = {1e3 * follower:.6g}")
    print(f"comparator_offset_mv = {1e3 * comparator:.6g}")
    print(f"resolution_mv = {1e3 * step:.6g}")
    print(f"vdet_rest_mv = {1e3 * mean_over(t, vdet, FALL - INPUT_WINDOW, FALL - 1e-9):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"det_offset: {error}", file=sys.stderr)
        sys.exit(1)
