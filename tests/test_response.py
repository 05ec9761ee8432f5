# ============================================================================
# test_response.py   Harmonic phasors, settled levels and step fits
# ============================================================================
import numpy as np
import pytest

from meas.response import fall_rate, harmonic_phasors, settled_level, time_constant, two_time_constants
from meas.waveform import MeasurementError

CARRIER = 2.44e9


def carrier_time(cycles, points=300):
    return np.linspace(0, cycles / CARRIER, cycles * points + 1)


# Harmonic phasors
def test_phasors_of_a_known_waveform():
    t = carrier_time(6)
    v = 0.01 + 0.1 * np.cos(2 * np.pi * CARRIER * t + 0.4) + 0.02 * np.cos(3 * 2 * np.pi * CARRIER * t - 1.0)
    dc, phasors = harmonic_phasors(t, v, CARRIER, 4, 0.0, t[-1])
    assert dc == pytest.approx(0.01, abs=1e-4)
    assert abs(phasors[0]) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(phasors[0]) == pytest.approx(0.4, abs=1e-2)
    assert abs(phasors[1]) < 1e-3
    assert abs(phasors[2]) == pytest.approx(0.02, rel=1e-2)
    assert np.angle(phasors[2]) == pytest.approx(-1.0, abs=2e-2)


def test_phasors_rebuild_the_waveform():
    t = carrier_time(4)
    square = np.tanh(5 * np.sin(2 * np.pi * CARRIER * t))
    dc, phasors = harmonic_phasors(t, square, CARRIER, 9, 0.0, t[-1])
    rebuilt = dc + sum(abs(p) * np.cos(k * 2 * np.pi * CARRIER * t + np.angle(p))
                       for k, p in enumerate(phasors, start=1))
    assert np.max(np.abs(rebuilt - square)) < 0.1


def test_phasor_checks():
    t = carrier_time(4)
    with pytest.raises(MeasurementError):
        harmonic_phasors(t, np.sin(t), CARRIER, 0, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        harmonic_phasors(t, np.full(t.size, np.nan), CARRIER, 3, 0.0, t[-1])


# Settled level
def test_settled_level_and_unsettled_drift():
    t = np.linspace(0, 300e-9, 3001)
    settling = 0.75 - 0.1 * np.exp(-t / 30e-9)
    assert settled_level(t, settling, 300e-9, 20e-9, 0.2e-3) == pytest.approx(0.75, abs=1e-4)
    ramp = 0.7 + 1e5 * t
    with pytest.raises(MeasurementError):
        settled_level(t, ramp, 300e-9, 20e-9, 0.2e-3)
    with pytest.raises(MeasurementError):
        settled_level(t, settling, 30e-9, 20e-9, 0.2e-3)


# Two time constants
def two_exponentials(fast, slow, share, rising=True):
    t = np.linspace(0, 400e-9, 4001)
    step = 100e-9
    since = np.clip(t - step, 0, None)
    response = 1 - (1 - share) * np.exp(-since / fast) - share * np.exp(-since / slow)
    v = 0.3 + 0.25 * (response if rising else -response)
    return t, v, step


@pytest.mark.parametrize("rising", [True, False])
def test_two_time_constants_recovered(rising):
    t, v, step = two_exponentials(8e-9, 40e-9, 0.3, rising)
    fast, slow, share, final = two_time_constants(t, v, step, step + 250e-9)
    assert fast == pytest.approx(8e-9, rel=0.1)
    assert slow == pytest.approx(40e-9, rel=0.1)
    assert share == pytest.approx(0.3, abs=0.05)
    assert final == pytest.approx(0.55 if rising else 0.05, abs=2e-3)


def test_two_time_constants_tell_fast_from_slow():
    t, v, step = two_exponentials(16e-9, 40e-9, 0.3)
    fast, *_ = two_time_constants(t, v, step, step + 250e-9)
    assert fast == pytest.approx(16e-9, rel=0.1)


def test_two_time_constants_need_a_step():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasurementError):
        two_time_constants(t, np.full(t.size, 0.3), 100e-9, 350e-9)
    with pytest.raises(MeasurementError):
        two_time_constants(t, 0.3 + t, 100e-9, 500e-9)


# First-order time constant and fall rate
@pytest.mark.parametrize("start, final", [(0.70, 0.80), (0.80, 0.70)])
def test_time_constant_both_ways(start, final):
    t = np.linspace(0, 300e-9, 30001)
    since = np.clip(t - 50e-9, 0, None)
    v = final + (start - final) * np.exp(-since / 20e-9)
    assert time_constant(t, v, 50e-9, start, final) == pytest.approx(20e-9, rel=1e-2)


def test_time_constant_checks():
    t = np.linspace(0, 300e-9, 3001)
    with pytest.raises(MeasurementError):
        time_constant(t, np.full(t.size, 0.7), 50e-9, 0.7, 0.8)
    with pytest.raises(MeasurementError):
        time_constant(t, np.full(t.size, 0.7), 50e-9, 0.7, 0.7)


def test_fall_rate_of_a_slewing_node():
    t = np.linspace(0, 400e-9, 40001)
    v = np.where(t < 100e-9, 0.9, np.maximum(0.9 - 1e6 * (t - 100e-9), 0.75))
    assert fall_rate(t, v, 100e-9, 0.9, 0.75) == pytest.approx(1e6, rel=1e-2)
    slower = np.where(t < 100e-9, 0.9, np.maximum(0.9 - 0.5e6 * (t - 100e-9), 0.75))
    assert fall_rate(t, slower, 100e-9, 0.9, 0.75) == pytest.approx(0.5e6, rel=1e-2)


def test_fall_rate_checks():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasurementError):
        fall_rate(t, np.full(t.size, 0.9), 100e-9, 0.9, 0.75)
    with pytest.raises(MeasurementError):
        fall_rate(t, np.full(t.size, 0.9), 100e-9, 0.75, 0.9)
    with pytest.raises(MeasurementError):
        fall_rate(t, np.full(t.size, 0.8), 100e-9, 0.9, 0.75)
