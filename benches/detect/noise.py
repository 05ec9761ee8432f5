#!/usr/bin/env python3
# ============================================================================
# noise.py           Detector pair and comparator noise, port-referred
# ============================================================================
import os
import sys

import numpy as np

from meas.noise import (band_rms, corner_frequency, decision_times, instance, integration_band, same_device,
                        slope)
from meas.spectrum import cycle_mean, fundamental
from meas.waveform import MeasurementError, column, read_columns

CARRIER = 2.44e9
LEVEL_ENDS = (600e-9, 1100e-9)
WINDOW = 40e-9
STROBES = (250e-9, 750e-9)
INPUT_WINDOW = 10e-9

# Noise slower than 1 kHz is taken as a drift of the offset and left out. The
# sweep ends at 10 GHz, three decades above the hold node's corner.
BAND_LOW = 1e3
BAND_HIGH = 10e9

# One code step at the trip, 0.5 dB of 100 mV
STEP_DB = 0.5
STEP_MV = 100.0 * (10 ** (STEP_DB / 20) - 1)

DECK = "benches/detect/noise.spice"
COMPARATOR = "build/spice/comparator.spice"
PAIR_COPIES = {"Xpair_tail": "XM7", "Xpair_p": "XM8", "Xpair_n": "XM9"}
SIZES = ("model", "w", "l", "nf", "ad", "as", "pd", "ps", "nrd", "nrs")


def check_pair_copies():
    try:
        with open(DECK) as handle:
            deck = handle.read()
        with open(COMPARATOR) as handle:
            comparator = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {error.filename}: {error.strerror}") from error
    for copy, original in PAIR_COPIES.items():
        differ = same_device(instance(deck, copy), instance(comparator, original, "comparator"), SIZES)
        if differ:
            raise MeasurementError(f"{copy} differs from the comparator's {original} in {', '.join(differ)}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_pair_copies()

    def table(name):
        return read_columns(os.path.join(folder, name))

    # Detector slope, VDET mV per port mV
    tran = table("noise_tran.txt")
    t = column(tran, "time")
    port = column(tran, "v(port)")
    vdet = column(tran, "v(vdet)")
    points = [(fundamental(t, port, CARRIER, end - WINDOW, end), cycle_mean(t, vdet, CARRIER, end - WINDOW, end))
              for end in LEVEL_ENDS]
    det_slope = slope(*points[0], *points[1])
    if det_slope <= 0:
        raise MeasurementError(f"VDET falls as the port rises (slope {det_slope:.4g})")

    # Detector pair
    det = table("noise_det.txt")
    det_out = band_rms(column(det, "frequency"), column(det, "onoise_spectrum"), BAND_LOW, BAND_HIGH)
    ac = table("noise_ac.txt")
    hold_corner = corner_frequency(column(ac, "frequency"), column(ac, "vm(vrep)") / column(ac, "vm(vt)"))

    # Comparator at 1 mV
    vdd = float(np.max(column(tran, "v(clk)")))
    if vdd < 1.0:
        raise MeasurementError("CLK never reaches a logic high")
    resolve = decision_times(t, column(tran, "v(xcmp_t.e)"), column(tran, "v(xcmp_t.sn)"),
                             column(tran, "v(xcmp_t.sp)"), vdd)
    if resolve.size != len(STROBES):
        raise MeasurementError(f"{resolve.size} decisions against {len(STROBES)} strobes")
    inputs = []
    for strobe in STROBES:
        window = (t >= strobe - INPUT_WINDOW) & (t < strobe)
        inputs.append(float(np.mean(column(tran, "v(vin_hi)")[window] - column(tran, "v(vin_lo)")[window])))
    if not 0.5e-3 < min(inputs) <= max(inputs) < 2e-3:
        raise MeasurementError(f"the comparator input runs from {min(inputs):.4g} to {max(inputs):.4g} V, not about 1 mV")

    cmp_band = integration_band(resolve)
    cmp = table("noise_cmp.txt")
    cmp_in = band_rms(column(cmp, "frequency"), column(cmp, "inoise_spectrum"), BAND_LOW, cmp_band)

    det_port = det_out / det_slope
    cmp_port = cmp_in / det_slope
    total_port = np.hypot(det_port, cmp_port)

    print(f"det_slope = {det_slope:.5g}")
    print(f"det_hold_corner_mhz = {hold_corner / 1e6:.5g}")
    print(f"det_band_low_khz = {BAND_LOW / 1e3:.5g}")
    print(f"det_band_high_ghz = {BAND_HIGH / 1e9:.5g}")
    print(f"det_noise_out_uv_rms = {det_out * 1e6:.5g}")
    print(f"det_noise_port_uv_rms = {det_port * 1e6:.5g}")
    print(f"cmp_input_mv = {1e3 * min(inputs):.5g}")
    print(f"cmp_resolve_1mv_ns = {resolve.min() * 1e9:.5g}")
    print(f"cmp_band_low_khz = {BAND_LOW / 1e3:.5g}")
    print(f"cmp_noise_bw_mhz = {cmp_band / 1e6:.5g}")
    print(f"cmp_noise_in_uv_rms = {cmp_in * 1e6:.5g}")
    print(f"cmp_noise_port_uv_rms = {cmp_port * 1e6:.5g}")
    print(f"total_noise_port_uv_rms = {total_port * 1e6:.5g}")
    print(f"code_step_port_mv = {STEP_MV:.5g}")
    print(f"total_noise_per_step = {total_port * 1e3 / STEP_MV:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
