#!/usr/bin/env python3
# ============================================================================
# tuning.py          Output power at each code of the staircase
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean, fundamental, power_dbm
from meas.steps import held_codes
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
WINDOW = 15e-9
EDGE_MARGIN = 0.5e-9
SHORTEST_STEP = 25e-9
TOP_CODES = range(48, 64)
# Pass-gate movement allowed over code 0's window; VPA alone looks flat while the gate still falls
PASS_GATE_DRIFT = 2e-3


def code_segments(columns, vdd):
    bits = [column(columns, f"v(D{bit})") for bit in range(5, -1, -1)]
    return held_codes(column(columns, "time"), bits, vdd / 2, SHORTEST_STEP)


def drift(t, x, start, stop):
    """Carrier-period mean over the last quarter of a window less that over its first quarter."""
    quarter = (stop - start) / 4
    return cycle_mean(t, x, CARRIER, stop - quarter, stop) - cycle_mean(t, x, CARRIER, start, start + quarter)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_columns(os.path.join(run, "tuning.txt"))
    t = column(columns, "time")
    rfout = column(columns, "v(RFOUT)")
    vpa = column(columns, "v(VPA)")
    segments = code_segments(columns, vdd)

    wanted = [0] + list(TOP_CODES)
    missing = [code for code in wanted if code not in segments]
    if missing:
        raise MeasurementError(f"codes {missing} were not held long enough in tuning.txt")

    power = {}
    for code in wanted:
        _, t_stop = segments[code]
        stop = t_stop - EDGE_MARGIN
        start = stop - WINDOW
        power[code] = power_dbm(fundamental(t, rfout, CARRIER, start, stop))
        level = cycle_mean(t, vpa, CARRIER, start, stop)
        print(f"vpa_c{code}_v = {level:.4f}")
        print(f"vpa_drift_c{code}_mv = {drift(t, vpa, start, stop) * 1e3:.3f}")
        if code == 0:
            gate_drift = drift(t, column(columns, "v(xldo.pg)"), start, stop)
            print(f"pg_drift_c0_mv = {gate_drift * 1e3:.3f}")
            if abs(gate_drift) > PASS_GATE_DRIFT:
                raise MeasurementError(f"the pass gate still moves {gate_drift * 1e3:.1f} mV at code 0, so VPA is not settled")
        if code:
            print(f"pout_c{code}_dbm = {power[code]:.3f}")

    steps = np.diff([power[code] for code in TOP_CODES])
    print(f"pout_low_dbm = {power[0]:.3f}")
    print(f"pout_high_dbm = {power[63]:.3f}")
    print(f"top_code_smallest_step_db = {steps.min():.3f}")
    print(f"top_code_falling_steps = {int(np.sum(steps <= 0))}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
