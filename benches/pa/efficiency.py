#!/usr/bin/env python3
# ============================================================================
# efficiency.py      Drain efficiency at 0 dBm from the code staircase
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean, fundamental, power_dbm
from meas.steps import held_codes
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
WINDOW = 12e-9
EDGE_MARGIN = 0.5e-9
SHORTEST_STEP = 18e-9
TARGET_DBM = 0.0


def code_segments(columns, vdd):
    bits = [column(columns, f"v(D{bit})") for bit in range(5, -1, -1)]
    held = held_codes(column(columns, "time"), bits, vdd / 2, SHORTEST_STEP)
    segments = {code: (stop - EDGE_MARGIN - WINDOW, stop - EDGE_MARGIN) for code, (start, stop) in held.items()}
    if len(segments) < 2:
        raise MeasurementError("fewer than two codes were held in the staircase")
    return segments


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    running = read_columns(os.path.join(run, "efficiency_on.txt"))
    stopped = read_columns(os.path.join(run, "efficiency_off.txt"))
    t_on, t_off = column(running, "time"), column(stopped, "time")
    segments = code_segments(running, vdd)
    other = code_segments(stopped, vdd)
    if sorted(other) != sorted(segments) or any(
            abs(other[code][1] - segments[code][1]) > 1e-9 for code in segments):
        raise MeasurementError("the two staircases do not hold the same codes at the same times")

    codes = sorted(segments)
    pout, eff = {}, {}
    for code in codes:
        start, stop = segments[code]
        amplitude = fundamental(t_on, column(running, "v(RFOUT)"), CARRIER, start, stop)
        vpa = cycle_mean(t_on, column(running, "v(VPA)"), CARRIER, start, stop)
        current_on = cycle_mean(t_on, column(running, "i(vildo)"), CARRIER, start, stop)
        current_off = np.mean(column(stopped, "i(vildo)")[(t_off >= start) & (t_off <= stop)])
        supplied = vpa * (current_on - current_off)
        if supplied <= 0:
            raise MeasurementError(f"code {code}: no LDO output power with the carrier running")
        pout[code] = power_dbm(amplitude)
        eff[code] = 100.0 * (amplitude ** 2 / 100.0) / supplied
        print(f"pout_c{code}_dbm = {pout[code]:.3f}")
        print(f"eff_c{code}_pct = {eff[code]:.2f}")

    best = max(codes, key=lambda code: pout[code])
    print(f"best_pout_dbm = {pout[best]:.3f}")
    print(f"best_code = {best}")

    if pout[codes[0]] >= TARGET_DBM:
        raise MeasurementError(
            f"code {codes[0]} already gives {pout[codes[0]]:.2f} dBm, so the staircase starts too high")
    pairs = [(low, high) for low, high in zip(codes, codes[1:])
             if high == low + 1 and pout[low] < TARGET_DBM <= pout[high]]
    if not pairs:
        print(f"No code reaches {TARGET_DBM:g} dBm, so drain efficiency at 0 dBm is not measured.")
        return
    low, high = pairs[0]
    share = (TARGET_DBM - pout[low]) / (pout[high] - pout[low])
    print(f"bracket_code_low = {low}")
    print(f"bracket_code_high = {high}")
    print(f"drain_eff_pct = {eff[low] + share * (eff[high] - eff[low]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"efficiency: {error}", file=sys.stderr)
        sys.exit(1)
