"""Merges the parallel fingers of an extracted block into one instance each, for simulation speed.

Reads build/extracted/BLOCK.spice (signoff extract) and writes build/extracted/BLOCK_merged.spice.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps")


def number(text):
    return float(text.replace("k", "e3"))


def parse(line):
    fields = line.split()
    name, drain, gate, source, body, model = fields[:6]
    values = dict(field.split("=", 1) for field in fields[6:])
    return name, (drain, gate, source, body), model, values


def merge(lines):
    groups = defaultdict(list)
    kept, dropped = [], 0
    for line in lines:
        if not line.startswith("X") or len(line.split()) < 6 or not MOSFET.match(line.split()[5]):
            kept.append(line)
            continue
        name, nets, model, values = parse(line)

        # A device with all four terminals on one net carries no current and no charge.
        if len(set(nets)) == 1:
            dropped += 1
            continue

        # Fingers merge only with the same terminals in the same order, so no model symmetry is assumed.
        key = (nets, model, values["w"], values["l"])
        groups[key].append((name, values))

    merged = []
    for (nets, model, width, length), fingers in groups.items():
        count = len(fingers)
        extra = set().union(*(set(values) for _, values in fingers)) - set(GEOMETRY) - {"w", "l"}
        if extra:
            sys.exit(f"merge_fingers: unexpected parameters {sorted(extra)} on {fingers[0][0]}")

        # Junction charge and leakage are linear in area and perimeter, so the mean per finger is exact.
        # BSIM4 clips a perimeter under the width, which breaks that, so such fingers must all agree.
        means = {key: sum(number(values[key]) for _, values in fingers) / count for key in GEOMETRY}
        alike = all(values[key] == fingers[0][1][key] for _, values in fingers for key in GEOMETRY)
        short = any(number(values[key]) < number(width) for _, values in fingers for key in ("pd", "ps"))
        if short and not alike:
            sys.exit(f"merge_fingers: {fingers[0][0]} has unequal fingers with a perimeter under the width")
        geometry = " ".join(f"{key}={means[key]:.6g}" for key in GEOMETRY)
        merged.append(f"{fingers[0][0]} {' '.join(nets)} {model} {geometry} w={width} l={length} m={count} mult={count}")

    ends = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    total = sum(len(fingers) for fingers in groups.values())
    note = f"* {total} fingers merged into {len(merged)} instances, {dropped} shorted dummies left out"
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
