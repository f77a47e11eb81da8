"""make crossings: the shortest benches once at the crossings that the configured corners leave out.

Runs through signoff sim where a configured corner carries the crossing, and as its own deck where
the passives move against the transistors, which no configured corner does.
"""
import csv
import io
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402

FIGURES = ("s21_db", "nf_db", "s11_db", "s22_db", "mu_min", "t_start_us", "det_error_db", "code")

# name, bench, corner, extra parameters
SIGNOFF_RUNS = [
    ("R1 DC blocks 1 nF", "startup", "ss_cold", {"board_cdc": "1n"}),
    ("R1 DC blocks 16 nF", "startup", "ss_cold", {"board_cdc": "16n"}),
    *((f"R1 DC blocks {value}", "startup", "ss_cold", {"board_cdc": value}) for value in ("100p", "110p", "120p", "150p", "220p", "470p")),
    *((f"supply ramp {value} us", "startup", corner, {"ramp_us": value}) for value in ("1", "100") for corner in ("ss_cold", "tt")),
    ("R7 code 011", "rf", "ss_cold", {"forced_code": "3"}),
    ("R7 code 100", "rf", "ss_cold", {"forced_code": "-4"}),
    *((f"ff 1.62 V 85 C", bench, "ff_cold", {"vdd": "1.62", "temp": "85"}) for bench in ("rf", "startup", "testmode")),
]

# name, kit transistor corner, passives, supply, temperature
OWN_RUNS = [
    ("ss, low passives, 1.62 V -40 C", "ss", "low", 1.62, -40),
    ("ss, low passives, 1.62 V 85 C", "ss", "low", 1.62, 85),
    ("ff, high passives, 1.98 V -40 C", "ff", "high", 1.98, -40),
    ("ff, high passives, 1.62 V 85 C", "ff", "high", 1.62, 85),
]
OWN_BENCHES = ("rf", "startup")
OUT = deck.ROOT / "build" / "crossings"
TABLE = OUT / "crossings.csv"


def figures(text):
    return {key: float(value) for key, value in re.findall(r"\b(\w+) ?= ?([-+0-9.eE]+)\b", text) if key in FIGURES}


def signoff_run(name, bench, corner, extra):
    command = ["signoff", "sim", "signoff/bukaro.toml", bench, "--corner", corner, "--samples", "0"]
    for key, value in extra.items():
        command += ["--at", f"{key}={value}"]
    done = subprocess.run(command, cwd=deck.ROOT, capture_output=True, text=True)
    line = next((line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}")), "")
    # signoff sim exits non-zero when a row is missed, which a crossing may well do
    if not line:
        raise RuntimeError(f"{' '.join(command)} gave no figures:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return name, bench, f"{corner} " + " ".join(f"{key}={value}" for key, value in extra.items()), figures(line.split(":", 1)[1])


def own_run(name, fet, passives, vdd, temp, bench):
    # The netlists are the ones that signoff sim simulated at tt, extracted where a block is drawn.
    signoff_run("netlists", bench, "tt", {})
    typical = deck.ROOT / "build" / "signoff" / f"bukaro.sim.{bench}" / "spec" / bench / "tt"
    text = (typical / "run.sp").read_text()
    start, end = text.index(".param MC_MM_SWITCH"), text.index(".temp 27")
    text = text[:start] + deck.models(fet, passives) + "\n" + f".temp {temp}" + text[end + len(".temp 27"):]
    text = re.sub(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
    folder = OUT / f"{fet}_{passives}_{vdd}_{temp}_{bench}".replace("-", "m")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((typical / "cells.spice").read_text())
    (folder / ".spiceinit").write_text((deck.ROOT / "build" / "signoff" / f"bukaro.sim.{bench}" / "spice" / ".spiceinit").read_text())
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^.*\berror\b", log):
        raise RuntimeError(f"{folder}: ngspice failed")
    if bench == "rf":
        post = subprocess.run([sys.executable, str(deck.BENCHES / "rf_post.py"), str(folder)], capture_output=True, text=True)
        if post.returncode != 0:
            raise RuntimeError(f"{folder}: {post.stderr}")
        log += post.stdout
    return name, bench, f"own deck {fet}, {passives} passives, {vdd} V, {temp} C", figures(log)


def main():
    rows = [signoff_run(*run) for run in SIGNOFF_RUNS]
    rows += [own_run(*run, bench) for run in OWN_RUNS for bench in OWN_BENCHES]
    print("| crossing | bench | run | figures |")
    print("|---|---|---|---|")
    table = io.StringIO()
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(["crossing", "bench", "run", "figure", "value"])
    for name, bench, where, found in rows:
        if not found:
            raise RuntimeError(f"{name} {bench}: no figures")
        shown = ", ".join(f"{key} {value:g}" for key, value in found.items())
        print(f"| {name} | {bench} | {where} | {shown} |")
        writer.writerows([name, bench, where, key, f"{value:g}"] for key, value in found.items())
    OUT.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(table.getvalue())
    print(f"wrote {TABLE.relative_to(deck.ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"crossings: {error}")
