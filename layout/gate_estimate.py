"""Adds M1's distributed gate resistance, which a capacitance-only extraction drops, to the LNA's extraction.

Writes build/extracted/bukaro_lna_gate.spice from build/extracted/bukaro_lna.spice (signoff extract).
With two arguments, SOURCE and TARGET, it reads build/extracted/SOURCE.spice and writes TARGET.spice, as
for the flat extraction of the drawn top, where M1's gate is the top's RFIN as well.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"

# Estimate from the drawn geometry at typical poly: 1.74 ohm in the 64 fingers fed from both ends,
# 1.58 in the finger-end contacts, 0.72 in the metal gate bars, vias and the RFIN bar (doc/front_end.md).
GATE_OHMS = 4.0
M1_FINGERS = 64
M1_FINGER = re.compile(r"^(X\S+) (\S+) RFIN (\S+) VSS sky130_fd_pr__nfet_01v8 (.*\bw=5\b.*\bl=0\.18\b.*)$")


def with_gate_estimate(lines):
    """The netlist's lines with M1's fingers behind the estimated gate resistance."""
    result, moved = [], 0
    for line in lines:
        match = M1_FINGER.match(line)
        if match:
            name, drain, source, rest = match.groups()
            line = f"{name} {drain} m1_gate {source} VSS sky130_fd_pr__nfet_01v8 {rest}"
            moved += 1
        if line.startswith(".ends"):
            result.append(f"* estimate, not extracted: M1's gate resistance ({GATE_OHMS} ohm at typical poly)")
            result.append(f"Rgate_m1_estimate RFIN m1_gate {GATE_OHMS}")
        result.append(line)
    if moved != M1_FINGERS:
        raise ValueError(f"found {moved} fingers of M1 on RFIN, expected {M1_FINGERS}")
    return result


def main():
    names = sys.argv[1:] or ["bukaro_lna", "bukaro_lna_gate"]
    if len(names) != 2:
        sys.exit("usage: gate_estimate.py [SOURCE TARGET]")
    source_path, target_path = (EXTRACTED / f"{name}.spice" for name in names)
    if not source_path.exists():
        sys.exit(f"gate_estimate: {source_path} is missing, run signoff extract first")
    try:
        lines = with_gate_estimate(source_path.read_text().splitlines())
    except ValueError as error:
        sys.exit(f"gate_estimate: {source_path}: {error}")
    target_path.write_text("\n".join(lines) + "\n")
    print(f"gate_estimate: wrote {target_path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
