# ============================================================================
# test_spectrum.py   Fundamental, harmonics and cycle means
# ============================================================================
import numpy as np
import pytest

from meas.spectrum import cycle_mean, error_db, fundamental, harmonic, power_dbm, running_mean
from meas.waveform import MeasurementError

CARRIER = 2.44e9


def uneven_time(cycles, seed=3):
    # Uneven steps, as a simulator gives
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 8e-12, size=int(cycles / CARRIER / 5e-12) + 50)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= cycles / CARRIER]


def test_sine_amplitude():
    t = uneven_time(40)
    v = 0.1 * np.sin(2 * np.pi * CARRIER * t + 0.3) + 0.25
    assert fundamental(t, v, CARRIER, 0.0, t[-1]) == pytest.approx(0.1, rel=2e-3)


def test_square_wave_fundamental_and_third():
    t = np.linspace(0, 30 / CARRIER, 30 * 400 + 1)
    square = np.where(np.sin(2 * np.pi * CARRIER * t) >= 0, 0.5, -0.5)
    assert fundamental(t, square, CARRIER, 0.0, t[-1]) == pytest.approx(2 / np.pi, rel=1e-2)
    assert harmonic(t, square, CARRIER, 3, 0.0, t[-1]) == pytest.approx(2 / (3 * np.pi), rel=3e-2)
    assert harmonic(t, square, CARRIER, 2, 0.0, t[-1]) < 1e-2


def test_window_uses_only_its_cycles():
    t = np.linspace(0, 20 / CARRIER, 20 * 200 + 1)
    v = np.where(t < 10 / CARRIER, 0.05, 0.2) * np.sin(2 * np.pi * CARRIER * t)
    late = fundamental(t, v, CARRIER, 11 / CARRIER, 20 / CARRIER)
    early = fundamental(t, v, CARRIER, 0.0, 10 / CARRIER)
    assert late == pytest.approx(0.2, rel=1e-2)
    assert early == pytest.approx(0.05, rel=1e-2)


def test_cycle_mean_of_pulsed_current():
    t = np.linspace(0, 10 / CARRIER, 10 * 500 + 1)
    phase = (t * CARRIER) % 1
    current = np.where(phase < 0.25, 4e-3, 0.0)
    assert cycle_mean(t, current, CARRIER, 0.0, t[-1]) == pytest.approx(1e-3, rel=1e-2)


def test_power_of_port_target():
    assert power_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert power_dbm(0.316227766) == pytest.approx(0.0, abs=1e-6)
    assert power_dbm(0.1, resistance=100.0) == pytest.approx(-13.0103, abs=1e-3)


def test_error_sign():
    assert error_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-3)
    assert error_db(0.05, 0.1) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 0.5 / CARRIER), (-1e-9, 1e-9), (2e-9, 1e-9)])
def test_bad_window_fails(start, stop):
    t = np.linspace(0, 4 / CARRIER, 401)
    with pytest.raises(MeasurementError):
        fundamental(t, np.sin(2 * np.pi * CARRIER * t), CARRIER, start, stop)


def test_garbled_input_fails():
    t = np.linspace(0, 4 / CARRIER, 401)
    v = np.sin(2 * np.pi * CARRIER * t)
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        fundamental(t, v, CARRIER, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        fundamental(t[::-1], v, CARRIER, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        fundamental(t, v[:-1], CARRIER, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        power_dbm(0.0)


def test_running_mean_removes_the_carrier():
    t = np.linspace(0, 40 / CARRIER, 40 * 200 + 1)
    v = 0.3 + np.where(t > 20 / CARRIER, 0.1, 0.0) + 0.05 * np.sin(2 * np.pi * CARRIER * t)
    centre, mean = running_mean(t, v, CARRIER)
    early = centre < 18 / CARRIER
    late = centre > 22 / CARRIER
    assert np.allclose(mean[early], 0.3, atol=1e-3)
    assert np.allclose(mean[late], 0.4, atol=1e-3)
    # The step shows half-way when the window is centred on it
    assert np.interp(20 / CARRIER, centre, mean) == pytest.approx(0.35, abs=0.01)


def test_running_mean_input_checks():
    t = np.linspace(0, 0.5 / CARRIER, 51)
    with pytest.raises(MeasurementError):
        running_mean(t, np.zeros_like(t), CARRIER)
    with pytest.raises(MeasurementError):
        running_mean(t, np.zeros_like(t), -CARRIER)
