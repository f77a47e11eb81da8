"""Noise split of the noise bench: each instance's share of the output noise at 401.635 MHz."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import noise  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402

# smaller shares are summed into rest_pct
SHOWN_PCT = 0.5


def label(path):
    return path.removeprefix("xdut.").replace(".", "_")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    try:
        vectors = read_raw(folder / "noise_split.raw")[0].vectors
        split = noise.shares(vectors)
        nf_db = float(noise.nf_db_from_inoise(vectors["inoise_spectrum"])[0])
        # M1 is XM1 in the schematic, and the merged fingers on m1_gate in the extraction
        m1 = noise.gate_instances((folder / "cells.spice").read_text(), "bukaro_lna", ("RFIN", "m1_gate"))
        m1_flicker = noise.flicker_share(vectors, [f"xdut.xlna.{name}" for name in m1])
    except (OSError, RawFileError, ValueError, KeyError, IndexError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {nf_db:.4f}")
    rest = 0.0
    for path, share in split:
        if share >= SHOWN_PCT:
            print(f"{label(path)}_pct = {share:.3f}")
        else:
            rest += share
    print(f"rest_pct = {rest:.3f}")
    print(f"xlna_xm1_flicker_pct = {m1_flicker:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
