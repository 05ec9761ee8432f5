# ============================================================================
# spectrum.py        Fundamental and mean over whole carrier cycles
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError, check_signal, check_time

SAMPLES_PER_CYCLE = 64


def whole_cycles(t, freq, t_start, t_stop):
    """Window of whole carrier cycles, ending at t_stop."""
    if freq <= 0:
        raise MeasurementError("frequency must be positive")
    if t_start < t[0] or t_stop > t[-1] + 1e-18 or t_stop <= t_start:
        raise MeasurementError(
            f"window {t_start:.4g} to {t_stop:.4g} s is not inside the data "
            f"({t[0]:.4g} to {t[-1]:.4g} s)")
    cycles = int(np.floor((t_stop - t_start) * freq + 1e-9))
    if cycles < 1:
        raise MeasurementError("the window holds less than one carrier cycle")
    return t_stop - cycles / freq, t_stop, cycles


def resample(t, x, start, stop, cycles):
    # Simulator steps are uneven, so the window is interpolated onto a uniform grid
    # with a whole number of points in each cycle before any sum.
    count = cycles * SAMPLES_PER_CYCLE
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, x)


def harmonic(t, v, freq, order, t_start, t_stop):
    """Peak amplitude of harmonic number order of the carrier freq."""
    if order < 1 or int(order) != order:
        raise MeasurementError("harmonic order is a whole number from 1")
    t = check_time(t)
    v = check_signal(t, v, "voltage")
    start, stop, cycles = whole_cycles(t, freq, t_start, t_stop)
    grid, samples = resample(t, v, start, stop, cycles)
    phasor = np.exp(-2j * np.pi * order * freq * (grid - start))
    return float(2.0 * abs(np.mean(samples * phasor)))


def fundamental(t, v, freq, t_start, t_stop):
    """Peak amplitude of the component at freq."""
    return harmonic(t, v, freq, 1, t_start, t_stop)


def cycle_mean(t, x, freq, t_start, t_stop):
    """Mean of x over the whole carrier cycles in the window."""
    t = check_time(t)
    x = check_signal(t, x)
    start, stop, cycles = whole_cycles(t, freq, t_start, t_stop)
    grid, samples = resample(t, x, start, stop, cycles)
    return float(np.mean(samples))


def power_dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak amplitude into a resistance."""
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude!r} has no power in dBm")
    if resistance <= 0:
        raise MeasurementError("resistance must be positive")
    return float(10.0 * np.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3))


def error_db(amplitude, target):
    """Amplitude against a target, in dB."""
    if amplitude <= 0 or target <= 0:
        raise MeasurementError("amplitudes in dB must be positive")
    return float(20.0 * np.log10(amplitude / target))


def running_mean(t, v, freq, points=16):
    """Mean over one carrier period at every grid point, timed at the period's centre."""
    t = check_time(t)
    v = check_signal(t, v, "voltage")
    if freq <= 0 or points < 2:
        raise MeasurementError("a running mean needs a positive frequency and two points a period")
    period = 1.0 / freq
    if t[-1] - t[0] < period:
        raise MeasurementError("the waveform is shorter than one carrier period")
    grid = np.arange(t[0], t[-1], period / points)
    averaged = np.convolve(np.interp(grid, t, v), np.ones(points) / points, mode="valid")
    return grid[: averaged.size] + period / 2, averaged
