#!/usr/bin/env python3
# ============================================================================
# det_loads.py       Detector error against fundamental per load
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean, error_db, fundamental, harmonic
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
STOP = 500e-9
WINDOW = 40e-9
TARGET = 0.1
SINES = ("S80", "S100", "S120", "S140")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_columns(os.path.join(run, "det_loads.txt"))
    t = column(columns, "time")
    start = STOP - WINDOW

    def amplitude(node, order=1):
        return harmonic(t, column(columns, f"v({node})"), CARRIER, order, start, STOP)

    def level(node):
        return cycle_mean(t, column(columns, f"v({node})"), CARRIER, start, STOP)

    # Sine law, port fundamental as a function of VDET
    law_port = np.array([amplitude(node) for node in SINES])
    law_vdet = np.array([level(f"VDET_{node}") for node in SINES])
    if np.any(np.diff(law_vdet) <= 0):
        raise MeasurementError("VDET does not rise with the sine amplitude")

    def sine_equivalent(vdet):
        if not law_vdet[0] <= vdet <= law_vdet[-1]:
            raise MeasurementError(
                f"VDET {vdet * 1e3:.1f} mV lies outside the sine law "
                f"({law_vdet[0] * 1e3:.1f} to {law_vdet[-1] * 1e3:.1f} mV)")
        return float(np.exp(np.interp(vdet, law_vdet, np.log(law_port))))

    slope = np.polyfit(law_port, law_vdet, 1)[0]
    trip_sine = sine_equivalent(level("VREP"))
    print(f"sine_slope = {slope:.4f}")
    print(f"sine_trip_mv = {trip_sine * 1e3:.3f}")
    print(f"sine_trip_db = {error_db(trip_sine, TARGET):.3f}")

    # Reading of the PA's port against its fundamental, and the port amplitude
    # at which this waveform would trip the comparator
    port_v = amplitude("RFOUT")
    error = error_db(sine_equivalent(level("VDET")), port_v)
    print(f"port_mv = {port_v * 1e3:.3f}")
    print(f"h2_pct = {100 * amplitude('RFOUT', 2) / port_v:.2f}")
    print(f"h3_pct = {100 * amplitude('RFOUT', 3) / port_v:.2f}")
    print(f"error_db = {error:.3f}")
    print(f"trip_db = {error_db(trip_sine, TARGET) - error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"det_loads: {error}", file=sys.stderr)
        sys.exit(1)
