import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.raw import RawFileError, find_plot, read_raw

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny_rc")
    shutil.copy(CASES / "tiny_rc.sp", folder)
    run = subprocess.run(["ngspice", "-b", "tiny_rc.sp"], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("tiny_op.raw", "tiny_op_ascii.raw", "tiny_ac.raw", "tiny_ac_ascii.raw"):
        assert (folder / name).is_file(), f"ngspice did not write {name}"
    return folder


def rc_output(frequency):
    # 1k over (1k parallel 100p), 1 V in
    lower = 1 / (1 / 1e3 + 2j * math.pi * frequency * 100e-12)
    return lower / (1e3 + lower)


def ascii_raw(flags="real", variables=(("time", "time"), ("v(a)", "voltage")),
              rows=((0.0, 1.0), (1.0, 2.0)), points=None, drop=None):
    header = {
        "Title": "* hand-made",
        "Date": "today",
        "Plotname": "Transient Analysis",
        "Flags": flags,
        "No. Variables": str(len(variables)),
        "No. Points": str(len(rows) if points is None else points),
    }
    lines = [f"{key}: {value}" for key, value in header.items() if key != drop]
    lines.append("Variables:")
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="case.raw"):
    path = tmp_path / name
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return path


# good files

@pytest.mark.parametrize("name", ["tiny_ac.raw", "tiny_ac_ascii.raw"])
def test_complex_ac(tiny, name):
    [plot] = read_raw(tiny / name)
    assert plot.plotname == "AC Analysis"
    assert plot.is_complex
    assert list(plot.vectors) == ["frequency", "v(in)", "v(out)"]
    assert np.allclose(plot.scale, [1e6, 2e6, 3e6], rtol=1e-12)
    assert np.iscomplexobj(plot.vectors["v(out)"])
    assert np.allclose(plot.vectors["v(out)"], rc_output(plot.scale), rtol=1e-9)
    assert np.array_equal(plot.vector("V(OUT)"), plot.vectors["v(out)"])


@pytest.mark.parametrize("name", ["tiny_op.raw", "tiny_op_ascii.raw"])
def test_real_op(tiny, name):
    [plot] = read_raw(tiny / name)
    assert not plot.is_complex
    assert plot.vectors["v(out)"] == pytest.approx([0.5])
    assert plot.vectors["v(out)"].dtype == np.float64


def test_several_plots_in_one_file(tiny, tmp_path):
    joined = b"".join((tiny / name).read_bytes()
                      for name in ("tiny_op.raw", "tiny_ac.raw", "tiny_op_ascii.raw"))
    plots = read_raw(write(tmp_path, joined))
    assert [plot.plotname for plot in plots] == ["Operating Point", "AC Analysis",
                                                 "Operating Point"]
    assert find_plot(plots, "ac analysis").vectors["v(out)"].shape == (3,)
    with pytest.raises(RawFileError, match="2 plots"):
        find_plot(plots, "operating")
    with pytest.raises(RawFileError, match="no plot"):
        find_plot(plots, vector="inoise_spectrum")


def test_hand_made_ascii(tmp_path):
    [plot] = read_raw(write(tmp_path, ascii_raw()))
    assert plot.vectors["v(a)"] == pytest.approx([1.0, 2.0])


# broken files

@pytest.mark.parametrize("name", ["tiny_ac.raw", "tiny_ac_ascii.raw"])
@pytest.mark.parametrize("keep", [0.98, 0.6, 0.1])
def test_truncated(tiny, tmp_path, name, keep):
    data = (tiny / name).read_bytes()
    path = write(tmp_path, data[:int(len(data) * keep)])
    with pytest.raises(RawFileError, match="truncated") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_garbled_header(tiny, tmp_path):
    data = bytearray((tiny / "tiny_ac.raw").read_bytes())
    start = data.index(b"Flags:")
    data[start:start + 12] = b"\x07#@!~\x00\x13%&?\x01\x02"
    path = write(tmp_path, bytes(data))
    with pytest.raises(RawFileError, match="unexpected header line") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_garbled_ascii_number(tiny, tmp_path):
    text = (tiny / "tiny_ac_ascii.raw").read_text()
    target = text.splitlines()[-2].split()[-1]
    path = write(tmp_path, text.replace(target, target.replace("e", "x", 1)))
    with pytest.raises(RawFileError, match="cannot parse number"):
        read_raw(path)


def test_binary_with_too_many_points(tiny, tmp_path):
    data = (tiny / "tiny_ac.raw").read_bytes()
    path = write(tmp_path, data.replace(b"No. Points: 3", b"No. Points: 2"))
    with pytest.raises(RawFileError, match="wrong point count"):
        read_raw(path)


def test_ascii_point_count(tmp_path):
    with pytest.raises(RawFileError, match="wrong point count"):
        read_raw(write(tmp_path, ascii_raw(points=1)))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(write(tmp_path, ascii_raw(points=3)))


@pytest.mark.parametrize("field", ["Plotname", "Flags", "No. Points", "No. Variables"])
def test_missing_header_field(tmp_path, field):
    with pytest.raises(RawFileError, match="missing"):
        read_raw(write(tmp_path, ascii_raw(drop=field)))


def test_unknown_types(tmp_path):
    with pytest.raises(RawFileError, match="unsupported flags"):
        read_raw(write(tmp_path, ascii_raw(flags="real forward")))
    with pytest.raises(RawFileError, match="unknown type"):
        read_raw(write(tmp_path, ascii_raw(variables=(("time", "time"), ("v(a)", "volts")))))


def test_empty_and_absent(tmp_path):
    with pytest.raises(RawFileError, match="empty"):
        read_raw(write(tmp_path, b""))
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)


@pytest.mark.parametrize("name", ["tiny_ac.raw", "tiny_ac_ascii.raw", "tiny_op_ascii.raw"])
def test_every_cut_raises_or_reads_whole(tiny, tmp_path, name):
    data = (tiny / name).read_bytes()
    [whole] = read_raw(tiny / name)
    for length in range(len(data)):
        path = write(tmp_path, data[:length])
        try:
            plots = read_raw(path)
        except RawFileError:
            continue
        # Only a cut inside the final blank line may still read, and then it reads everything.
        assert len(plots) == 1 and data[length:].strip() == b"", length
        for vector, values in whole.vectors.items():
            assert np.array_equal(plots[0].vectors[vector], values)
