# ============================================================================
# test_offsets.py    Comparator trip, offsets and mismatch calibration
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from model import model_offsets
from model.model_mismatch import calibration, detector_table, with_offset
from model.model_offsets import nominal_header
from meas.offsets import port_offset, staircase_decisions, trip_amplitude, trip_level
from meas.waveform import MeasurementError

STANDIN = Path(__file__).parent / "cases" / "model_params_standin.txt"


# Trip of a staircase
def test_trip_on_falling_levels():
    levels = np.array([3.0, 2.0, 1.0, 0.0, -1.0]) * 1e-3
    assert trip_level(levels, [1, 1, 1, 0, 0]) == pytest.approx(0.5e-3)


def test_trip_on_rising_levels_and_rising_decision():
    levels = np.array([-2.0, -1.0, 0.0, 1.0]) * 1e-3
    assert trip_level(levels, [0, 1, 1, 1]) == pytest.approx(-1.5e-3)


def test_trip_without_change_fails():
    with pytest.raises(MeasurementError):
        trip_level([2e-3, 1e-3, 0.0], [1, 1, 1])


def test_trip_with_two_changes_fails():
    with pytest.raises(MeasurementError):
        trip_level([3e-3, 2e-3, 1e-3, 0.0], [1, 0, 1, 0])


@pytest.mark.parametrize("levels, decisions", [([1e-3, 1e-3, 0.0], [1, 1, 0]),
                                               ([1e-3, 0.0, 0.5e-3], [1, 0, 0]),
                                               ([1e-3, 0.0], [1, 0, 0]),
                                               ([1e-3, np.nan], [1, 0])])
def test_garbled_staircase_fails(levels, decisions):
    with pytest.raises(MeasurementError):
        trip_level(levels, decisions)


def test_decisions_read_at_given_times():
    t = np.linspace(0, 100e-9, 101)
    out = np.where(t < 50e-9, 1.8, 0.0)
    assert staircase_decisions(t, out, 0.9, [10e-9, 49e-9, 60e-9]).tolist() == [True, True, False]
    with pytest.raises(MeasurementError):
        staircase_decisions(t, out, 0.9, [120e-9])
    with pytest.raises(MeasurementError):
        staircase_decisions(t, out[:-1], 0.9, [10e-9])


# Comparator share from a simulated staircase
def comparator_run(trip):
    levels, strobes = model_offsets.staircase(2e-3, -2e-3, 0.5e-3)
    t = np.linspace(0, (levels.size + 1) * model_offsets.PERIOD, 20001)
    period = np.minimum((t / model_offsets.PERIOD - 0.5).astype(int), levels.size - 1)
    out = np.where((t >= strobes[0]) & (levels[np.maximum(period, 0)] > trip), 1.8, 0.0)
    return {"time": t, "v(out)": out}, levels, strobes


@pytest.mark.parametrize("trip", [1.3e-3, -0.6e-3])
def test_comparator_trip_from_waveform(trip):
    tran, levels, strobes = comparator_run(trip)
    found = model_offsets.comparator_trip(tran, levels, strobes, 1.8)
    assert abs(found - trip) <= 0.25e-3


def test_staircase_and_source_halves():
    levels, strobes = model_offsets.staircase(8e-3, -8e-3, 1e-3)
    assert levels.size == 17 + model_offsets.SETTLE_PERIODS
    assert levels[0] == pytest.approx(8e-3) and levels[-1] == pytest.approx(-8e-3)
    assert np.diff(strobes) == pytest.approx(model_offsets.PERIOD)
    plus = model_offsets.pwl(levels, +1).split()
    minus = model_offsets.pwl(levels, -1).split()
    assert float(plus[1]) == pytest.approx(4e-3) and float(minus[1]) == pytest.approx(-4e-3)
    assert float(plus[-1]) == pytest.approx(-4e-3)


# Offset referred to the port
def linear_table(slope):
    port = np.array([80.0, 100.0, 120.0]) * 1e-3
    return port, 0.6 + slope * (port - 0.1), 0.6


def test_port_offset_is_offset_over_slope():
    port, vdet, vrep = linear_table(0.5)
    assert port_offset(port, vdet, vrep, 1e-3) == pytest.approx(2e-3)
    port, vdet, vrep = linear_table(0.25)
    assert port_offset(port, vdet, vrep, 1e-3) == pytest.approx(4e-3)


def test_port_offset_keeps_sign():
    port, vdet, vrep = linear_table(0.5)
    assert port_offset(port, vdet, vrep, -1e-3) == pytest.approx(-2e-3)
    assert trip_amplitude(port, vdet, vrep, 1e-3) == pytest.approx(98e-3)


def test_port_offset_outside_table_fails():
    port, vdet, vrep = linear_table(0.5)
    with pytest.raises(MeasurementError):
        port_offset(port, vdet, vrep, 20e-3)
    with pytest.raises(MeasurementError):
        port_offset(port, vdet[::-1], vrep, 1e-3)


# Parameter files and headers
def test_detector_table_of_standin():
    port, vdet, vrep = detector_table(STANDIN)
    assert len(port) == 6 and port[0] == pytest.approx(85e-3) and vdet[-1] == pytest.approx(0.7235)
    assert trip_amplitude(port, vdet, vrep) == pytest.approx(108.4e-3, abs=1e-5)


@pytest.mark.parametrize("change", [("vrep_v         0.623780", ""),
                                    ("det_v        2 0.622250", "det_v        2 abc"),
                                    ("det_port_mv  3 115.0000", "")])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "params.txt"
    path.write_text(STANDIN.read_text().replace(*change))
    with pytest.raises(MeasurementError):
        detector_table(path)


def test_offset_replaced_or_added(tmp_path):
    written = with_offset(STANDIN, tmp_path / "a.txt", -1.25e-3).read_text()
    assert "offset_v       -0.0012500" in written and "0.000000" not in written.split("offset_v")[-1]
    bare = tmp_path / "bare.txt"
    bare.write_text(STANDIN.read_text().replace("offset_v       0.000000\n", ""))
    written = with_offset(bare, tmp_path / "b.txt", 2e-3).read_text()
    assert written.count("offset_v") == 1 and "offset_v       0.0020000" in written


def test_nominal_header_switches_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    path, mismatched = nominal_header(header, tmp_path / "nominal.spice", True)
    assert mismatched and ".param MC_MM_SWITCH=0" in path.read_text()
    assert "MC_MM_SWITCH=1" not in path.read_text()
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert nominal_header(header, tmp_path / "nominal.spice", False)[1] is False
    with pytest.raises(MeasurementError):
        nominal_header(header, tmp_path / "nominal.spice", True)


# Calibration window
@pytest.mark.parametrize("port, error, ok", [(100.0, 0.0, 1), (118.0, 1.438, 1), (120.0, 1.584, 0),
                                             (85.0, -1.412, 1), (84.0, -1.514, 0)])
def test_calibration_window(port, error, ok):
    found, inside = calibration(port)
    assert found == pytest.approx(error, abs=1e-3) and inside == ok


def test_calibration_of_nothing_fails():
    with pytest.raises(MeasurementError):
        calibration(0.0)
