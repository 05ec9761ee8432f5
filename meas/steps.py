# ============================================================================
# steps.py           Step error of a staircase, in LSB
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError


def step_error_lsb(levels):
    """Each step against the mean step, minus one (DNL)."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasurementError("a staircase needs at least two levels")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    steps = np.diff(levels)
    mean_step = (levels[-1] - levels[0]) / (levels.size - 1)
    if mean_step == 0:
        raise MeasurementError("the staircase does not move")
    return steps / mean_step - 1.0


def levels_at(t, x, times):
    """Values of x at the given settled times."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasurementError("a sample time lies outside the waveform")
    return np.interp(times, t, np.asarray(x, dtype=float))
