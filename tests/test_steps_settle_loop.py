# ============================================================================
# test_steps_settle_loop.py   Step error, settling and phase margin
# ============================================================================
import numpy as np
import pytest

from meas.loop import phase_margin
from meas.settle import settling_time
from meas.steps import code_at, held_codes, outside_db, sar_decisions, step_error_lsb, trip_bracket
from meas.waveform import MeasurementError


# Step error
def test_even_staircase_has_no_error():
    assert np.allclose(step_error_lsb(np.arange(64) * 0.016 + 0.08), 0.0)


def test_wide_and_narrow_steps_in_both_orders():
    levels = np.array([0.0, 1.0, 2.5, 3.0, 4.0])
    errors = step_error_lsb(levels)
    assert errors == pytest.approx([0.0, 0.5, -0.5, 0.0])
    reverse = step_error_lsb(np.array([0.0, 1.0, 1.5, 3.0, 4.0]))
    assert reverse == pytest.approx([0.0, -0.5, 0.5, 0.0])


def test_falling_staircase_shows_non_monotonic_step():
    errors = step_error_lsb(np.array([0.0, 1.0, 0.8, 3.0]))
    assert errors[1] < -1.0


def test_staircase_input_checks():
    with pytest.raises(MeasurementError):
        step_error_lsb([1.0])
    with pytest.raises(MeasurementError):
        step_error_lsb([1.0, 1.0, 1.0])
    with pytest.raises(MeasurementError):
        step_error_lsb([0.0, np.nan, 1.0])


# Settling
def first_order(tau, rising=True):
    t = np.linspace(0, 2e-6, 20001)
    start = 1e-7
    x = np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    return t, (x if rising else 1 - x), start


def test_first_order_settling():
    t, x, start = first_order(50e-9)
    # 1 - exp(-T/tau) = 0.99 at T = tau ln 100
    assert settling_time(t, x, 1.0, 0.01, start) == pytest.approx(50e-9 * np.log(100), rel=1e-3)


def test_falling_edge_settles_the_same():
    t, x, start = first_order(50e-9, rising=False)
    assert settling_time(t, x, 0.0, 0.01, start) == pytest.approx(50e-9 * np.log(100), rel=1e-3)


def test_ringing_counts_last_entry():
    t = np.linspace(0, 1e-6, 100001)
    x = 1 - np.exp(-t / 100e-9) * np.cos(2 * np.pi * 20e6 * t)
    settled = settling_time(t, x, 1.0, 0.01, 0.0)
    late = t > settled + 1e-9
    assert np.all(np.abs(x[late] - 1) <= 0.01)
    assert abs(x[np.searchsorted(t, settled) - 2] - 1) > 0.0099


def test_unsettled_waveform_fails():
    t, x, start = first_order(5e-6)
    with pytest.raises(MeasurementError):
        settling_time(t, x, 1.0, 0.01, start)
    with pytest.raises(MeasurementError):
        settling_time(t, x, 1.0, -0.01, start)


# Phase margin
def two_pole_gain(dc, first, second, freq):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_margin():
    freq = np.logspace(2, 10, 4001)
    gain = two_pole_gain(1000.0, 1e4, 10e6, freq)
    margin, crossover = phase_margin(freq, gain)
    # Exact unity-gain point of this two-pole loop
    w = freq
    expected_cross = w[np.argmin(np.abs(np.abs(gain) - 1))]
    expected_margin = 180 + np.degrees(np.angle(two_pole_gain(1000.0, 1e4, 10e6, np.array([crossover]))))[0]
    assert crossover == pytest.approx(expected_cross, rel=1e-2)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 50 < margin < 60


def test_lower_second_pole_gives_lower_margin():
    freq = np.logspace(2, 10, 4001)
    high, _ = phase_margin(freq, two_pole_gain(1000.0, 1e4, 20e6, freq))
    low, _ = phase_margin(freq, two_pole_gain(1000.0, 1e4, 2e6, freq))
    assert high > low + 20


