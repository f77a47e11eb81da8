import math

import pytest

from meas import noise

K = 1.380649e-23


def test_source_alone_is_0_db():
    assert noise.nf_db_from_inoise(math.sqrt(4 * K * 290 * 50)) == pytest.approx(0, abs=1e-9)


def test_doubled_noise_power_is_3_db():
    density = math.sqrt(2 * 4 * K * 290 * 50)
    assert noise.nf_db_from_inoise(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_reference_resistance_and_temperature():
    density = math.sqrt(4 * K * 300 * 75)
    assert noise.nf_db_from_inoise(density, resistance=75, t0=300) == pytest.approx(0, abs=1e-9)
    assert noise.nf_db_from_inoise(density) == pytest.approx(10 * math.log10(300 * 75 / 290 / 50))


def test_refuses_zero_and_nan():
    with pytest.raises(ValueError):
        noise.nf_db_from_inoise(0.0)
    with pytest.raises(ValueError):
        noise.nf_db_from_inoise(float("nan"))


def test_friis_order_matters():
    assert noise.friis([(10, 2)]) == pytest.approx(2)
    assert noise.friis([(10, 2), (100, 5)]) == pytest.approx(2 + 4 / 10)
    assert noise.friis([(100, 5), (10, 2)]) == pytest.approx(5 + 1 / 100)


def test_friis_passive_pads_add_loss():
    first, second = 10 ** (-3 / 10), 10 ** (-6 / 10)
    factor = noise.friis([(first, 1 / first), (second, 1 / second)])
    assert 10 * math.log10(factor) == pytest.approx(9.0)


def test_friis_refuses_bad_stages():
    with pytest.raises(ValueError):
        noise.friis([])
    with pytest.raises(ValueError):
        noise.friis([(10, 0.5)])
    with pytest.raises(ValueError):
        noise.friis([(0, 2)])


def split_vectors(m1=3e-9, m1_flicker=1e-9, body=2e-9, head=1e-9, port=4e-9, total=None):
    parts = {
        "onoise.m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8": m1,
        "onoise.m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8.id": math.sqrt(m1 ** 2 - m1_flicker ** 2),
        "onoise.m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8.1overf": m1_flicker,
        "onoise_r.xdut.xlna.xrb.rbody": body,
        "onoise_r.xdut.xlna.xrb.rbody_thermal": body,
        "onoise_r.xdut.xlna.xrb.rhead": head,
        "onoise_r.xpkg.rport1": port,
        "onoise_r.xpkg.rport1_thermal": port,
    }
    power = m1 ** 2 + body ** 2 + head ** 2 + port ** 2
    parts["onoise_spectrum"] = math.sqrt(power) if total is None else total
    parts["inoise_spectrum"] = 1e-9
    return {name: [value] for name, value in parts.items()}


def test_noise_split_groups_parts_by_instance():
    split = dict(noise.shares(split_vectors()))
    power = 9 + 4 + 1 + 16
    assert set(split) == {"xdut.xlna.xm1", "xdut.xlna.xrb", "xpkg.rport1"}
    assert split["xpkg.rport1"] == pytest.approx(100 * 16 / power)
    assert split["xdut.xlna.xrb"] == pytest.approx(100 * 5 / power)
    assert split["xdut.xlna.xm1"] == pytest.approx(100 * 9 / power)
    assert [path for path, _ in noise.shares(split_vectors())][0] == "xpkg.rport1"


def test_noise_split_flicker_part():
    assert noise.flicker_share(split_vectors(), "xdut.xlna.xm1") == pytest.approx(100 * 1 / 30)


def test_noise_split_flicker_of_merged_fingers():
    vectors = split_vectors()
    vectors["onoise.m.xdut.xlna.x6.msky130_fd_pr__nfet_01v8.1overf"] = [2.0e-9]
    assert noise.flicker_share(vectors, ["xdut.xlna.xm1", "xdut.xlna.x6"]) == pytest.approx(100 * 5 / 30)
    with pytest.raises(ValueError):
        noise.flicker_share(vectors, ["xdut.xlna.x7"])


LNA_NETLIST = """
.subckt bukaro_lna VDD VSS RFIN LSRC LTANK IB_LNA IB_CAS PRECHARGE
Rgate_m1_estimate RFIN m1_gate 4.0
X4 LSRC m1_gate drain1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 m=32 mult=32
X5 IB_LNA PRECHARGE RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 drain1 m1_gate LSRC VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 m=32 mult=32
.ends
.subckt bukaro_buf VDD VSS LTANK RFOUT IB_BUF
X1 VDD m1_gate RFOUT VSS sky130_fd_pr__nfet_01v8 w=66 l=0.15
.ends
"""


def test_input_device_found_by_its_gate():
    assert noise.gate_instances(LNA_NETLIST, "bukaro_lna", ("RFIN", "m1_gate")) == ["x4", "x6"]
    schematic = "XM1 drain1 RFIN LSRC VSS sky130_fd_pr__nfet_01v8 w=320 l=0.18\n"
    assert noise.gate_instances(f".subckt bukaro_lna A\n{schematic}.ends\n", "bukaro_lna", ("RFIN",)) == ["xm1"]
    with pytest.raises(ValueError):
        noise.gate_instances(LNA_NETLIST, "bukaro_det", ("RFIN",))


def test_noise_split_refuses_parts_that_do_not_add_up():
    with pytest.raises(ValueError):
        noise.shares(split_vectors(total=2e-9))
    vectors = split_vectors()
    del vectors["onoise_spectrum"]
    with pytest.raises(ValueError):
        noise.shares(vectors)
