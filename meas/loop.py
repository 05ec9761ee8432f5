# ============================================================================
# loop.py            Phase margin from a complex loop gain
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and crossover in Hz of a loop gain T(f) that is positive at low frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or gain.shape != freq.shape:
        raise MeasurementError("frequency and loop gain must be equal vectors of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop gain holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must rise strictly")

    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise MeasurementError("loop gain is not positive at the lowest frequency, so its sign is wrong")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to one")

    k = below[0]
    # Crossover is interpolated in log magnitude against log frequency
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    crossover = 10 ** (x0 + (0 - y0) * (x1 - x0) / (y1 - y0))

    phase = np.unwrap(np.angle(gain))
    phase_at = np.interp(np.log10(crossover), np.log10(freq), phase)
    phase_at -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    margin = 180.0 + np.degrees(phase_at)
    return float(margin), float(crossover)
