#!/usr/bin/env python3
# ============================================================================
# ldo_low.py         LDO phase margin at the lowest search code
# ============================================================================
import os
import sys

import numpy as np

from benches.ldo.ldo_loop import loop_gain
from meas.loop import phase_margin
from meas.waveform import MeasurementError, column, read_columns


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    series = read_columns(os.path.join(run, "ldo_low_series.txt"))
    shunt = read_columns(os.path.join(run, "ldo_low_shunt.txt"))
    freq = column(series, "frequency")
    if not np.array_equal(freq, column(shunt, "frequency")):
        raise MeasurementError("the two injection runs have different frequency points")

    gain = loop_gain(series, shunt, "light")
    margin, crossover = phase_margin(freq, gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ldo_low: {error}", file=sys.stderr)
        sys.exit(1)
