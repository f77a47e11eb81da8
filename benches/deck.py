"""Whole-front-end decks for command benches and table generators, with the project's includes inlined."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The circuit around the macro, as the rf bench has it
FRONT_END = """
Vsup vboard 0 {vdd}
Vport1 src1 0 dc 0 ac 1
Vport2 src2 0 dc 0 ac 0
Vls lsgnd 0 0
Xpkg src1 p1 src2 p2 vboard lsgnd rfin lsrc ltank rfout vdd vss bukaro_package
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb bukaro
"""


def inline(path):
    """The file's text with every .include of a project file replaced by that file's text."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not match[1].startswith("/"):
            lines.append(inline((path.parent / match[1]).resolve()))
        else:
            lines.append(line)
    return "\n".join(lines)


def front_end(thresholds=None):
    """Top, package and tester, with the thresholds file of the production pick (or another)."""
    tester = inline(BENCHES / "tester.inc")
    if thresholds is not None:
        tester = tester.replace(inline(ROOT / "data" / "trim_thresholds.spice"), Path(thresholds).read_text())
    return "\n".join([inline(ROOT / "blocks" / "bukaro.spice"), inline(BENCHES / "package.spice"), tester, FRONT_END])


def trim_pick():
    return inline(BENCHES / "trim_pick.inc")
