# ============================================================================
# response.py        Harmonics, settled levels and step responses
# ============================================================================
import numpy as np

from meas.spectrum import resample, whole_cycles
from meas.waveform import MeasurementError, check_signal, check_time


def harmonic_phasors(t, v, freq, count, t_start, t_stop):
    """Mean and complex peak phasors of harmonics 1 to count, over whole cycles ending at t_stop."""
    if count < 1 or int(count) != count:
        raise MeasurementError("the harmonic count is a whole number from 1")
    t = check_time(t)
    v = check_signal(t, v, "voltage")
    start, stop, cycles = whole_cycles(t, freq, t_start, t_stop)
    grid, samples = resample(t, v, start, stop, cycles)
    phase = 2j * np.pi * freq * (grid - start)
    phasors = np.array([2.0 * np.mean(samples * np.exp(-order * phase)) for order in range(1, count + 1)])
    return float(np.mean(samples)), phasors


def settled_level(t, x, t_stop, window, limit):
    """Mean of x over the window ending at t_stop, which must differ from the window before by at most limit."""
    t = check_time(t)
    x = check_signal(t, x)
    if window <= 0 or limit <= 0:
        raise MeasurementError("window and limit must be positive")
    if t_stop - 2 * window < t[0] or t_stop > t[-1] + 1e-18:
        raise MeasurementError("two windows before the stop time are not inside the data")

    def mean(stop):
        grid = np.linspace(stop - window, stop, 401)
        return float(np.mean(np.interp(grid, t, x)))

    last, before = mean(t_stop), mean(t_stop - window)
    if abs(last - before) > limit:
        raise MeasurementError(
            f"the level moved {abs(last - before):.3g} between its last two windows, "
            f"more than {limit:.3g}, so it has not settled")
    return last


def two_time_constants(t, x, t_step, t_stop):
    """Fast and slow time constant and the slow share of a step that starts at t_step.

    The response is fitted as final - step * ((1 - share) exp(-s / fast) + share exp(-s / slow)).
    """
    t = check_time(t)
    x = check_signal(t, x)
    if not t[0] <= t_step < t_stop <= t[-1] + 1e-18:
        raise MeasurementError("the step window lies outside the data")
    grid = np.linspace(t_step, t_stop, 2001)
    samples = np.interp(grid, t, x)
    since = grid - t_step
    span = t_stop - t_step
    start, end = samples[0], samples[-1]
    if abs(end - start) <= 1e-9 + 1e-6 * abs(end):
        raise MeasurementError("the waveform does not step")

    best = None
    for fast in np.geomspace(span / 2000, span / 3, 60):
        for slow in np.geomspace(fast * 2, span * 2, 40):
            basis = np.column_stack([np.ones_like(since), np.exp(-since / fast), np.exp(-since / slow)])
            coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
            final, fast_part, slow_part = coefficients
            total = fast_part + slow_part
            if total == 0:
                continue
            share = slow_part / total
            if not 0 <= share <= 1:
                continue
            error = float(np.sum((basis @ coefficients - samples) ** 2))
            if best is None or error < best[0]:
                best = (error, fast, slow, share, final)
    if best is None:
        raise MeasurementError("no pair of time constants fits the step")
    _, fast, slow, share, final = best
    return float(fast), float(slow), float(share), float(final)


def time_constant(t, x, t_step, start, final):
    """Time after t_step at which x first covers 63.2 % of the way from start to final."""
    t = check_time(t)
    x = check_signal(t, x)
    if start == final:
        raise MeasurementError("start and final level are equal")
    if not t[0] <= t_step < t[-1]:
        raise MeasurementError("the step lies outside the data")
    level = start + (1 - np.exp(-1)) * (final - start)
    after = t >= t_step
    times, values = t[after], x[after]
    covered = (values - level) * np.sign(final - start) >= 0
    if not covered.any():
        raise MeasurementError("the waveform never covers 63 % of its step")
    k = int(np.argmax(covered))
    if k == 0:
        raise MeasurementError("the waveform has covered 63 % of its step before it starts")
    t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - t_step)


def fall_rate(t, x, t_step, high, low):
    """Mean slope from 95 % to 75 % of a fall from high to low that starts at t_step, positive."""
    t = check_time(t)
    x = check_signal(t, x)
    if not high > low:
        raise MeasurementError("a fall needs its high level above its low level")
    after = t >= t_step
    times, values = t[after], x[after]
    if times.size < 2:
        raise MeasurementError("the fall lies outside the data")
    upper = low + 0.95 * (high - low)
    lower = low + 0.75 * (high - low)
    if values[0] < upper:
        raise MeasurementError("the waveform is below 95 % of the fall when it starts")

    def crossing(level):
        below = np.nonzero(values < level)[0]
        if below.size == 0:
            raise MeasurementError("the waveform never falls through 25 % of the step")
        k = below[0]
        t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    t_upper, t_lower = crossing(upper), crossing(lower)
    return float((upper - lower) / (t_lower - t_upper))
