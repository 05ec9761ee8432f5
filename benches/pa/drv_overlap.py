#!/usr/bin/env python3
# ============================================================================
# drv_overlap.py     Overlap of the switches at their own gates
# ============================================================================
import os
import sys

from meas.overlap import gate_drive, switch_overlap
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
START = 4e-9


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    columns = read_columns(os.path.join(run, "drv_overlap.txt"))
    t = column(columns, "time")
    sw = column(columns, "v(SW)")
    vpa = column(columns, "v(VPA_PA)")
    threshold_high = column(columns, "v(VTH_HI)")
    threshold_low = column(columns, "v(VTH_LO)")

    # High switch between VPA and SW, low switch between SW and ground
    drive_high = gate_drive(column(columns, "v(PH_HI)"), vpa, sw)
    drive_low = gate_drive(column(columns, "v(PH_LO)"), sw, 0.0 * sw)
    time, charge, margin = switch_overlap(
        t, drive_high, threshold_high, drive_low, threshold_low,
        column(columns, "i(vhs)"), column(columns, "i(vls)"), CARRIER, START)

    print(f"vth_hi_v = {threshold_high[-1]:.4f}")
    print(f"vth_lo_v = {threshold_low[-1]:.4f}")
    print(f"overlap_ps = {time * 1e12:.2f}")
    print(f"overlap_fc = {charge * 1e15:.3f}")
    print(f"overlap_margin_mv = {margin * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"drv_overlap: {error}", file=sys.stderr)
        sys.exit(1)
