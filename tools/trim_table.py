"""make trim-table: NF spread from -40 to 85 C for every code at each process, keyed on the 27 C reading."""
import concurrent.futures
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from meas import noise, trim  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402

# Transistor corners with nominal passives, then the crossings of resistors against transistors
PROCESSES = {
    "tt": ("tt", "nom"), "ss": ("ss", "nom"), "ff": ("ff", "nom"), "sf": ("sf", "nom"), "fs": ("fs", "nom"),
    "tt_rhigh": ("tt", "high"), "tt_rlow": ("tt", "low"),
    "ss_rlow": ("ss", "low"), "ss_rhigh": ("ss", "high"), "ff_rhigh": ("ff", "high"), "ff_rlow": ("ff", "low"),
}
CODES = range(-4, 4)
TEMPERATURES = (-40, -15, 10, 27, 55, 85)
MISMATCH_SEEDS = range(1, 11)
F0 = "401.635e6"
OUT = deck.ROOT / "build" / "trim_table"
TABLE = deck.ROOT / "data" / "trim_thresholds.spice"
WORKERS = 3


def reading_lines():
    return [
        "alterparam trim_bit2 = 0", "alterparam trim_bit1 = 0", "alterparam trim_bit0 = 0", "reset",
        "option temp=27",
        "tran 1n 300n",
        "meas tran reading_amps avg i(vatb) from=200n to=300n",
        'echo "reading_ua = $&reading_amps"',
    ]


def code_lines(code):
    bits = trim.code_bits(code)
    lines = [f"alterparam trim_bit{2 - index} = {bit}" for index, bit in enumerate(bits)] + ["reset"]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", f"noise v(p2) vport1 lin 1 {F0} {F0}",
                  f"write nf_{code + 4}_{temp + 100}.raw inoise_spectrum"]
    return lines


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = re.findall(r"(?mi)^.*\berror\b.*$", done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        raise RuntimeError(f"{folder}: ngspice failed: {errors[:2]}")
    found = re.findall(r"(?m)^reading_ua = (\S+)$", done.stdout)
    if len(found) != 1:
        raise RuntimeError(f"{folder}: no IB_TEST reading")
    return float(found[0]) * 1e6


def process_record(name):
    fet, passives = PROCESSES[name]
    folder = OUT / name
    control = [".control", *reading_lines(), *(line for code in CODES for line in code_lines(code)), ".endc"]
    text = "\n".join([f"* trim table run at {name}", deck.models(fet, passives), ".param vdd=1.8", ".temp 27",
                      deck.cells(), deck.front_end(), *control, ".end"]) + "\n"
    reading = run(folder, text)
    spreads = {}
    for code in CODES:
        figures = []
        for temp in TEMPERATURES:
            plots = read_raw(folder / f"nf_{code + 4}_{temp + 100}.raw")
            figures.append(float(noise.nf_db_from_inoise(plots[0].vectors["inoise_spectrum"])[0]))
        spreads[code] = max(figures) - min(figures)
    return name, reading, spreads


def mismatch_reading(seed):
    control = [".control", *reading_lines(), ".endc"]
    text = "\n".join([f"* mismatch reading, seed {seed}", deck.models("tt", mismatch=True, seed=seed), ".param vdd=1.8",
                      ".temp 27", deck.cells(), deck.front_end(), *control, ".end"]) + "\n"
    return run(OUT / f"mismatch_{seed}", text)


def padded(table):
    """The pick in the decks reads exactly 8 codes and 7 edges, so repeat the last code above any reading."""
    codes, edges = list(table.codes), list(table.edges)
    while len(codes) < 8:
        edges.append(1000.0 + len(edges))
        codes.append(codes[-1])
    return trim.TrimTable(codes=codes, edges=edges)


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(process_record, PROCESSES))
        readings = list(pool.map(mismatch_reading, MISMATCH_SEEDS))
    sigma = statistics.stdev(readings)

    print(f"{'process':10} {'reading_ua':>10}  " + " ".join(f"{code:+6d}" for code in CODES))
    for name, reading, spreads in records:
        print(f"{name:10} {reading:10.3f}  " + " ".join(f"{spreads[code]:6.2f}" for code in CODES))
    print(f"mismatch sigma of the reading at tt: {sigma:.4f} uA from {len(readings)} samples")

    table, notes = trim.build_table(records, sigma)
    notes = [
        f"NF spread from {TEMPERATURES[0]} to {TEMPERATURES[-1]} C at 1.8 V, {len(TEMPERATURES)} temperatures a code "
        "(a coarse first-cut grid), schematic.",
        f"Reading sigma {sigma:.4f} uA from {len(readings)} mismatch samples at tt.",
        *notes,
        *(f"{name}: reading {reading:.3f} uA, spreads " + " ".join(f"{code:+d}:{spreads[code]:.2f}" for code in CODES)
          for name, reading, spreads in records),
        "Edges from 1000 uA up only pad the table to the 8 codes and 7 edges that the decks read.",
    ]
    trim.write_thresholds(TABLE, padded(table), notes, "tools/trim_table.py (make trim-table); do not edit, rerun it.")
    print(f"wrote {TABLE.relative_to(deck.ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, RawFileError, ValueError, KeyError) as error:
        sys.exit(f"trim-table: {error}")
