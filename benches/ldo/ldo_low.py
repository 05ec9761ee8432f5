#!/usr/bin/env python3
# ============================================================================
# ldo_low.py         LDO phase margin at the lowest search code
# ============================================================================
import os
import sys

import numpy as np

from benches.ldo.ldo_loop import loop_gain, read_injections
from meas.loop import phase_margin
from meas.waveform import MeasurementError


def main():
    freq, series, shunt = read_injections(os.environ.get("SIGNOFF_DIR", "."), "ldo_low")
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
