import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """\
.subckt cell A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=3.58 as=0.29 ps=2.58 w=1 l=4
X2 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=4
X4 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=4
X5 A VSS VSS sky130_fd_pr__res_high_po_1p41 l=35.12
Cw0 A B 1e-15
.ends
"""


@pytest.fixture
def merged():
    lines = merge_fingers.merge(NETLIST.splitlines())
    return {line.split()[0]: line for line in lines if line.startswith("X")}, lines


def test_parallel_fingers_become_one_instance(merged):
    devices, _ = merged
    assert "X1" not in devices
    assert devices["X0"].split()[1:6] == ["A", "B", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "m=2 mult=2" in devices["X0"]


def test_geometry_is_the_mean(merged):
    devices, _ = merged
    assert "ad=0.435" in devices["X0"]
    assert "pd=3.08" in devices["X0"]
    assert "as=0.29" in devices["X0"]


def test_reversed_and_other_sizes_stay_apart(merged):
    devices, _ = merged
    assert "m=1" in devices["X2"]
    assert "m=1" in devices["X4"]


def test_shorted_dummy_left_out_and_the_rest_kept(merged):
    devices, lines = merged
    assert "X3" not in devices
    assert "X5" in devices
    assert "Cw0 A B 1e-15" in lines
    assert lines[-1] == ".ends"


def test_unequal_fingers_under_their_width_refused():
    text = NETLIST.replace("X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=3.58", "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=0.5")
    with pytest.raises(SystemExit):
        merge_fingers.merge(text.splitlines())


LNA = """\
.subckt bukaro_lna VDD VSS RFIN LSRC LTANK IB_LNA IB_CAS
X0 drain1 m1_gate LSRC VSS sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X1 LSRC m1_gate drain1 VSS sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X2 drain1 m1_gate LSRC VSS sky130_fd_pr__nfet_01v8 ad=1.475 pd=10.59 as=0.75 ps=5.3 w=5 l=0.18
X3 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X4 IB_LNA VSS sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X5 VSS IB_LNA sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X6 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X7 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 IB_LNA IB_LNA sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36
X9 drain1 m1_gate LSRC VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.18
X10 RFIN IB_LNA VSS sky130_fd_pr__res_high_po_0p69 l=4
C0 RFIN VSS 2e-15
Rgate_m1_estimate RFIN m1_gate 4.0
.ends
"""


@pytest.fixture
def lna():
    lines = merge_fingers.merge(LNA.splitlines())
    return {line.split()[0]: line for line in lines if line.startswith("X")}, lines


def test_mim_units_take_m_and_mf(lna):
    devices, _ = lna
    assert "X4" not in devices
    assert devices["X3"].split()[1:4] == ["IB_LNA", "VSS", "sky130_fd_pr__cap_mim_m3_1"]
    assert devices["X3"].endswith("w=22.36 l=22.36 m=2 mf=2")


def test_mim_plates_and_sizes_stay_apart(lna):
    devices, _ = lna
    assert devices["X5"].endswith("m=1 mf=1")
    assert devices["X6"].endswith("w=22.36 l=22.36 m=1 mf=1")
    assert devices["X7"].endswith("w=10 l=10 m=1 mf=1")


def test_shorted_mim_left_out(lna):
    devices, lines = lna
    assert "X8" not in devices
    assert any("1 shorted dummies left out" in line for line in lines)


def test_m1_fingers_keep_the_gate_estimate(lna):
    devices, lines = lna
    assert "X2" not in devices
    assert "m=2 mult=2" in devices["X0"]
    assert "ad=1.1125" in devices["X0"]
    assert "m=1 mult=1" in devices["X1"]
    assert "Rgate_m1_estimate RFIN m1_gate 4.0" in lines
    assert "C0 RFIN VSS 2e-15" in lines


def test_small_device_beside_the_fingers_stays_alone(lna):
    devices, _ = lna
    assert "w=1 l=0.18 m=1 mult=1" in devices["X9"]
    assert "X10" in devices


def test_mim_with_unexpected_parameter_refused():
    text = LNA.replace("X6 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36", "X6 RFIN LSRC sky130_fd_pr__cap_mim_m3_1 l=22.36 w=22.36 m=2")
    with pytest.raises(SystemExit):
        merge_fingers.merge(text.splitlines())
