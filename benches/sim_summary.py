"""make sim: the rf bench at one corner, supply and temperature, summed up in one line."""
import re
import subprocess
import sys

# process names of the make target, and the configuration's corner that carries each
CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
BLOCKS = ("bukaro_lna", "bukaro_buf", "bukaro_ptat", "bukaro_det")


def main(corner, vdd, temp):
    name = CORNERS.get(corner, corner)
    command = ["signoff", "sim", "signoff/bukaro.toml", "rf", "--corner", name, "--samples", "0", "--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    run = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("rf "):
            figures = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    needed = ("s21_db", "nf_db", "s11_db")
    if run.returncode != 0 or not all(key in figures for key in needed):
        sys.stdout.write(run.stdout)
        sys.exit("make sim: the rf bench gave no figures")
    print(run.stdout.strip())
    print(f"S21 {figures['s21_db']:.1f} dB, NF {figures['nf_db']:.1f} dB, S11 {figures['s11_db']:.1f} dB "
          f"({views(run.stdout)}; rf bench at {name}, {vdd} V, {temp} C, code {figures.get('code', float('nan')):g})")


def views(text):
    """Which blocks ran as schematic, from signoff's closing line; the others ran extracted."""
    found = re.search(r"Schematic of ([\w, ]+);", text)
    if not found:
        return "extracted"
    schematic = [name.strip() for name in found[1].split(",")]
    drawn = [name for name in BLOCKS if name not in schematic]
    if not drawn:
        return "schematic"
    return f"extracted {', '.join(drawn)}; schematic {', '.join(schematic)}"


if __name__ == "__main__":
    main(*sys.argv[1:4])
