import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import noise, sparam
from meas.raw import find_plot, read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "rf_post.py"
FIGURES = ["s21_db", "s11_db", "s22_db", "s12_db", "nf_db", "mu_min", "mu_min_freq_mhz",
           "buf_gain_db"]
RAW_FILES = ["rf_sweep_1.raw", "rf_sweep_2.raw", "rf_f0_1.raw", "rf_f0_2.raw", "rf_noise.raw"]
Z0 = 50.0


def parallel(first, second):
    return first * second / (first + second)


def db20(value):
    return 20 * math.log10(abs(value))


def mu_of(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def available_gain(open_voltage, source_resistance):
    # Thevenin output of a stage fed from a 1 V, 50 ohm source
    return (open_voltage ** 2 / (4 * source_resistance)) / (1 / (4 * Z0))


def run_case(folder, dut, filetype="binary"):
    folder.mkdir(parents=True, exist_ok=True)
    harness = (CASES / "rf_ports.sp").read_text()
    assert "set filetype=binary" in harness
    harness = harness.replace("set filetype=binary", f"set filetype={filetype}")
    (folder / "rf_ports.sp").write_text(harness)
    shutil.copy(CASES / dut, folder / "dut.sp")
    run = subprocess.run(["ngspice", "-b", "rf_ports.sp"], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    for name in RAW_FILES:
        assert (folder / name).is_file(), f"ngspice did not write {name}\n{run.stdout}"
    return folder


def run_post(folder, through_env=True):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    command = [sys.executable, str(POST)]
    if through_env:
        env["SIGNOFF_DIR"] = str(folder)
    else:
        command.append(str(folder))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures_of(folder, through_env=True):
    run = run_post(folder, through_env)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    parsed = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    assert all(parsed), f"unparsed lines in {lines}"
    assert [match.group(1) for match in parsed] == FIGURES
    return {match.group(1): float(match.group(2)) for match in parsed}


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("pad"), "pad_dut.sp")


@pytest.fixture(scope="module")
def cascade_run(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("cascade"), "cascade_dut.sp")


# asymmetric pad of 30 ohm series, 100 ohm shunt and 20 ohm series, buffer tap of 0.5

def pad_expected():
    series_in, shunt, series_out = 30.0, 100.0, 20.0
    z_in = series_in + parallel(shunt, series_out + Z0)
    z_out = series_out + parallel(shunt, series_in + Z0)
    s11 = (z_in - Z0) / (z_in + Z0)
    s22 = (z_out - Z0) / (z_out + Z0)
    tap = parallel(shunt, series_out + Z0)
    s21 = 2 * tap / (Z0 + series_in + tap) * Z0 / (series_out + Z0)

    # A passive two-port at 290 K has F = 1 / Ga.
    open_voltage = shunt / (Z0 + series_in + shunt)
    gain = available_gain(open_voltage, z_out)
    return {
        "s11": s11, "s22": s22, "s21": s21,
        "nf_db": 10 * math.log10(1 / gain),
        "mu": mu_of(s11, s21, s21, s22),
        "buf_gain_db": db20(0.5),
    }


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_pad(pad_run, tmp_path, filetype):
    folder = pad_run if filetype == "binary" else run_case(tmp_path, "pad_dut.sp", "ascii")
    expected = pad_expected()
    got = figures_of(folder)
    assert got["s11_db"] == pytest.approx(db20(expected["s11"]), abs=0.005)
    assert got["s22_db"] == pytest.approx(db20(expected["s22"]), abs=0.005)
    assert got["s21_db"] == pytest.approx(db20(expected["s21"]), abs=0.005)
    assert got["s12_db"] == pytest.approx(db20(expected["s21"]), abs=0.005)
    assert got["nf_db"] == pytest.approx(expected["nf_db"], abs=0.01)
    assert got["mu_min"] == pytest.approx(expected["mu"], rel=1e-4)
    assert 10 <= got["mu_min_freq_mhz"] <= 10e3
    assert got["buf_gain_db"] == pytest.approx(expected["buf_gain_db"], abs=0.005)


def test_pad_signs(pad_run):
    # Reflections are checked with their sign, which the dB figures cannot show.
    voltages = []
    for name in ("rf_f0_1.raw", "rf_f0_2.raw"):
        plot = find_plot(read_raw(pad_run / name), "ac analysis")
        voltages += [plot.vectors["v(p1)"][0], plot.vectors["v(p2)"][0]]
    s = sparam.from_port_voltages(*voltages)
    expected = pad_expected()
    assert s[0, 0] == pytest.approx(expected["s11"], abs=1e-6)
    assert s[1, 1] == pytest.approx(expected["s22"], abs=1e-6)
    assert s[1, 0] == pytest.approx(expected["s21"], abs=1e-6)


def test_folder_as_argument(pad_run):
    assert figures_of(pad_run, through_env=False) == figures_of(pad_run)


# cascade of lossy input network, gain stage and output L-pad

def cascade_expected():
    gain_voltage = 20.0

    # input network, 200 ohm shunt then 10 ohm series
    z_in = parallel(200.0, 10.0 + 50.0)
    s11 = (z_in - Z0) / (z_in + Z0)
    input_open = 200.0 / (Z0 + 200.0)
    input_source = parallel(Z0, 200.0) + 10.0
    assert input_source == pytest.approx(Z0)
    input_gain = available_gain(input_open, input_source)

    # gain stage, 50 ohm in, voltage gain 20, 50 ohm out
    stage_factor = 2 + 4 / gain_voltage ** 2
    stage_gain = gain_voltage ** 2 / 4

    # output L-pad, 25 ohm series then 100 ohm shunt
    pad_open = 100.0 / (Z0 + 25.0 + 100.0)
    pad_gain = available_gain(pad_open, parallel(100.0, Z0 + 25.0))
    z_out = parallel(100.0, 25.0 + Z0)
    s22 = (z_out - Z0) / (z_out + Z0)

    # through gain with 1 V behind 50 ohm
    stage_in = input_open * 50.0 / (input_source + 50.0)
    pad_in = 25.0 + parallel(100.0, Z0)
    v2 = gain_voltage * stage_in * pad_in / (50.0 + pad_in) * parallel(100.0, Z0) / pad_in
    s21 = v2 / 0.5

    factor = noise.friis([(input_gain, 1 / input_gain), (stage_gain, stage_factor),
                          (pad_gain, 1 / pad_gain)])
    return {"s11": s11, "s22": s22, "s21": s21, "nf_db": 10 * math.log10(factor),
            "buf_gain_db": db20(gain_voltage)}


def test_cascade(cascade_run):
    expected = cascade_expected()
    got = figures_of(cascade_run)
    assert got["s11_db"] == pytest.approx(db20(expected["s11"]), abs=0.005)
    assert got["s22_db"] == pytest.approx(db20(expected["s22"]), abs=0.005)
    assert got["s21_db"] == pytest.approx(db20(expected["s21"]), abs=0.005)
    assert got["s12_db"] < -100
    assert got["nf_db"] == pytest.approx(expected["nf_db"], abs=0.01)
    # a unilateral two-port has mu = 1 / |S22|
    assert got["mu_min"] == pytest.approx(1 / abs(expected["s22"]), rel=1e-3)
    assert got["buf_gain_db"] == pytest.approx(expected["buf_gain_db"], abs=0.005)


def test_cascade_signs(cascade_run):
    plot = find_plot(read_raw(cascade_run / "rf_f0_1.raw"), "ac analysis")
    s11 = plot.vectors["v(p1)"][0] / 0.5 - 1
    assert s11 == pytest.approx(cascade_expected()["s11"], abs=1e-6)
    assert s11.real < 0


# broken run folders

def broken_copy(source, folder, edit):
    shutil.copytree(source, folder)
    edit(folder)
    return folder


def truncate(name):
    def edit(folder):
        data = (folder / name).read_bytes()
        (folder / name).write_bytes(data[:len(data) * 2 // 3])
    return edit


def garble(name):
    def edit(folder):
        data = bytearray((folder / name).read_bytes())
        start = data.index(b"No. Points")
        data[start:start + 10] = b"\x00\xff?#~!\x1b%&*"
        (folder / name).write_bytes(bytes(data))
    return edit


def rename_vector(name, old, new):
    def edit(folder):
        data = (folder / name).read_bytes()
        assert len(old) == len(new) and old in data
        (folder / name).write_bytes(data.replace(old, new))
    return edit


def remove(name):
    def edit(folder):
        (folder / name).unlink()
    return edit


def swap_in(target, source):
    def edit(folder):
        shutil.copy(folder / source, folder / target)
    return edit


@pytest.mark.parametrize("edit, message", [
    (truncate("rf_sweep_2.raw"), r"rf_sweep_2\.raw.*truncated"),
    (truncate("rf_noise.raw"), r"rf_noise\.raw.*truncated"),
    (garble("rf_f0_1.raw"), r"rf_f0_1\.raw.*unexpected header line"),
    (remove("rf_noise.raw"), r"rf_noise\.raw.*cannot read"),
    (rename_vector("rf_f0_2.raw", b"v(rfout)", b"v(rfoux)"),
     r"rf_f0_2\.raw.*v\(rfout\) missing"),
    (swap_in("rf_f0_1.raw", "rf_sweep_1.raw"), r"rf_f0_1\.raw.*one point at 401\.635 MHz"),
    (swap_in("rf_noise.raw", "rf_f0_1.raw"), r"rf_noise\.raw.*inoise_spectrum"),
], ids=["truncated sweep", "truncated noise", "garbled header", "missing file",
        "missing vector", "no f0 point", "no noise plot"])
def test_broken_folder_fails(pad_run, tmp_path, edit, message):
    folder = broken_copy(pad_run, tmp_path / "run", edit)
    run = run_post(folder)
    assert run.returncode != 0
    assert run.stdout == ""
    assert re.search(message, run.stderr), run.stderr


def test_no_folder_given():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                         env=env)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr
