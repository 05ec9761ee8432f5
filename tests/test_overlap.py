# ============================================================================
# test_overlap.py    Switch overlap per carrier cycle
# ============================================================================
import numpy as np
import pytest

from meas.overlap import gate_drive, switch_overlap
from meas.waveform import MeasurementError

FREQ = 1e9
STEP = 0.05e-12
THRESHOLD_HIGH = 0.5
THRESHOLD_LOW = 0.6


def gates(early_ps):
    """One cycle for each entry of early_ps. The high gate is on from 0 to
    520 ps, the low gate from 500 ps less the entry to 990 ps, as drives of
    1.0 V and 0.8 V."""
    cycles = len(early_ps)
    t = np.arange(0.0, cycles / FREQ + STEP / 2, STEP)
    index = np.minimum((t * FREQ).astype(int), cycles - 1)
    phase = t - index / FREQ
    early = np.asarray(early_ps, dtype=float)[index] * 1e-12
    high = np.where(phase < 520e-12, 1.0, 0.0)
    low = np.where((phase >= 500e-12 - early) & (phase < 990e-12), 0.8, 0.0)
    return t, high, low


def measure(t, high, low, current_high=2e-3, current_low=1e-3, start=0.0):
    return switch_overlap(t, high, np.full_like(t, THRESHOLD_HIGH), low,
                          np.full_like(t, THRESHOLD_LOW), np.full_like(t, current_high),
                          np.full_like(t, current_low), FREQ, start)


# Known answer
def test_overlap_time_charge_and_margin():
    t, high, low = gates([10, 10, 10, 10, 10])
    time, charge, margin = measure(t, high, low)
    assert time == pytest.approx(30e-12, abs=0.3e-12)
    assert charge == pytest.approx(1e-3 * 30e-12, rel=0.02)
    assert margin == pytest.approx(0.2, abs=1e-9)


def test_no_overlap_gives_zero_and_negative_margin():
    t, high, low = gates([-40, -40, -40, -40, -40])
    time, charge, margin = measure(t, high, low)
    assert time == 0.0
    assert charge == 0.0
    assert margin < 0.0


def test_current_against_the_supply_is_no_overlap_charge():
    t, high, low = gates([10, 10, 10, 10, 10])
    time, charge, _ = measure(t, high, low, current_low=-1e-3)
    assert time == pytest.approx(30e-12, abs=0.3e-12)
    assert charge == 0.0


# Worst cycle, both orders
@pytest.mark.parametrize("early", [[50, 10, 10, 10, 10], [10, 10, 10, 10, 50]])
def test_worst_cycle_in_either_order(early):
    t, high, low = gates(early)
    time, charge, _ = measure(t, high, low)
    assert time == pytest.approx(70e-12, abs=0.3e-12)
    assert charge == pytest.approx(1e-3 * 70e-12, rel=0.02)


def test_start_leaves_out_earlier_cycles():
    t, high, low = gates([90, 10, 10, 10, 10])
    time, _, _ = measure(t, high, low, start=1e-9)
    assert time == pytest.approx(30e-12, abs=0.3e-12)


# Gate drive
def test_gate_drive_uses_the_lower_terminal():
    assert gate_drive(1.0, 0.2, 0.5) == pytest.approx(0.8)
    assert gate_drive(1.0, 0.5, 0.2) == pytest.approx(0.8)
    assert gate_drive(np.array([1.0, 0.3]), np.array([0.9, 0.9]), np.array([0.1, 0.4])) == \
        pytest.approx([0.9, -0.1])


# Missing or garbled input
def test_too_few_cycles_fail():
    t, high, low = gates([10, 10])
    with pytest.raises(MeasurementError):
        measure(t, high, low)


def test_start_before_the_data_fails():
    t, high, low = gates([10, 10, 10, 10, 10])
    with pytest.raises(MeasurementError):
        measure(t, high, low, start=-1e-9)


def test_garbled_signals_fail():
    t, high, low = gates([10, 10, 10, 10, 10])
    broken = high.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        measure(t, broken, low)
    with pytest.raises(MeasurementError):
        measure(t, high[:-1], low)
    backwards = t.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    with pytest.raises(MeasurementError):
        measure(backwards, high, low)
