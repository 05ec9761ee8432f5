# ============================================================================
# test_model_params.py   Loads, detector levels and model search figures
# ============================================================================
import numpy as np
import pytest

from model.model_params import (COPY_OHMS, LOAD_OHMS, Load, code_vpa, law_levels, load_conductance, row_loads,
                                 start_terms, vpa_for_load)
from model.model_search import read_search
from meas.waveform import MeasurementError


# Port loads
def test_row_loads():
    loads = row_loads()
    assert len(loads) == 33
    assert len({load.name for load in loads}) == 33
    assert loads[0].name == "matched"


@pytest.mark.parametrize("phase", [0.0, 45.0, 135.0, 180.0, 225.0, 315.0])
def test_load_reflection(phase):
    z = Load(0.6, phase).impedance()
    reflection = (z - 50) / (z + 50)
    assert abs(reflection) == pytest.approx(0.6, abs=1e-9)
    assert np.degrees(np.angle(reflection)) % 360 == pytest.approx(phase, abs=1e-6)


def test_load_networks():
    assert Load(0.0, 0.0).lines() == ["rport RFOUT 0 50"]
    assert Load(0.6, 0.0).lines() == ["rport RFOUT 0 200"]
    inductive = Load(0.6, 90.0).lines()
    capacitive = Load(0.6, 270.0).lines()
    assert inductive[0].startswith("lport") and capacitive[0].startswith("cport")
    # 0.6 at 90 degrees is 23.5 + j44.1 ohm, which is 2.88 nH at 2.44 GHz
    assert float(inductive[0].split()[-1]) == pytest.approx(44.1176 / (2 * np.pi * 2.44e9), rel=1e-3)
    assert float(inductive[1].split()[-1]) == pytest.approx(23.5294, rel=1e-3)
    assert float(capacitive[0].split()[-1]) == pytest.approx(1 / (2 * np.pi * 2.44e9 * 44.1176), rel=1e-3)


# Detector levels
def levels_of(ports_mv):
    return [{"port": port / 1e3} for port in ports_mv]


def test_law_levels_bracket_the_trip_and_add_a_far_one():
    ports = 40 * 1.3 ** np.arange(13)
    near, far = law_levels(levels_of(ports))
    assert ports[near[0]] <= 0.93 * 108.4 and ports[near[-1]] >= 1.07 * 108.4
    assert ports[near[1]] > 0.93 * 108.4 or len(near) == 2
    assert ports[far] == pytest.approx(330, rel=0.15)
    assert law_levels(levels_of(ports[:6]))[1] is None


def test_law_levels_need_a_bracket():
    with pytest.raises(MeasurementError):
        law_levels(levels_of([120, 150, 200]))
    with pytest.raises(MeasurementError):
        law_levels(levels_of([20, 40, 80]))


# Load regulation
def test_vpa_between_the_two_load_copies():
    light = {"vpa": np.array([0.2, 0.4])}
    heavy = {"vpa": np.array([0.19, 0.38])}
    middle = 0.5 * (1 / LOAD_OHMS[0] + 1 / LOAD_OHMS[1])
    assert vpa_for_load([light, heavy], middle) == pytest.approx([0.195, 0.39])
    assert vpa_for_load([light, heavy], 1 / LOAD_OHMS[0]) == pytest.approx([0.2, 0.4])
    assert vpa_for_load([light, heavy], 1 / LOAD_OHMS[1]) == pytest.approx([0.19, 0.38])


