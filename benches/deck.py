"""Whole-front-end decks for command benches and table generators, with the project's includes inlined."""
import os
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
Xdut vdd vss rfin lsrc ltank rfout trim2 trim1 trim0 tsel atb pd ib_mix bukaro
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


def kit():
    """The kit's combined models under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the SKY130 models cannot be found")
    return f"{root}/sky130A/libs.tech/combined"


PASSIVES = {"nom": "typical", "high": "high", "low": "low"}


def models(fet, res="nom", cap=None, mismatch=False, seed=1):
    """Kit model lines for a transistor corner with the passives moved on their own."""
    cap = cap or res
    combined = kit()
    return "\n".join([
        f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{fet}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
        *(f".include {combined}/continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {combined}/corners/{fet}.spice",
        f".include {combined}/corners/{fet}/specialized_cells.spice",
        f".include {combined}/rescap/res_{PASSIVES[res]}__cap_{PASSIVES[cap]}.spice",
        f".include {combined}/rescap/res_{PASSIVES[res]}__cap_{PASSIVES[cap]}__lin.spice",
        f".option seed={seed}",
    ])


def cells():
    return "\n".join(inline(ROOT / "blocks" / f"{name}.spice") for name in ("bukaro_lna", "bukaro_buf", "bukaro_ptat", "bukaro_det"))
