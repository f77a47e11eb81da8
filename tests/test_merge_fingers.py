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
