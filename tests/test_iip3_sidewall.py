"""The iip3 deck's sidewall change must reach LSRC's pw2nd diode in the pads' extraction."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PW2ND = "sky130_fd_pr__diode_pw2nd_05v5"


def altered_diodes():
    text = (ROOT / "benches" / "iip3.sp").read_text()
    return set(re.findall(r"(?m)^\s*altermod xdut\.xpad_lsrc\.(\w+):ndiode php=", text))


def pw2nd_diodes(path):
    found = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if line[:1] in "Xx" and len(fields) > 3 and fields[3] == PW2ND:
            found.add(fields[0].lower())
    return found


def test_lsrc_has_the_rf_pad():
    top = (ROOT / "blocks" / "bukaro.spice").read_text()
    assert re.search(r"(?m)^Xpad_lsrc LSRC VDD VSS bukaro_pad_rf\b", top)


def test_extracted_diode_is_altered():
    path = ROOT / "build" / "extracted" / "bukaro_pad_rf_rs.spice"
    assert path.exists(), "make pad-rs has not written the pads' extraction"
    diodes = pw2nd_diodes(path)
    assert diodes and diodes <= altered_diodes()
