import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import gate_estimate  # noqa: E402

M1 = "X{index} m1_drain RFIN LSRC VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.18"
CLAMP = "Xc0 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.18"
MIRROR = "Xd0 RFIN RFIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18"


def netlist(fingers):
    return [".subckt bukaro VDD VSS RFIN LSRC", CLAMP, MIRROR] + \
        [M1.format(index=index) for index in range(fingers)] + [".ends"]


def test_every_finger_of_m1_moves_behind_the_resistor():
    lines = gate_estimate.with_gate_estimate(netlist(64))
    fingers = [line for line in lines if "m1_drain" in line]
    assert len(fingers) == 64
    assert all(line.split()[2] == "m1_gate" for line in fingers)
    assert "Rgate_m1_estimate RFIN m1_gate 4.0" in lines
    assert lines.index("Rgate_m1_estimate RFIN m1_gate 4.0") == len(lines) - 2


def test_other_devices_keep_their_gates():
    lines = gate_estimate.with_gate_estimate(netlist(64))
    assert CLAMP in lines
    assert MIRROR in lines


@pytest.mark.parametrize("fingers", [32, 63, 65, 128])
def test_a_wrong_finger_count_fails(fingers):
    with pytest.raises(ValueError, match="expected 64"):
        gate_estimate.with_gate_estimate(netlist(fingers))
