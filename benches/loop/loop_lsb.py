#!/usr/bin/env python3
# ============================================================================
# loop_lsb.py        Last-bit decision against the static comparison
# ============================================================================
import os
import re
import sys

import numpy as np

from meas.spectrum import fundamental
from meas.steps import code_at
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
FIRST_EDGE = 10e-9
CLOCK = 500e-9
CODE_READ = 100e-9
PORT_WINDOW = (200e-9, 250e-9)
STROBE_READ = 490e-9
SETTLE_AFTER_DONE = 20e-9


def read_trip(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    match = re.fullmatch(r"trip_code = (\d+)\s*", text)
    if not match:
        raise MeasurementError(f"{path} holds no trip code: {text.strip()!r}")
    return int(match.group(1))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trip = read_trip(os.path.join(run, "lsb_trip.txt"))
    columns = read_columns(os.path.join(run, "loop_lsb.txt"))
    t = column(columns, "time")
    port = column(columns, "v(RFOUT)")
    forced = [column(columns, f"v(FC{bit})") for bit in range(5, -1, -1)]
    code_bits = [column(columns, f"v(xdut.code{bit})") for bit in range(5, -1, -1)]
    force = column(columns, "v(FORCE)")
    cmp_out = column(columns, "v(CMP_OUT)")

    # Static comparison and port amplitude of every strobed forced code. The
    # first strobe after EN is not read, and a code strobed twice keeps its
    # latest comparison, as the test programme does.
    static = {}
    amplitude = {}
    edge = FIRST_EDGE + CLOCK
    while edge + STROBE_READ < t[-1]:
        if np.interp(edge + STROBE_READ, t, force) <= vdd / 2:
            break
        code = code_at(t, forced, vdd / 2, edge + CODE_READ)
        static[code] = bool(np.interp(edge + STROBE_READ, t, cmp_out) > vdd / 2)
        amplitude[code] = fundamental(t, port, CARRIER, edge + PORT_WINDOW[0], edge + PORT_WINDOW[1])
        edge += CLOCK
    if static.get(trip) is not True or static.get(trip - 1) is not False:
        raise MeasurementError(f"the strobed codes {sorted(static)} do not show a flip at code {trip}")

    # Decision of bit 0 from the code below the trip
    done = column(columns, "v(DONE)") > vdd / 2
    if not done.any():
        raise MeasurementError("DONE never rose in the last-bit run")
    t_done = t[np.argmax(done)]
    final = code_at(t, code_bits, vdd / 2, t[-1])
    trial = (trip - 1) | 1
    expected = trial if not static[trial] else trial - 1
    final_port = fundamental(t, port, CARRIER, t_done + SETTLE_AFTER_DONE, t[-1])

    print(f"strobed_codes = {len(static)}")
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
