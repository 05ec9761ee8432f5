# ============================================================================
# noise.py           Band noise, corner frequency and latch decision time
# ============================================================================
import numpy as np

from meas.waveform import MeasurementError, check_signal, check_time, crossings


def check_sweep(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasurementError(f"{name} needs at least two frequencies")
    if values.shape != freq.shape:
        raise MeasurementError(f"{name} has {values.size} values against {freq.size} frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{name} frequencies must be positive and rise strictly")
    if np.any(values < 0):
        raise MeasurementError(f"{name} holds a negative magnitude")
    return freq, values


def band_rms(freq, density, low, high):
    """RMS of a noise density (per root hertz) from low to high."""
    freq, density = check_sweep(freq, density, "noise density")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-9):
        raise MeasurementError(
            f"band {low:.4g} to {high:.4g} Hz is not inside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")

    # Edges are interpolated on log axes, where a sweep by decades is straight.
    inside = (freq > low) & (freq < high)
    edges = np.log10([low, high])
    power = np.log10(np.maximum(density, 1e-300) ** 2)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([10 ** np.interp(edges[0], np.log10(freq), power)],
                             density[inside] ** 2,
                             [10 ** np.interp(edges[1], np.log10(freq), power)]))
    return float(np.sqrt(np.trapezoid(values, grid)))


def corner_frequency(freq, gain):
    """First frequency where the gain falls 3 dB below its lowest-frequency value."""
    freq, gain = check_sweep(freq, gain, "gain")
    if gain[0] <= 0:
        raise MeasurementError("gain is zero at the lowest frequency")
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB within the sweep")
    k = below[0]
    x = np.log10(freq[k - 1:k + 1])
    y = gain[k - 1:k + 1]
    return float(10 ** (x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def decision_times(t, enable, plus, minus, swing):
    """Time from each rising enable edge at half swing to |plus - minus| = swing / 2."""
    t = check_time(t)
    enable = check_signal(t, enable, "enable")
    split = np.abs(check_signal(t, plus, "plus") - check_signal(t, minus, "minus"))
    if swing <= 0:
        raise MeasurementError("swing must be positive")

    starts = crossings(t, enable, swing / 2, rising=True)
    stops = crossings(t, enable, swing / 2, rising=False)
    if starts.size == 0:
        raise MeasurementError("the enable never rises through half swing")

    times = []
    for start in starts:
        later = stops[stops > start]
        end = later[0] if later.size else t[-1]
        window = (t >= start) & (t <= end)
        reached = crossings(t[window], split[window], swing / 2, rising=True)
        if reached.size == 0:
            raise MeasurementError(f"no decision after the enable edge at {start:.4g} s")
        times.append(reached[0] - start)
    return np.array(times)


def integration_band(times):
    """Noise bandwidth 1/(2 T) of the shortest decision, the widest band of all."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MeasurementError("decision times must be positive and finite")
    return float(1 / (2 * times.min()))


def slope(x_low, y_low, x_high, y_high):
    """Rise of y over rise of x between two settled points."""
    if x_high == x_low:
        raise MeasurementError("the two points share one input level")
    return (y_high - y_low) / (x_high - x_low)


def instance(text, name, subckt=None):
    """Model and parameters of one device line, at the top level or in a subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    inside = subckt is None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = subckt is not None and words[1].lower() == subckt.lower()
        elif head == ".ends":
            inside = subckt is None
        elif inside and head == name.lower():
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                break
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            params["model"] = positional[-1].lower()
            return params
    where = f"subcircuit {subckt}" if subckt else "the top level"
    raise MeasurementError(f"no device {name} in {where}")


def same_device(copy, original, keys):
    """Keys on which a copied device differs from its original, by value."""
    differ = []
    for key in keys:
        if key not in copy or key not in original:
            differ.append(key)
        elif key == "model":
            if copy[key] != original[key]:
                differ.append(key)
        elif abs(float(copy[key]) - float(original[key])) > 1e-9 * max(1.0, abs(float(original[key]))):
            differ.append(key)
    return differ
