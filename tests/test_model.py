import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import sparam, tones
from model import fit

ROOT = Path(__file__).resolve().parent.parent
F0 = 401.635e6
FREQUENCIES = F0 * np.array([0.8, 0.9, 1.0, 1.1, 1.2])

# near the typical corner's fit
CORE = {
    "gb": 3.8e-4, "cg": 1.8e-13, "rg": 1.2, "ctot": 2.54e-12, "cs": 1.2e-13, "gm": 59.6e-3,
    "gmb": 15.6e-3, "gm_cascode": 59.6e-3, "tau_cascode": 9.6e-12, "gtank": 7.58e-3,
    "ctank": 4.63e-12, "gm_follower": 22.1e-3, "tau_follower": 11e-12, "gout_follower": 26.4e-3,
    "cgs_follower": 2.7e-13, "cout": 5e-14, "g_reverse": 3.2e-4, "c_reverse": -2e-14,
    "g_feedback_gate": -1.6e-5, "c_feedback_gate": 5e-16, "g_feedback_source": -2.9e-4,
    "c_feedback_source": 5e-14,
}


# ---------------------------------------------------------------- core admittances

def test_core_fit_recovers_its_parameters():
    measured = fit.core_admittance(CORE, FREQUENCIES)
    found, misfit = fit.fit_core(FREQUENCIES, measured)
    assert misfit < 1e-4
    for name in ("gm", "gmb", "ctot", "gtank", "ctank", "gm_follower", "gout_follower", "cgs_follower"):
        assert found[name] == pytest.approx(CORE[name], rel=1e-3), name


def test_core_signs():
    # M1 pulls current out of the tank and pushes it out of its source as the gate rises
    y = fit.core_admittance(CORE, [F0])[0]
    assert y[fit.LTANK, fit.RFIN].real == pytest.approx(CORE["gm_cascode"], rel=0.05)
    assert y[fit.LSRC, fit.RFIN].real == pytest.approx(-CORE["gm"], rel=0.05)
    assert y[fit.RFOUT, fit.LTANK].real == pytest.approx(-CORE["gm_follower"], rel=0.01)


def test_core_fit_refuses_bad_input():
    measured = fit.core_admittance(CORE, FREQUENCIES)
    garbled = measured.copy()
    garbled[2, 1, 1] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_core(FREQUENCIES, garbled)
    with pytest.raises(fit.FitError):
        fit.fit_core(FREQUENCIES, measured[:, :3, :3])
    with pytest.raises(fit.FitError):
        fit.fit_core(FREQUENCIES[:2], measured[:2])


def test_admittance_from_drives():
    rng = np.random.default_rng(7)
    true = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    # nearly one pin per run, as the fixture drives them
    volts = np.eye(4)[:, :, None] * np.ones(3) + 0.01 * rng.normal(size=(4, 4, 3))
    amps = np.einsum("fpq,rqf->rpf", true, volts)
    assert np.allclose(fit.admittance(volts, amps), true)
    with pytest.raises(fit.FitError):
        fit.admittance(np.zeros((4, 4, 3)), amps)
    with pytest.raises(fit.FitError):
        fit.admittance(volts, amps[:, :, :2])


# ---------------------------------------------------------------- cubic terms

def test_cubic_from_compression():
    amplitudes = np.array([0.01, 0.05, 0.1, 0.15])
    gains = 0.8 * (1 - 0.75 * 6.0 * amplitudes ** 2)
    assert fit.fit_cubic(amplitudes, gains) == pytest.approx(6.0, rel=1e-9)
    # an expanding stage gives a negative term
    assert fit.fit_cubic(amplitudes, 0.8 * (1 + 0.75 * 6.0 * amplitudes ** 2)) == pytest.approx(-6.0)


def test_cubic_refuses_bad_input():
    with pytest.raises(fit.FitError):
        fit.fit_cubic([0.01, 0.1], [1.0, 0.9])
    with pytest.raises(fit.FitError):
        fit.fit_cubic([0.01, 0.012, 0.015], [1.0, 0.99, 0.98])
    with pytest.raises(fit.FitError):
        fit.fit_cubic([0.01, 0.1, np.nan], [1.0, 0.9, 0.8])


# ---------------------------------------------------------------- board values

def test_package_values():
    board = fit.read_package()
    assert board["lg"] == pytest.approx(52e-9)
    assert board["ls"] == pytest.approx(0.65e-9)
    assert board["ld"] == pytest.approx(33e-9)
    assert board["cdc"] == pytest.approx(100e-12)
    assert board["cpad"] == 0.0
    assert board["tc1"] == pytest.approx(2e-3)


def test_package_with_drawn_pads(tmp_path):
    text = re.sub(r"(?m)^Cpad_\w+ .*\n", "", fit.PACKAGE.read_text())
    (tmp_path / "package.spice").write_text(text)
    assert fit.read_package(tmp_path / "package.spice")["cpad"] == 0.0