def test_wrong_sign_and_bad_input_fail():
    freq = np.logspace(2, 10, 401)
    gain = two_pole_gain(1000.0, 1e4, 10e6, freq)
    with pytest.raises(MeasurementError):
        phase_margin(freq, -gain)
    with pytest.raises(MeasurementError):
        phase_margin(freq, gain * 1e-6)
    with pytest.raises(MeasurementError):
        phase_margin(freq[:-1], gain)
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(freq, broken)


# Codes from bit waveforms
def staircase_bits():
    t = np.linspace(0, 400e-9, 4001)
    codes = np.where(t < 100e-9, 5, np.where(t < 250e-9, 6, np.where(t < 260e-9, 3, 12)))
    bits = [((codes >> bit) & 1) * 1.8 for bit in range(3, -1, -1)]
    return t, bits


def test_code_at_reads_msb_first():
    t, bits = staircase_bits()
    assert code_at(t, bits, 0.9, 50e-9) == 5
    assert code_at(t, bits, 0.9, 200e-9) == 6
    assert code_at(t, bits, 0.9, 399e-9) == 12
    assert code_at(t, bits[::-1], 0.9, 50e-9) == 10


def test_held_codes_skip_short_steps():
    t, bits = staircase_bits()
    segments = held_codes(t, bits, 0.9, 20e-9)
    assert sorted(segments) == [5, 6, 12]
    assert segments[6][0] == pytest.approx(100e-9, abs=0.2e-9)
    assert segments[6][1] == pytest.approx(250e-9, abs=0.2e-9)
    assert 3 in held_codes(t, bits, 0.9, 5e-9)


def test_code_input_checks():
    t, bits = staircase_bits()
    with pytest.raises(MeasurementError):
        code_at(t, [], 0.9, 50e-9)
    with pytest.raises(MeasurementError):
        code_at(t, bits, 0.9, 1e-6)
    with pytest.raises(MeasurementError):
        held_codes(t, [bits[0][:-1]], 0.9, 20e-9)


# Search decisions and the trip bracket
def test_decisions_of_a_search_ending_at_code_ten():
    trials = [32, 16, 8, 12, 10, 11]
    assert sar_decisions(trials, 10) == [(32, False), (16, False), (8, True), (12, False), (10, True), (11, False)]


def test_decisions_check_the_trial_bit():
    with pytest.raises(MeasurementError):
        sar_decisions([32, 16, 8, 12, 10, 10], 10)
    with pytest.raises(MeasurementError):
        sar_decisions([32, 16, 8], 10)


def test_bracket_of_a_search_in_both_orders():
    amplitudes = [300.0, 160.0, 80.0, 120.0, 100.0, 110.0]
    kept = [False, False, True, False, True, False]
    assert trip_bracket(amplitudes, kept) == (100.0, 110.0)
    assert trip_bracket(amplitudes[::-1], kept[::-1]) == (100.0, 110.0)


def test_bracket_refuses_one_sided_or_crossed_decisions():
    with pytest.raises(MeasurementError):
        trip_bracket([80.0, 100.0], [True, True])
    with pytest.raises(MeasurementError):
        trip_bracket([80.0, 100.0], [False, True])
    with pytest.raises(MeasurementError):
        trip_bracket([80.0, np.nan], [True, False])
    with pytest.raises(MeasurementError):
        trip_bracket([80.0], [True, False])


def test_distance_outside_a_bracket():
    assert outside_db(105.0, 100.0, 110.0) == 0.0
    assert outside_db(50.0, 100.0, 110.0) == pytest.approx(6.0206, abs=1e-3)
    assert outside_db(220.0, 100.0, 110.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        outside_db(105.0, 110.0, 100.0)
    with pytest.raises(MeasurementError):
        outside_db(-1.0, 100.0, 110.0)
