#!/usr/bin/env python3
# ============================================================================
# det_target.py      VTARGET that trips at the port target
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean, fundamental
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
CODES = (9, 10, 11, 12)
STEP_ENDS = (400e-9, 700e-9, 1000e-9, 1300e-9)
WINDOW = 40e-9

# The target sits 0.7 dB above 100 mV because the search stops on the code
# below the trip, so the one-sided quantization is centred on 100 mV.
TARGET_MV = 100.0 * 10 ** (0.7 / 20)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_columns(os.path.join(run, "det_target.txt"))
    t = column(columns, "time")

    def mean(name, end):
        return cycle_mean(t, column(columns, name), CARRIER, end - WINDOW, end)

    port_mv, vdet_mv = [], []
    for code, end in zip(CODES, STEP_ENDS):
        amplitude = fundamental(t, column(columns, "v(RFOUT)"), CARRIER, end - WINDOW, end) * 1e3
        level = mean("v(VDET)", end) * 1e3
        port_mv.append(amplitude)
        vdet_mv.append(level)
        print(f"port_c{code}_mv = {amplitude:.3f}")
        print(f"vdet_c{code}_mv = {level:.3f}")
    if np.any(np.diff(port_mv) <= 0) or np.any(np.diff(vdet_mv) <= 0):
        raise MeasurementError("port amplitude and VDET must rise with code")
    if not port_mv[0] <= TARGET_MV <= port_mv[-1]:
        raise MeasurementError(f"the target {TARGET_MV:.1f} mV lies outside {port_mv[0]:.1f} to {port_mv[-1]:.1f} mV")

    # Replica law from the two probes, VREP = slope * VTARGET + offset
    end = STEP_ENDS[-1]
    probes = [(mean("v(TA)", end), mean("v(VREPA)", end)), (mean("v(TB)", end), mean("v(VREPB)", end))]
    (ta, va), (tb, vb) = probes
    slope = (vb - va) / (tb - ta)
    vdet_target = np.interp(TARGET_MV, port_mv, vdet_mv) * 1e-3
    vtarget = ta + (vdet_target - va) / slope
    vcm = mean("v(VCM)", end)

    print(f"detector_slope = {np.polyfit(port_mv, vdet_mv, 1)[0]:.4f}")
    print(f"replica_slope = {slope:.4f}")
    print(f"vtarget_v = {vtarget:.5f}")
    print(f"target_mv = {(vtarget - vcm) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"det_target: {error}", file=sys.stderr)
        sys.exit(1)
