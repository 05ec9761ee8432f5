#!/usr/bin/env python3
# ============================================================================
# loop_lsb.py        Last-bit decision against the static comparison
# ============================================================================
import os
import re
import sys

import numpy as np

from meas.spectrum import fundamental
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
FIRST_EDGE = 10e-9
CLOCK = 500e-9
STROBE_READ = 490e-9


def read_trip(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    match = re.fullmatch(r"trip_code = (\d+)\s*", text)
    if not match:
        raise MeasurementError(f"{path} holds no trip code: {text.strip()!r}")
    return int(match.group(1))


def code_at(columns, index, vdd):
    bits = [column(columns, f"v(xdut.code{bit})")[index] > vdd / 2 for bit in range(5, -1, -1)]
    return int("".join("1" if bit else "0" for bit in bits), 2)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trip = read_trip(os.path.join(run, "lsb_trip.txt"))
    stair = read_columns(os.path.join(run, "lsb_stair.txt"))
    decide = read_columns(os.path.join(run, "lsb_decide.txt"))

    # Static comparison and port amplitude of each staircase code
    t = column(stair, "time")
    port = column(stair, "v(RFOUT)")
    static = {}
    amplitude = {}
    for step in range(4):
        edge = FIRST_EDGE + step * CLOCK
        code = int(round(np.interp(edge + 100e-9, t, column(stair, "v(code_val)"))))
        static[code] = np.interp(edge + STROBE_READ, t, column(stair, "v(CMP_OUT)")) > vdd / 2
        amplitude[code] = fundamental(t, port, CARRIER, edge + 200e-9, edge + 250e-9)
    if trip not in static or trip - 1 not in static or not static[trip] or static[trip - 1]:
        raise MeasurementError(f"staircase does not show a flip at code {trip}")

    # Decision of bit 0 from the code below the trip
    t2 = column(decide, "time")
    done = column(decide, "v(DONE)") > vdd / 2
    if not done.any():
        raise MeasurementError("DONE never rose in the last-bit run")
    final = code_at(decide, -1, vdd)
    trial = (trip - 1) | 1
    expected = trial if not static[trial] else trial - 1
    t_done = t2[np.argmax(done)]
    final_port = fundamental(t2, column(decide, "v(RFOUT)"), CARRIER, t_done + 20e-9, t2[-1])

    print(f"trial_code = {trial}")
    print(f"final_code = {final}")
    print(f"wrong_decisions = {int(final != expected)}")
    print(f"port_below_mv = {amplitude[trip - 1] * 1e3:.3f}")
    print(f"port_trip_mv = {amplitude[trip] * 1e3:.3f}")
    print(f"port_final_mv = {final_port * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop_lsb: {error}", file=sys.stderr)
        sys.exit(1)
