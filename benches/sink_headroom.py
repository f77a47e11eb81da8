"""Headroom of the output sink M4 at ss, 1.62 V, 85 C with code 011, from an operating point (outside CI)."""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

M4 = "@m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8"


def main():
    folder = deck.ROOT / "build" / "sink_headroom"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = "\n".join([
        "* output sink headroom at ss, 1.62 V, 85 C, code 011",
        deck.models("ss", "high"), ".param vdd=1.62", ".temp 85", deck.cells(), deck.front_end(),
        ".control",
        "alterparam trim_bit2 = 0", "alterparam trim_bit1 = 1", "alterparam trim_bit0 = 1", "reset",
        "op",
        f"let margin = {M4}[vds] - {M4}[vdsat]",
        f'echo "vds = $&{M4}[vds]"',
        f'echo "vdsat = $&{M4}[vdsat]"',
        'echo "margin = $&margin"',
        ".endc", ".end",
    ])
    (folder / "run.sp").write_text(text + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(vds|vdsat|margin) = (\S+)$", run.stdout))
    if run.returncode != 0 or len(found) != 3:
        sys.exit(f"sink headroom: ngspice failed, see {folder}/run.sp")
    print(f"M4 at ss, 1.62 V, 85 C, code 011: Vds {float(found['vds']):.3f} V, Vdsat {float(found['vdsat']):.3f} V, "
          f"Vds - Vdsat {float(found['margin']):.3f} V (schematic)")


if __name__ == "__main__":
    main()
