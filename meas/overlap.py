# ============================================================================
# overlap.py         Both switches above threshold in each carrier cycle
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError, check_signal, check_time

GRID_STEP = 0.1e-12


def gate_drive(gate, drain, source):
    """Gate voltage over the lower of the two channel terminals."""
    return np.asarray(gate, dtype=float) - np.minimum(drain, source)


def switch_overlap(t, drive_high, threshold_high, drive_low, threshold_low,
                   current_high, current_low, freq, t_start):
    """Worst cycle's time (s) and charge (C) with both switches above
    threshold, and the largest margin (V) by which both were above it.

    The charge counts the current that both switches carry at once from the
    supply to ground.
    """
    t = check_time(t)
    signals = [check_signal(t, x, name) for x, name in (
        (drive_high, "high gate drive"), (threshold_high, "high threshold"),
        (drive_low, "low gate drive"), (threshold_low, "low threshold"),
        (current_high, "high switch current"), (current_low, "low switch current"))]
    if freq <= 0:
        raise MeasurementError("frequency must be positive")
    if t_start < t[0]:
        raise MeasurementError(f"start {t_start:.4g} s is before the data ({t[0]:.4g} s)")
    cycles = int(np.floor((t[-1] - t_start) * freq + 1e-9))
    if cycles < 3:
        raise MeasurementError("fewer than three whole cycles after the start-up")

    # Uniform grid of whole cycles
    per_cycle = int(round(1.0 / freq / GRID_STEP))
    grid = t_start + np.arange(cycles * per_cycle) / (per_cycle * freq)
    drive_high, threshold_high, drive_low, threshold_low, current_high, current_low = (
        np.interp(grid, t, x) for x in signals)
    step = 1.0 / (per_cycle * freq)

    margin = np.minimum(drive_high - threshold_high, drive_low - threshold_low)
    both = margin > 0
    through = np.minimum(np.maximum(current_high, 0.0), np.maximum(current_low, 0.0))

    time = both.reshape(cycles, per_cycle).sum(axis=1) * step
    charge = np.where(both, through, 0.0).reshape(cycles, per_cycle).sum(axis=1) * step
    return float(time.max()), float(charge.max()), float(margin.max())
