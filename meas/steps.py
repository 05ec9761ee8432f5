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


# ----------------------------------------------------------------------------
# Successive-approximation decisions
# ----------------------------------------------------------------------------
def sar_decisions(trial_codes, final_code, bits=6):
    """(trial code, kept) of each decision, most significant bit first. A trial's bit
    is kept when it is still set in the next trial's code, or in the final code."""
    if len(trial_codes) != bits:
        raise MeasurementError(f"a search of {bits} bits needs {bits} trial codes, not {len(trial_codes)}")
    following = list(trial_codes[1:]) + [final_code]
    decisions = []
    for index, (trial, after) in enumerate(zip(trial_codes, following)):
        bit = bits - 1 - index
        if not (trial >> bit) & 1:
            raise MeasurementError(f"trial code {trial} does not set bit {bit} under trial")
        decisions.append((int(trial), bool((after >> bit) & 1)))
    return decisions


def trip_bracket(amplitudes, kept):
    """Highest amplitude judged below the target and lowest judged above it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    kept = np.asarray(kept, dtype=bool)
    if amplitudes.shape != kept.shape or amplitudes.ndim != 1:
        raise MeasurementError("each amplitude needs one decision")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasurementError("an amplitude is not a positive number")
    if kept.all() or not kept.any():
        raise MeasurementError("the decisions do not bracket the trip from both sides")
    below, above = amplitudes[kept].max(), amplitudes[~kept].min()
    if below >= above:
        raise MeasurementError(f"an amplitude judged below ({below:.4g}) is not under one judged above ({above:.4g})")
    return float(below), float(above)


def outside_db(value, low, high):
    """How far value lies outside [low, high], in dB, and zero inside."""
    if not 0 < low < high or not value > 0:
        raise MeasurementError("the bracket and the value must be positive, with low under high")
    if value < low:
        return float(20 * np.log10(low / value))
    if value > high:
        return float(20 * np.log10(value / high))
    return 0.0
