#!/usr/bin/env python3
# ============================================================================
# gate_overlap.py    Time a cycle with both switch gates above 0.4 V
# ============================================================================
import os
import sys

import numpy as np

from meas.spectrum import cycle_mean
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
START = 4e-9
LEVEL = 0.4
VPA = 0.21


def both_on(t, high_gs, low_gs, start, stop):
    # Trapezoidal time share of the samples where both gate-source voltages pass LEVEL
    window = (t >= start) & (t <= stop)
    on = ((high_gs > LEVEL) & (low_gs > LEVEL))[window].astype(float)
    span = t[window]
    if len(span) < 100:
        raise MeasurementError("too few samples in the window")
    return float(np.trapezoid(on, span) / (span[-1] - span[0]))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_columns(os.path.join(run, "gate_overlap.txt"))
    t = column(columns, "time")
    stop = START + np.floor((t[-1] - START) * CARRIER) / CARRIER
    sw = column(columns, "v(SW)")
    period = 1.0 / CARRIER
    for name, high, low in (("pins", column(columns, "v(PH_HI)"), column(columns, "v(PH_LO)")),
                            ("gates", column(columns, "v(xpa.ph_hi_rg_x1)"),
                             column(columns, "v(xpa.ph_lo_rg_x0)"))):
        share = both_on(t, high - sw, low, START, stop)
        print(f"overlap_{name}_ps = {share * period * 1e12:.2f}")
    power = -cycle_mean(t, column(columns, "i(vpa)"), CARRIER, START, stop) * VPA
    print(f"pa_supply_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gate_overlap: {error}", file=sys.stderr)
        sys.exit(1)
