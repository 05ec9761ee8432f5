#!/usr/bin/env python3
# ============================================================================
# det_response.py    Detector response, droop, ripple and settling
# ============================================================================
import os
import sys

import numpy as np

from meas.settle import settling_time
from meas.spectrum import cycle_mean, fundamental
from meas.waveform import MeasurementError, column, read_columns

FREQ = 2.44e9
PERIOD = 1.0 / FREQ

# Port amplitude (mV) and the falling CLK edge that ends each plateau
PLATEAUS = ((100, 750e-9), (140, 1250e-9), (70, 1750e-9))
READ_WINDOW = 20e-9
GUARD = 2e-9

DET_EN_RISE = 21e-9
FIRST_STROBE = 250e-9
SETTLE_BAND = 1e-3

AMPLITUDE_FALL = 1300e-9
DROOP_STEP = 1301e-9
KICK_STROBE = 750e-9
KICK_WINDOW = 10e-9
OFF_WINDOW = (1900e-9, 2000e-9)


def carrier_average(t, v):
    # One-period running mean, so the settling band is not set by the carrier ripple
    grid = np.arange(t[0], t[-1], PERIOD / 64)
    samples = np.interp(grid, t, v)
    kernel = np.ones(64) / 64
    return grid[63:], np.convolve(samples, kernel, mode="valid")


def droop_rate(t, v, t_step, v_high, v_low):
    # Slope between 5 % and 25 % of the fall, on the carrier average. The weak-inversion
    # follower still conducts near the peaks, so this reads below bias current over
    # hold capacitance, and the approach to the new level is exponential.
    grid, mean = carrier_average(t, v)
    after = grid > t_step
    grid, mean = grid[after], mean[after]
    upper = v_low + 0.95 * (v_high - v_low)
    lower = v_low + 0.75 * (v_high - v_low)
    if mean[0] < upper:
        raise MeasurementError("the hold node is below 95 % of the step when the amplitude falls")
    below_upper = np.nonzero(mean < upper)[0]
    below_lower = np.nonzero(mean < lower)[0]
    if below_upper.size == 0 or below_lower.size == 0:
        raise MeasurementError("the hold node never falls through 25 % of the step")
    t_upper = grid[below_upper[0]]
    t_lower = grid[below_lower[0]]
    if t_lower <= t_upper:
        raise MeasurementError("the droop is faster than the averaging window")
    return (upper - lower) / (t_lower - t_upper)


def ripple(t, v, t_stop):
    start = t_stop - 10 * PERIOD
    window = (t >= start) & (t <= t_stop)
    if window.sum() < 20:
        raise MeasurementError("too few points in the ripple window")
    grid = np.linspace(start, t_stop, 2000)
    samples = np.interp(grid, t, v)
    return samples.max() - samples.min()


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = read_columns(os.path.join(folder, "det_response.txt"))
    t = column(data, "time")
    vcm = column(data, "v(vcm_src)")
    target_a = column(data, "v(vtarget_a)")
    target_b = column(data, "v(vtarget_b)")
    port = column(data, "v(port)")
    vdet = column(data, "v(vdet)")
    rep_a = column(data, "v(vrep_a)")
    rep_b = column(data, "v(vrep_b)")
    rep_0 = column(data, "v(vrep_0)")
    supply = column(data, "i(Vdet_supply)")
    if t[-1] < OFF_WINDOW[1] - 1e-12:
        raise MeasurementError(f"the run stops at {t[-1]:.4g} s, before the off window")

    def level(x, strobe):
        return cycle_mean(t, x, FREQ, strobe - GUARD - READ_WINDOW, strobe - GUARD)

    figures = {}
    vcm_level = level(vcm, PLATEAUS[0][1])
    figures["vcm_mv"] = 1e3 * vcm_level

    levels = {}
    for amplitude, strobe in PLATEAUS:
        port_mv = 1e3 * fundamental(t, port, FREQ, strobe - GUARD - READ_WINDOW, strobe - GUARD)
        levels[amplitude] = level(vdet, strobe)
        figures[f"port_{amplitude}_mv"] = port_mv
        figures[f"vdet_{amplitude}_mv"] = 1e3 * levels[amplitude]
    rest = level(rep_0, PLATEAUS[0][1])
    figures["vrep_rest_mv"] = 1e3 * rest
    for amplitude, _ in PLATEAUS:
        figures[f"rise_{amplitude}_mv"] = 1e3 * (levels[amplitude] - rest)

    # Target by linear interpolation between the two replicas
    strobe = PLATEAUS[0][1]
    ta, tb = level(target_a, strobe) - vcm_level, level(target_b, strobe) - vcm_level
    ra, rb = level(rep_a, strobe), level(rep_b, strobe)
    if not rb > ra:
        raise MeasurementError("the replica output does not rise with VTARGET")
    gain = (rb - ra) / (tb - ta)
    target = ta + (levels[100] - ra) / gain
    figures["replica_gain"] = gain
    figures["target_mv"] = 1e3 * target
    if not min(ta, tb) - 0.02 < target < max(ta, tb) + 0.02:
        print(f"note: target {1e3 * target:.1f} mV lies outside the replica bracket, "
              "so it is extrapolated", file=sys.stderr)

    # The fall is timed from the level that the hold node has when the
    # amplitude falls, because at fast corners with resistors high the strobe's
    # kickback is not fully recovered 50 ns later.
    at_fall = cycle_mean(t, vdet, FREQ, AMPLITUDE_FALL - 4 * PERIOD, AMPLITUDE_FALL)
    figures["droop_v_per_us"] = 1e-6 * droop_rate(t, vdet, DROOP_STEP, at_fall, levels[70])
    grid, mean = carrier_average(t, vdet)
    after = grid > DROOP_STEP
    fallen = np.nonzero(mean[after] < levels[70] + np.exp(-1) * (levels[140] - levels[70]))[0]
    if fallen.size == 0:
        raise MeasurementError("the hold node never falls 63 % of the step")
    figures["decay_ns"] = 1e9 * (grid[after][fallen[0]] - DROOP_STEP)
    for amplitude, strobe in PLATEAUS:
        name = "ripple_mv" if amplitude == 100 else f"ripple_{amplitude}_mv"
        figures[name] = 1e3 * ripple(t, vdet, strobe - GUARD)

    # A hold node still outside the band at the first strobe is timed over the
    # whole first plateau instead, kickback included, and reported as late.
    settle = []
    for node, final in ((vdet, levels[100]), (rep_a, ra)):
        for stop in (FIRST_STROBE, PLATEAUS[0][1]):
            window = t < stop - GUARD
            grid, mean = carrier_average(t[window], node[window])
            try:
                settle.append(settling_time(grid, mean, final, SETTLE_BAND, DET_EN_RISE))
                break
            except MeasurementError:
                if stop == PLATEAUS[0][1]:
                    raise
                print("note: a hold node is not settled at the first strobe", file=sys.stderr)
    figures["settle_ns"] = 1e9 * max(settle)

    # Largest departure of the carrier average from the 100 mV level after a strobe
    grid, mean = carrier_average(t, vdet)
    after = (grid > KICK_STROBE) & (grid < KICK_STROBE + KICK_WINDOW)
    figures["kick_mv"] = 1e3 * np.max(np.abs(mean[after] - levels[100]))

    figures["idd_off_ua"] = -1e6 * cycle_mean(t, supply, FREQ, *OFF_WINDOW)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"det_response: {error}", file=sys.stderr)
        sys.exit(1)
