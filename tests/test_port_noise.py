"""Port 1's resistor in the package model makes its noise at 290 K whatever the circuit temperature."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def port_line():
    found = re.findall(r"(?m)^Rport1 .*$", (ROOT / "benches" / "package.spice").read_text())
    assert len(found) == 1, "benches/package.spice must hold exactly one Rport1 line"
    return found[0]


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_port_resistor_is_290_kelvin(tmp_path, temp):
    deck = "\n".join([
        "* port noise temperature",
        f".temp {temp}",
        "Vsource src1 0 dc 0 ac 1",
        port_line(),
        "Rload P1 0 50 noisy=0",
        ".control",
        "noise v(P1) vsource lin 1 1e6 1e6",
        'echo "density = $&inoise_spectrum"',
        ".endc",
        ".end",
    ])
    (tmp_path / "port.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "port.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^density = (\S+)$", run.stdout)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    kelvin = float(found[0]) ** 2 / (4 * BOLTZMANN * 50)
    assert kelvin == pytest.approx(290.0, abs=0.5)
