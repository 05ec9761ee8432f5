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


def code_at(t, bits, threshold, time):
    """Code read from bit waveforms, most significant first, at a time."""
    t = np.asarray(t, dtype=float)
    if not bits:
        raise MeasurementError("a code needs at least one bit")
    if not t[0] <= time <= t[-1]:
        raise MeasurementError(f"time {time:.4g} s lies outside the waveform")
    value = 0
    for bit in bits:
        value = 2 * value + int(np.interp(time, t, np.asarray(bit, dtype=float)) > threshold)
    return value


def held_codes(t, bits, threshold, shortest):
    """Start and stop time of every code held for at least shortest seconds."""
    t = np.asarray(t, dtype=float)
    if not bits:
        raise MeasurementError("a code needs at least one bit")
    code = np.zeros(t.size, dtype=int)
    for bit in bits:
        bit = np.asarray(bit, dtype=float)
        if bit.shape != t.shape:
            raise MeasurementError("a bit waveform does not match the time vector")
        code = 2 * code + (bit > threshold).astype(int)

    change = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [t.size - 1]))
    segments = {}
    for start, stop in zip(starts, stops):
        if t[stop] - t[start] >= shortest:
            segments[int(code[start])] = (float(t[start]), float(t[stop]))
    return segments
