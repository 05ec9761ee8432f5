#!/usr/bin/env python3
# ============================================================================
# cmp_resolve.py     Comparator decision time and wrong decisions
# ============================================================================
import os
import sys

import numpy as np

from meas.waveform import MeasurementError, column, crossings, read_columns

PERIOD = 500e-9
FALL = 250e-9
FIRST_JUDGED = 1
STROBES = 10
INPUT_WINDOW = 10e-9
OUT_GUARD = 2e-9
OFF_WINDOW = (5100e-9, 5450e-9)


def mean_over(t, v, start, stop):
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise MeasurementError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = read_columns(os.path.join(folder, "cmp_resolve.txt"))
    t = column(data, "time")
    clk = column(data, "v(clk)")
    out = column(data, "v(out)")
    vdet = column(data, "v(vdet)")
    vrep = column(data, "v(vrep)")
    supply = column(data, "i(Vcmp_supply)")
    if t[-1] < OFF_WINDOW[1]:
        raise MeasurementError(f"the run stops at {t[-1]:.4g} s, before the off window")

    vdd = float(np.max(clk))
    if vdd < 1.0:
        raise MeasurementError("CLK never reaches a logic high")
    falls = crossings(t, clk, vdd / 2, rising=False)
    out_edges = np.concatenate((crossings(t, out, vdd / 2, True), crossings(t, out, vdd / 2, False)))

    wrong = 0
    inputs = []
    resolve = []
    for k in range(FIRST_JUDGED, STROBES):
        strobe = k * PERIOD + FALL
        near = falls[np.abs(falls - strobe) < 5e-9]
        if near.size != 1:
            raise MeasurementError(f"no single falling CLK edge near {strobe:.4g} s")
        fall = near[0]
        difference = mean_over(t, vdet - vrep, fall - INPUT_WINDOW, fall - 1e-9)
        inputs.append(difference)
        decided = np.interp((k + 1) * PERIOD - OUT_GUARD, t, out) > vdd / 2
        before = np.interp(k * PERIOD + FALL - OUT_GUARD, t, out) > vdd / 2
        if decided != (difference > 0):
            wrong += 1
        if decided != before:
            after = out_edges[(out_edges > fall) & (out_edges < fall + PERIOD / 2)]
            if after.size == 0:
                raise MeasurementError(f"OUT changed after {fall:.4g} s without crossing mid-rail")
            resolve.append(after.min() - fall)
    if not resolve:
        raise MeasurementError("OUT never toggled, so no decision time was seen")

    idd_off = -mean_over(t, supply, *OFF_WINDOW)

    print(f"resolve_ns = {1e9 * max(resolve):.6g}")
    print(f"resolve_min_ns = {1e9 * min(resolve):.6g}")
    print(f"toggles = {len(resolve)}")
    print(f"wrong_decisions = {wrong}")
    print(f"input_min_mv = {1e3 * min(abs(x) for x in inputs):.6g}")
    print(f"input_max_mv = {1e3 * max(abs(x) for x in inputs):.6g}")
    print(f"input_level_mv = {1e3 * mean_over(t, vdet, FALL + PERIOD - INPUT_WINDOW, FALL + PERIOD):.6g}")
    print(f"idd_off_ua = {1e6 * idd_off:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"cmp_resolve: {error}", file=sys.stderr)
        sys.exit(1)
