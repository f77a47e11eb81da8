"""Gives the extracted pad diodes the series resistance of the kit's cards.

The kit's combined diode subcircuits scale rs_int by 1e-12 while area is in um^2, which leaves rs
near 1e-11 ohm. That hides the diodes' resistance from the ESD bench, and the internal node it makes
is stiff enough to stop the operating point of two diodes in series. rs_int is set to the cards'
600 ohm um^2 (pd2nw) and 981 ohm um^2 (pw2nd), as the kit's own ESD wrappers override it.

Reads build/extracted/CELL.spice (signoff extract) and writes build/extracted/CELL_rs.spice.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RS_INT = {"sky130_fd_pr__diode_pd2nw_05v5": 600, "sky130_fd_pr__diode_pw2nd_05v5": 981}


def with_rs(line):
    fields = line.split()
    if line.startswith("X") and len(fields) > 3 and fields[3] in RS_INT and not re.search(r"\brs_int=", line):
        return f"{line} rs_int={RS_INT[fields[3]]}"
    return line


def main():
    for cell in sys.argv[1:]:
        source = ROOT / "build" / "extracted" / f"{cell}.spice"
        target = source.with_name(f"{cell}_rs.spice")
        lines = [with_rs(line) for line in source.read_text().splitlines()]
        target.write_text("\n".join(lines) + "\n")
        print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
