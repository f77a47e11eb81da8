"""Adds M1's distributed gate resistance, which a capacitance-only extraction drops, to the LNA's extraction.

Writes build/extracted/bukaro_lna_gate.spice from build/extracted/bukaro_lna.spice (signoff extract).
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted" / "bukaro_lna.spice"
TARGET = ROOT / "build" / "extracted" / "bukaro_lna_gate.spice"

# Estimate from the drawn geometry at typical poly: 1.74 ohm in the 64 fingers fed from both ends,
# 1.58 in the finger-end contacts, 0.72 in the metal gate bars, vias and the RFIN bar (doc/front_end.md).
GATE_OHMS = 4.0
M1_FINGERS = 64
M1_FINGER = re.compile(r"^(X\S+) (\S+) RFIN (\S+) VSS sky130_fd_pr__nfet_01v8 (.*\bw=5\b.*\bl=0\.18\b.*)$")


def main():
    if not SOURCE.exists():
        sys.exit(f"gate_estimate: {SOURCE} is missing, run signoff extract first")
    lines, moved = [], 0
    for line in SOURCE.read_text().splitlines():
        match = M1_FINGER.match(line)
        if match:
            name, drain, source, rest = match.groups()
            line = f"{name} {drain} m1_gate {source} VSS sky130_fd_pr__nfet_01v8 {rest}"
            moved += 1
        if line.startswith(".ends"):
            lines.append(f"* estimate, not extracted: M1's gate resistance ({GATE_OHMS} ohm at typical poly)")
            lines.append(f"Rgate_m1_estimate RFIN m1_gate {GATE_OHMS}")
        lines.append(line)
    if moved != M1_FINGERS:
        sys.exit(f"gate_estimate: found {moved} fingers of M1 on RFIN, expected {M1_FINGERS}")
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"gate_estimate: wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
