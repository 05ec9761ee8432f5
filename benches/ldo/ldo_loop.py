#!/usr/bin/env python3
# ============================================================================
# ldo_loop.py        LDO phase margin from double injection
# ============================================================================
import os
import sys

import numpy as np

from meas.loop import phase_margin
from meas.waveform import MeasurementError, column, read_columns


def phasor(columns, name):
    return column(columns, f"{name}_re") + 1j * column(columns, f"{name}_im")


def loop_gain(series, shunt, load):
    """Return ratio from a series injection across the divider resistance R and a shunt
    injection at its VPA end, each of one ampere."""
    body = column(series, "rdiv")
    if np.any(body <= 0):
        raise MeasurementError("divider resistance is not positive")
    tag = "l" if load == "light" else "h"

    # Series run: the node before the virtual source returns, the node after it drives
    returned = phasor(series, f"p{tag}")
    driven = returned + body
    voltage_ratio = -returned / driven

    # Shunt run: one ampere into VPA splits between the divider and the return side
    node = phasor(shunt, f"p{tag}")
    forward = (node - phasor(shunt, f"q{tag}")) / body
    current_ratio = (1.0 - forward) / forward

    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def read_injections(run, name):
    """Frequency points and the series and shunt injection runs that a deck wrote."""
    series = read_columns(os.path.join(run, f"{name}_series.txt"))
    shunt = read_columns(os.path.join(run, f"{name}_shunt.txt"))
    freq = column(series, "frequency")
    if not np.array_equal(freq, column(shunt, "frequency")):
        raise MeasurementError("the two injection runs have different frequency points")
    return freq, series, shunt


def print_loop(freq, gain):
    margin, crossover = phase_margin(freq, gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")


def main():
    freq, series, shunt = read_injections(os.environ.get("SIGNOFF_DIR", "."), "ldo_loop")

    for load, words in (("light", "carrier stopped, code 32"), ("heavy", "10 mA, code 63")):
        print(f"{load} load ({words})")
        print_loop(freq, loop_gain(series, shunt, load))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ldo_loop: {error}", file=sys.stderr)
        sys.exit(1)