def test_package_with_uneven_stand_ins(tmp_path):
    text = re.sub(r"(?m)^Cpad_\w+ .*\n", "", fit.PACKAGE.read_text())
    text += "Cpad_rfin RFIN 0 0.2p\nCpad_lsrc LSRC 0 0.2p\nCpad_ltank LTANK 0 0.3p\nCpad_rfout RFOUT 0 0.2p\n"
    (tmp_path / "package.spice").write_text(text)
    with pytest.raises(fit.FitError, match="pad capacitance"):
        fit.read_package(tmp_path / "package.spice")


def test_package_missing_value(tmp_path):
    text = fit.PACKAGE.read_text().replace(".param lg = 52n\n", "")
    (tmp_path / "package.spice").write_text(text)
    with pytest.raises(fit.FitError, match="lg"):
        fit.read_package(tmp_path / "package.spice")


# ---------------------------------------------------------------- tones

def test_phasors_of_known_tones():
    time = np.linspace(0, 1e-6, 200001)
    signal = 0.3 * np.cos(2 * np.pi * 400e6 * time + 0.5) + 0.002 * np.sin(2 * np.pi * 390e6 * time) + 0.1
    found = tones.phasors(time, signal, [400e6, 390e6], 0.1e-6, 0.9e-6)
    assert found[0] == pytest.approx(0.3 * np.exp(0.5j), abs=2e-5)
    assert found[1] == pytest.approx(-0.002j, abs=2e-6)


def test_phasors_refuse_bad_records():
    time = np.linspace(0, 1e-7, 1001)
    signal = np.cos(2 * np.pi * 400e6 * time)
    with pytest.raises(tones.ToneError):
        tones.phasors(time, signal, [400e6], 0, 2e-7)
    signal[10] = np.nan
    with pytest.raises(tones.ToneError):
        tones.phasors(time, signal, [400e6], 0, 1e-7)
    with pytest.raises(tones.ToneError):
        tones.phasors(time, signal[:-1], [400e6], 0, 1e-7)


def test_iip3():
    # IM3 60 dB under the tone at -50 dBm: the intercept is 30 dB up
    assert tones.iip3_dbm(-50, 1.0, 1e-3) == pytest.approx(-20.0)
    assert tones.available_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    with pytest.raises(tones.ToneError):
        tones.iip3_dbm(-50, 1.0, 0.0)


# ---------------------------------------------------------------- compiled model

@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="needs openvaf and ngspice")
def test_compiled_model_matches_its_equations(tmp_path):
    compiled = tmp_path / "bukaro.osdi"
    run = subprocess.run(["openvaf", str(ROOT / "model" / "bukaro.va"), "-o", str(compiled)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    board = fit.read_package()
    card = fit.model_card("bukaro_fit", board, CORE, 0.0, 0.0)
    deck = "\n".join([
        "* compiled model against fit.two_port", ".control", f"pre_osdi {compiled}", ".endc", ".temp 85",
        "Vport1 src1 0 dc 0 ac 1", "Rport1 src1 p1 50", "Vport2 src2 0 dc 0 ac 0", "Rport2 src2 p2 50",
        "Nbukaro p1 p2 0 bukaro_fit", card, ".control",
        f"ac lin 1 {F0} {F0}", "print v(p1) v(p2)",
        "alter @vport1[acmag] = 0", "alter @vport2[acmag] = 1",
        f"ac lin 1 {F0} {F0}", "print v(p1) v(p2)", ".endc", ".end"])
    (tmp_path / "model.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    values = [complex(float(real), float(imag)) for real, imag in
              re.findall(r"v\(p[12]\) = ([-+0-9.e]+),([-+0-9.e]+)", run.stdout)]
    assert len(values) == 4, run.stdout
    compiled_s = sparam.from_port_voltages(*values)
    expected = fit.two_port(board, fit.core_admittance(CORE, [F0])[0], F0, 85)
    assert np.allclose(compiled_s, expected, rtol=1e-4, atol=1e-6)
    assert sparam.db(expected[1, 0]) > 15


def test_weak_levels():
    from benches import model_bench

    # 0, 0.5, 0.9, 1.5 and 3 dB down: the first three count as weak
    gains = 10 ** (-np.array([0.0, 0.5, 0.9, 1.5, 3.0]) / 20)
    assert model_bench.weak_levels(gains) == [0, 1, 2]
    # a stage that compresses early still gets the three lowest levels
    assert model_bench.weak_levels(10 ** (-np.array([0.0, 2.0, 4.0, 6.0]) / 20)) == [0, 1, 2]
    assert model_bench.weak_levels(np.ones(6)) == list(range(6))
