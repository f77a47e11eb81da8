"""Merges the parallel fingers and MIM units of an extracted block into one instance each, for simulation speed.

Reads build/extracted/BLOCK.spice (signoff extract) and writes build/extracted/BLOCK_merged.spice.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
GEOMETRY = ("ad", "as", "pd", "ps")

# terminals, pattern of the model and the parameter that divides the kit's mismatch sigma
KINDS = {"mosfet": (4, MOSFET, "mult"), "mim": (2, MIM, "mf")}


def number(text):
    return float(text.replace("k", "e3"))


def parse(line):
    fields = line.split()
    if not fields or not fields[0].startswith("X"):
        return None
    for kind, (terminals, pattern, _) in KINDS.items():
        if len(fields) > terminals + 1 and pattern.match(fields[terminals + 1]):
            values = dict(field.split("=", 1) for field in fields[terminals + 2:])
            return kind, fields[0], tuple(fields[1:terminals + 1]), fields[terminals + 1], values
    return None


def mean_geometry(fingers, width):
    # Junction charge and leakage are linear in area and perimeter, so the mean per finger is exact.
    # BSIM4 clips a perimeter under the width, which breaks that, so such fingers must all agree.
    count = len(fingers)
    means = {key: sum(number(values[key]) for _, values in fingers) / count for key in GEOMETRY}
    alike = all(values[key] == fingers[0][1][key] for _, values in fingers for key in GEOMETRY)
    short = any(number(values[key]) < number(width) for _, values in fingers for key in ("pd", "ps"))
    if short and not alike:
        sys.exit(f"merge_fingers: {fingers[0][0]} has unequal fingers with a perimeter under the width")
    return " ".join(f"{key}={means[key]:.6g}" for key in GEOMETRY)


def merge(lines):
    groups = defaultdict(list)
    kept, dropped = [], 0
    for line in lines:
        device = parse(line)
        if device is None:
            kept.append(line)
            continue
        kind, name, nets, model, values = device

        # A device with every terminal on one net carries no current and no charge.
        if len(set(nets)) == 1:
            dropped += 1
            continue

        # Units merge only with the same terminals in the same order, so no model symmetry is assumed
        # (a MIM's top plate comes first).
        key = (kind, nets, model, values.get("w"), values.get("l"))
        groups[key].append((name, values))

    merged, counts = [], defaultdict(int)
    for (kind, nets, model, width, length), units in groups.items():
        count = len(units)
        counts[kind] += count
        allowed = {"w", "l"} | (set(GEOMETRY) if kind == "mosfet" else set())
        extra = set().union(*(set(values) for _, values in units)) - allowed
        if extra:
            sys.exit(f"merge_fingers: unexpected parameters {sorted(extra)} on {units[0][0]}")

        # Only m multiplies in ngspice and in LVS, and the kit divides a device's mismatch sigma by
        # sqrt(mult) for a MOSFET and sqrt(mf) for a MIM, so both are set to the count.
        spread = KINDS[kind][2]
        geometry = mean_geometry(units, width) + " " if kind == "mosfet" else ""
        merged.append(f"{units[0][0]} {' '.join(nets)} {model} {geometry}w={width} l={length} m={count} {spread}={count}")

    ends = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    note = (f"* {counts['mosfet']} fingers and {counts['mim']} MIM units merged into {len(merged)} instances, "
            f"{dropped} shorted dummies left out")
    return kept[:ends] + [note] + merged + kept[ends:]


def main():
    block = sys.argv[1] if len(sys.argv) > 1 else "bukaro_ptat"
    source = ROOT / "build" / "extracted" / f"{block}.spice"
    target = ROOT / "build" / "extracted" / f"{block}_merged.spice"
    if not source.exists():
        sys.exit(f"merge_fingers: {source} is missing, run signoff extract first")
    lines = merge(source.read_text().splitlines())
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
