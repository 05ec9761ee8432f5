# ============================================================================
# settle.py          Settling time into a tolerance band
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError, check_signal, check_time


def settling_time(t, v, final, tolerance, t_start):
    """Time after t_start at which v last enters final +/- tolerance."""
    t = check_time(t)
    v = check_signal(t, v)
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    if not t[0] <= t_start < t[-1]:
        raise MeasurementError("the start lies outside the waveform")

    after = t >= t_start
    times = t[after]
    outside = np.abs(v[after] - final) > tolerance
    if outside[-1]:
        raise MeasurementError(
            f"the waveform ends outside {final:.4g} +/- {tolerance:.3g}, so it has not settled")
    if not outside.any():
        return 0.0

    last = np.nonzero(outside)[0][-1]
    # Crossing into the band is interpolated between the last sample outside and the next
    values = v[after]
    edge = final + np.sign(values[last] - final) * tolerance
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - t_start)
