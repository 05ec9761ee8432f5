# ============================================================================
# test_waveform.py   Reading wrdata tables
# ============================================================================
import numpy as np
import pytest

from meas.waveform import MeasurementError, crossings, read_columns


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    columns = read_columns(write(tmp_path, " time v(vpa) i(vdd)\n 0 0.1 -1e-3\n 1e-9 0.2 -2e-3\n"))
    assert list(columns) == ["time", "v(vpa)", "i(vdd)"]
    assert columns["v(vpa)"].tolist() == [0.1, 0.2]
    assert columns["i(vdd)"][1] == -2e-3


@pytest.mark.parametrize("text", ["", " time v\n", " time v\n 0 1\n 1e-9\n", " time v\n 0 abc\n",
                                  " time v\n 0 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_columns(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt")


def test_crossings_both_directions():
    t = np.linspace(0.0, 4e-9, 4001)
    x = np.sin(2 * np.pi * 0.5e9 * t)
    up = crossings(t, x, 0.5, rising=True)
    down = crossings(t, x, 0.5, rising=False)
    assert up == pytest.approx([1e-9 / 6, 2e-9 + 1e-9 / 6], abs=2e-13)
    assert down == pytest.approx([5e-9 / 6, 2e-9 + 5e-9 / 6], abs=2e-13)


def test_crossings_garbled_signal_fails():
    with pytest.raises(MeasurementError):
        crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5, rising=True)
