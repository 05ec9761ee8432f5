# ============================================================================
# test_gate_res.py   Drawn gate resistance added to extracted netlists
# ============================================================================
import pytest

from layout.gate_res import GateError, add_resistors, finger_ohms, read_gates

NETLIST = """.subckt pa_nn PH_HI PH_LO VPA SW VDD VSS
Cw0 PH_HI SW 1e-15
X0 VSS PH_LO SW VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.15 mult=40 m=40
X1 SW PH_HI VPA SW sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15 mult=52 m=52
.ends pa_nn
"""


def gates_file(tmp_path, text):
    path = tmp_path / "pa_nn.gates"
    path.write_text(text)
    return str(path)


def records(tmp_path):
    return read_gates(gates_file(tmp_path,
                                 "sky130_fd_pr__nfet_01v8_lvt PH_LO 2.00 0.15 40 2 1\n"
                                 "sky130_fd_pr__nfet_01v8_lvt PH_HI 5.00 0.15 52 2 1\n"))


def test_finger_known_answers():
    # 10 um finger fed from one end: 48.2 * 66.7 / 3 + 152 = 1223 ohm
    assert finger_ohms(10, 0.15, 1, 1) == pytest.approx(1223.1, abs=0.1)
    # fed from both ends: a quarter of the channel term and half the contact
    assert finger_ohms(10, 0.15, 2, 1) == pytest.approx(343.8, abs=0.1)


def test_resistor_per_device(tmp_path):
    text, added = add_resistors(NETLIST, records(tmp_path))
    values = {name: ohms for name, model, gate, copies, ohms in added}
    assert values["X1"] == pytest.approx(finger_ohms(5, 0.15, 2, 1) / 52)
    assert values["X0"] == pytest.approx(finger_ohms(2, 0.15, 2, 1) / 40)
    assert values["X1"] == pytest.approx(4.04, abs=0.01)
    assert "X1 SW PH_HI_rg_X1 VPA SW" in text
    assert "Rg_X1 PH_HI PH_HI_rg_X1" in text
    assert "Cw0 PH_HI SW" in text


def test_zero_scale_keeps_nodes(tmp_path):
    text, added = add_resistors(NETLIST, records(tmp_path), scale=0.0)
    assert all(ohms == pytest.approx(1e-3) for *_, ohms in added)
    assert "PH_LO_rg_X0" in text


def test_finger_count_must_agree(tmp_path):
    short = read_gates(gates_file(tmp_path,
                                  "sky130_fd_pr__nfet_01v8_lvt PH_LO 2.00 0.15 40 2 1\n"
                                  "sky130_fd_pr__nfet_01v8_lvt PH_HI 5.00 0.15 26 2 1\n"))
    with pytest.raises(GateError):
        add_resistors(NETLIST, short)


def test_device_without_record_fails(tmp_path):
    one = read_gates(gates_file(tmp_path, "sky130_fd_pr__nfet_01v8_lvt PH_HI 5.00 0.15 52 2 1\n"))
    with pytest.raises(GateError):
        add_resistors(NETLIST, one)


@pytest.mark.parametrize("text", ["", "sky130_fd_pr__nfet_01v8_lvt PH_HI 5.00 0.15 52 2\n",
                                  "sky130_fd_pr__nfet_01v8_lvt PH_HI 5.00 0.15 52 3 1\n",
                                  "sky130_fd_pr__nfet_01v8_lvt PH_HI five 0.15 52 2 1\n"])
def test_garbled_gates_fail(tmp_path, text):
    with pytest.raises((GateError, ValueError)):
        read_gates(gates_file(tmp_path, text))
