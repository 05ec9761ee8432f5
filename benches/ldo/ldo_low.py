#!/usr/bin/env python3
# ============================================================================
# ldo_low.py         LDO phase margin at the lowest search code
# ============================================================================
import os
import sys

from benches.ldo.ldo_loop import loop_gain, print_loop, read_injections
from meas.waveform import MeasurementError


def main():
    freq, series, shunt = read_injections(os.environ.get("SIGNOFF_DIR", "."), "ldo_low")
    print_loop(freq, loop_gain(series, shunt, "light"))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ldo_low: {error}", file=sys.stderr)
        sys.exit(1)
