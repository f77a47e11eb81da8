"""Trim bench: the production pick at 27 C and 1.8 V, then NF from -40 to 85 C with the picked code and with 000."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from meas import noise  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402

TEMPERATURES = (-40, -15, 10, 27, 55, 85)
F0 = "401.635e6"


def noise_runs(label):
    lines = []
    for temp in TEMPERATURES:
        name = f"trim_{label}_{temp + 100}.raw"
        lines += [f"option temp={temp}", f"noise v(p2) vport1 lin 1 {F0} {F0}", f"write {name} inoise_spectrum"]
    return lines


def control():
    return "\n".join([
        ".control",
        deck.trim_pick(),
        "* picked code",
        *noise_runs("picked"),
        "* before trim",
        "alterparam trim_bit2 = 0", "alterparam trim_bit1 = 0", "alterparam trim_bit0 = 0", "reset",
        *noise_runs("000"),
        'echo "code = $picked_code"',
        'echo "reading_ua = $picked_reading"',
        ".endc",
    ])


def nf_at(folder, label):
    values = []
    for temp in TEMPERATURES:
        plots = read_raw(folder / f"trim_{label}_{temp + 100}.raw")
        values.append(float(noise.nf_db_from_inoise(plots[0].vectors["inoise_spectrum"])[0]))
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = "\n".join([
        "* trim bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        deck.front_end(),
        control(),
        ".end",
    ])
    (folder / "trim.sp").write_text(text + "\n")
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    errors = re.findall(r"(?mi)^.*\berror\b.*$", run.stdout + run.stderr)
    if run.returncode != 0 or errors:
        sys.exit(f"trim bench: ngspice failed ({run.returncode}): {errors[:2]}")
    found = dict(re.findall(r"(?m)^(code|reading_ua) = (\S+)$", run.stdout))
    if set(found) != {"code", "reading_ua"}:
        sys.exit("trim bench: the pick printed no code or reading")

    try:
        picked, untrimmed = nf_at(folder, "picked"), nf_at(folder, "000")
    except (RawFileError, KeyError, IndexError) as error:
        sys.exit(f"trim bench: {error}")
    print(f"nf_spread_db = {max(picked) - min(picked):.4f}")
    print(f"nf_spread_untrimmed_db = {max(untrimmed) - min(untrimmed):.4f}")
    print(f"nf_hot_db = {picked[-1]:.4f}")
    print(f"nf_cold_db = {picked[0]:.4f}")
    print(f"code = {found['code']}")
    print(f"reading_ua = {float(found['reading_ua']):.4f}")


if __name__ == "__main__":
    main()