def test_vpa_with_the_light_copy():
    light = {"vpa": np.array([0.2, 0.4])}
    heavy = {"vpa": np.array([0.19, 0.38])}
    lightest = {"vpa": np.array([0.23, 0.41])}
    copies = [light, heavy, lightest]
    assert COPY_OHMS[2] > LOAD_OHMS[0]
    # One conductance a code, the first between the 2 kohm and 400 ohm copies
    between = 0.5 * (1 / COPY_OHMS[2] + 1 / LOAD_OHMS[0])
    assert vpa_for_load(copies, [between, 1 / LOAD_OHMS[1]]) == pytest.approx([0.215, 0.38])
    # Straight on past the lightest copy, and past the heaviest
    assert vpa_for_load(copies, 0.0)[0] == pytest.approx(0.2 + 0.03 * 2.5 / 2.0)
    assert vpa_for_load(copies, 2 / LOAD_OHMS[1])[1] == pytest.approx(0.38 - 0.02 * 10 / 7.5)


def test_load_conductance_between_levels():
    levels = [{"vpa": 0.05, "current": 0.05 / 2000}, {"vpa": 0.1, "current": 0.1 / 500},
              {"vpa": 0.2, "current": 0.2 / 250}]
    assert load_conductance(levels, 0.075) == pytest.approx(0.5 * (1 / 2000 + 1 / 500))
    assert load_conductance(levels, 0.01) == pytest.approx(1 / 2000)
    assert load_conductance(levels, 0.5) == pytest.approx(1 / 250)
    assert list(load_conductance(levels, [0.1, 0.2])) == pytest.approx([1 / 500, 1 / 250])


def test_code_vpa_takes_each_code_at_its_own_load():
    light = {"vpa": np.array([0.060, 0.200])}
    heavy = {"vpa": np.array([0.050, 0.190])}
    lightest = {"vpa": np.array([0.080, 0.205])}
    # The PA is 2 kohm up to 90 mV and 400 ohm at code 1
    levels = [{"vpa": 0.09, "current": 0.09 / 2000}, {"vpa": 0.2, "current": 0.2 / 400}]
    vpa = code_vpa([light, heavy, lightest], levels, 1 / 100)
    assert vpa[1] == pytest.approx(0.2, abs=1e-4)
    assert vpa[0] == pytest.approx(0.08, abs=1e-4)
    assert vpa[0] > vpa_for_load([light, heavy, lightest], 1 / 100)[0] + 0.02


# Model search figures
SEARCH = """search_us = 3.5000
final_code = 10
port_mv = 103.1267
trip_mv = 108.9885
below_mv = 95.7473
above_mv = 110.2651
"""


def test_read_search():
    figures = read_search(SEARCH)
    assert figures["final_code"] == 10
    assert figures["cal_error_db"] == pytest.approx(0.2674, abs=1e-3)
    low = read_search(SEARCH.replace("port_mv = 103.1267", "port_mv = 50.0"))
    assert low["cal_error_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_read_search_refuses_missing_or_garbled_figures():
    with pytest.raises(MeasurementError):
        read_search(SEARCH.replace("trip_mv = 108.9885\n", ""))
    with pytest.raises(MeasurementError):
        read_search(SEARCH.replace("port_mv = 103.1267", "port_mv = nan.x"))
    with pytest.raises(MeasurementError):
        read_search(SEARCH.replace("port_mv = 103.1267", "port_mv = 0"))
    with pytest.raises(MeasurementError):
        read_search("")


# Start-up terms
def start_up(delay, tau, fast=10e-9, slow=40e-9, share=0.3):
    t = np.linspace(0, 500e-9, 5001)
    since = t
    settle = (1 - share) * (1 - np.exp(-since / fast)) + share * (1 - np.exp(-since / slow))
    return t, 0.6 * (1 - np.exp(-np.clip(since - delay, 0, None) / tau)) * settle


@pytest.mark.parametrize("delay, tau", [(38e-9, 20e-9), (10e-9, 40e-9)])
def test_start_terms_recovered(delay, tau):
    t, vpa = start_up(delay, tau)
    found_delay, found_tau = start_terms(t, vpa, 0.0, 490e-9, 10e-9, 40e-9, 0.3)
    assert found_delay == pytest.approx(delay, abs=1.5e-9)
    assert found_tau == pytest.approx(tau, rel=0.05)
