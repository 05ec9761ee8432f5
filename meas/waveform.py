# ============================================================================
# waveform.py        Reading ngspice wrdata tables
# ============================================================================
import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    if not header:
        raise MeasurementError(f"{path} has no header line")
    if not rows:
        raise MeasurementError(f"{path} has no data rows")

    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(
                f"{path} line {number}: {len(row)} values under {len(header)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    return {name: table[:, index] for index, name in enumerate(header)}


def column(columns, name):
    if name not in columns:
        raise MeasurementError(f"no column {name!r} (have {', '.join(columns)})")
    return columns[name]


def check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("a time vector needs at least two points")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    return t


def check_signal(t, x, name="signal"):
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasurementError(f"{name} has {x.size} points against {t.size} times")
    if not np.all(np.isfinite(x)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return x


def crossings(t, x, level, rising):
    """Interpolated times where x crosses level, upward or downward."""
    t = check_time(t)
    x = check_signal(t, x)
    above = x > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    return t[index] + (level - x[index]) * (t[index + 1] - t[index]) / (x[index + 1] - x[index])
