# ============================================================================
# offsets.py         Comparator trip and port-referred detector offset
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError


def staircase_decisions(t, out, threshold, read_times):
    """Logic level of OUT at each read time, True where it is above threshold."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    read_times = np.asarray(read_times, dtype=float)
    if t.ndim != 1 or t.size < 2 or out.shape != t.shape:
        raise MeasurementError("time and OUT must be equal vectors of two or more points")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    if read_times.size == 0 or read_times.min() < t[0] or read_times.max() > t[-1]:
        raise MeasurementError("a read time lies outside the waveform")
    return np.interp(read_times, t, out) > threshold


def trip_level(levels, decisions):
    """Input level at which the decision changes, midway between the two levels around it.

    The levels may rise or fall, and the decision may go either way, but it
    must change exactly once.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.ndim != 1 or levels.size < 2 or decisions.shape != levels.shape:
        raise MeasurementError("levels and decisions must be equal vectors of two or more points")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the levels must rise or fall strictly")

    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size == 0:
        raise MeasurementError(f"the decision never changes between {levels[0]:.4g} and {levels[-1]:.4g}, "
                               "so the trip lies outside the staircase")
    if changes.size > 1:
        raise MeasurementError(f"the decision changes {changes.size} times on the staircase")
    k = changes[0]
    return float(0.5 * (levels[k] + levels[k + 1]))


def trip_amplitude(port, vdet, vrep, offset=0.0):
    """Port amplitude at which the detector level plus offset meets VREP, from a rising table."""
    port = np.asarray(port, dtype=float)
    vdet = np.asarray(vdet, dtype=float)
    if port.ndim != 1 or port.size < 2 or vdet.shape != port.shape:
        raise MeasurementError("the detector table needs two or more points of port and VDET")
    if not (np.all(np.isfinite(port)) and np.all(np.isfinite(vdet))):
        raise MeasurementError("the detector table holds a value that is not finite")
    if np.any(np.diff(port) <= 0) or np.any(np.diff(vdet) <= 0):
        raise MeasurementError("port and VDET must both rise strictly along the detector table")
    level = vrep - offset
    if not vdet[0] <= level <= vdet[-1]:
        raise MeasurementError(f"VREP less the offset ({level:.5g} V) lies outside the detector table "
                               f"({vdet[0]:.5g} to {vdet[-1]:.5g} V)")
    return float(np.interp(level, vdet, port))


def port_offset(port, vdet, vrep, offset):
    """Port amplitude by which the detector reads high under a comparator-input offset."""
    return trip_amplitude(port, vdet, vrep) - trip_amplitude(port, vdet, vrep, offset)
