# ============================================================================
# test_noise.py      Band noise, corner frequency and decision time
# ============================================================================
import numpy as np
import pytest

from meas.noise import band_rms, corner_frequency, decision_times, instance, integration_band, same_device, slope
from meas.waveform import MeasurementError

FREQ = np.logspace(3, 10, 141)


# ----------------------------------------------------------------------------
# Band noise
# ----------------------------------------------------------------------------
def test_white_noise_in_band():
    density = np.full(FREQ.size, 10e-9)
    assert band_rms(FREQ, density, 1e4, 1e8) == pytest.approx(10e-9 * np.sqrt(1e8 - 1e4), rel=1e-3)


def test_flicker_noise_in_band():
    density = 100e-9 * np.sqrt(1e3 / FREQ)
    expected = 100e-9 * np.sqrt(1e3 * np.log(1e6 / 1e3))
    assert band_rms(FREQ, density, 1e3, 1e6) == pytest.approx(expected, rel=5e-3)


def test_band_edge_between_points():
    density = np.full(FREQ.size, 10e-9)
    assert band_rms(FREQ, density, 1e3, 317.8e6) == pytest.approx(10e-9 * np.sqrt(317.8e6 - 1e3), rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e2, 1e6), (1e3, 1e11), (1e6, 1e4)])
def test_band_outside_sweep_fails(low, high):
    with pytest.raises(MeasurementError):
        band_rms(FREQ, np.ones(FREQ.size), low, high)


@pytest.mark.parametrize("freq, density", [
    (FREQ[::-1], np.ones(FREQ.size)),
    (FREQ, -np.ones(FREQ.size)),
    (FREQ, np.full(FREQ.size, np.nan)),
    (FREQ, np.ones(FREQ.size - 1)),
    (FREQ[:1], np.ones(1)),
])
def test_garbled_density_fails(freq, density):
    with pytest.raises(MeasurementError):
        band_rms(freq, density, 1e4, 1e6)


# ----------------------------------------------------------------------------
# Corner frequency
# ----------------------------------------------------------------------------
def test_single_pole_corner():
    gain = 0.9 / np.sqrt(1 + (FREQ / 8e6) ** 2)
    assert corner_frequency(FREQ, gain) == pytest.approx(8e6, rel=0.02)


def test_flat_gain_fails():
    with pytest.raises(MeasurementError):
        corner_frequency(FREQ, np.full(FREQ.size, 0.9))


# ----------------------------------------------------------------------------
# Decision time and its band
# ----------------------------------------------------------------------------
def latch(decisions, sign=1.0):
    t = np.arange(0, 100e-9, 10e-12)
    enable = np.zeros(t.size)
    plus = np.full(t.size, 1.8)
    minus = np.full(t.size, 1.8)
    for start, decision in zip((10e-9, 60e-9), decisions):
        on = (t >= start) & (t < start + 25e-9)
        enable[on] = 1.8
        # Split grows exponentially and crosses 0.9 V exactly at the decision time.
        split = 0.9 * np.exp((t[on] - start - decision) / 0.2e-9)
        plus[on] = 1.8 - np.minimum(split, 1.8) * (sign > 0)
        minus[on] = 1.8 - np.minimum(split, 1.8) * (sign < 0)
    return t, enable, plus, minus


@pytest.mark.parametrize("decisions", [(1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)])
def test_decision_times_in_order(decisions):
    times = decision_times(*latch(decisions), 1.8)
    assert times == pytest.approx(decisions, abs=20e-12)
    assert integration_band(times) == pytest.approx(1 / (2 * 1.5e-9), rel=0.02)


def test_decision_either_side():
    times = decision_times(*latch((1.5e-9, 2.5e-9), sign=-1.0), 1.8)
    assert times == pytest.approx((1.5e-9, 2.5e-9), abs=20e-12)


def test_enable_falling_edge_is_not_a_start():
    t, enable, plus, minus = latch((1.5e-9, 2.5e-9))
    with pytest.raises(MeasurementError):
        decision_times(t, 1.8 - enable, plus, minus, 1.8)


def test_undecided_latch_fails():
    t, enable, plus, minus = latch((1.5e-9, 2.5e-9))
    with pytest.raises(MeasurementError):
        decision_times(t, enable, np.full(t.size, 1.8), np.full(t.size, 1.8), 1.8)


def test_missing_enable_fails():
    t, enable, plus, minus = latch((1.5e-9, 2.5e-9))
    with pytest.raises(MeasurementError):
        decision_times(t, np.zeros(t.size), plus, minus, 1.8)


@pytest.mark.parametrize("times", [[], [0.0, 1e-9], [np.nan]])
def test_bad_decision_times_fail(times):
    with pytest.raises(MeasurementError):
        integration_band(times)


# ----------------------------------------------------------------------------
# Slope
# ----------------------------------------------------------------------------
def test_slope_either_order():
    assert slope(0.100, 0.750, 0.117, 0.757) == pytest.approx(0.4118, rel=1e-3)
    assert slope(0.117, 0.757, 0.100, 0.750) == pytest.approx(0.4118, rel=1e-3)
    assert slope(0.100, 0.757, 0.117, 0.750) < 0


def test_slope_at_one_level_fails():
    with pytest.raises(MeasurementError):
        slope(0.1, 0.75, 0.1, 0.76)


# ----------------------------------------------------------------------------
# Copied devices
# ----------------------------------------------------------------------------
NETLIST = """* title
Xtop a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
.subckt comparator INP INN CLK CMP_EN OUT VDD VSS
XM8 X1 INP T VSS sky130_fd_pr__nfet_01v8 l=2 w=6 nf=1 ad=1.74
+ as=1.74 mult=1 m=1
.ends
.subckt other A B
XM8 A B B B sky130_fd_pr__pfet_01v8 l=0.5 w=1
.ends
"""


def test_instance_in_subcircuit():
    params = instance(NETLIST, "XM8", "comparator")
    assert params["model"] == "sky130_fd_pr__nfet_01v8"
    assert (params["w"], params["l"], params["as"]) == ("6", "2", "1.74")
    assert instance(NETLIST, "xm8", "other")["model"] == "sky130_fd_pr__pfet_01v8"


def test_instance_at_top_level():
    assert instance(NETLIST, "Xtop")["w"] == "4"
    with pytest.raises(MeasurementError):
        instance(NETLIST, "XM8")


def test_missing_instance_fails():
    with pytest.raises(MeasurementError):
        instance(NETLIST, "XM9", "comparator")
    with pytest.raises(MeasurementError):
        instance("", "XM8", "comparator")


def test_copy_differences():
    original = instance(NETLIST, "XM8", "comparator")
    copy = instance("Xcopy a b c d sky130_fd_pr__nfet_01v8 L=2 W=6.0 nf=1 ad=1.74 as=1.74\n", "Xcopy")
    assert same_device(copy, original, ("model", "w", "l", "ad", "as")) == []
    wider = instance("Xcopy a b c d sky130_fd_pr__nfet_01v8 L=2 W=12 nf=1 ad=1.74\n", "Xcopy")
    assert same_device(wider, original, ("model", "w", "l", "ad", "as")) == ["w", "as"]
    other = instance("Xcopy a b c d sky130_fd_pr__pfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74\n", "Xcopy")
    assert same_device(other, original, ("model", "w")) == ["model"]
