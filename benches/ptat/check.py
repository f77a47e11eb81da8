#!/usr/bin/env python3
"""Runs outputs.sp and ramp.sp of the PTAT block at the sign-off corners and prints the figures."""

import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ptat"
BLOCK = ROOT / "blocks" / "bukaro_ptat.spice"
RUNS = ROOT / "build" / "ptat" / "check"

# name, corners.lib section, temperature, supply
CORNERS = [
    ("tt", "tt", 27, 1.8),
    ("ss_hot", "ss_rhigh", 85, 1.62),
    ("ss_cold", "ss_rhigh", -40, 1.62),
    ("ff_cold", "ff_rlow", -40, 1.98),
]
RAMP_END = 10e-6


class CheckError(Exception):
    pass


def deck(template, section, temp, vsup, code, tsel=None, block=BLOCK, open_pins=False):
    text = (BENCH / template).read_text()
    text = re.sub(r"^\.lib corners\.lib tt$", f".lib {BENCH / 'corners.lib'} {section}", text, flags=re.M)
    text = re.sub(r"^\.include \.\./\.\./blocks/bukaro_ptat\.spice$", f".include {block}", text, flags=re.M)
    text = re.sub(r"^\.temp 27$", f".temp {temp}", text, flags=re.M)
    params = f".param vsup={vsup} code2={code[0]} code1={code[1]} code0={code[2]}"
    if tsel is not None:
        params += f" tsel={tsel}"
    text, count = re.subn(r"^\.param vsup=.*$", params, text, flags=re.M)
    if count != 1 or str(block) not in text:
        raise CheckError(f"{template} no longer has the lines this script rewrites")
    if open_pins:
        # An open pin sees only leakage, here 1 Tohm to VDD, which works against the pull-down.
        text = re.sub(r"^Vtrim(\d) trim\d 0 .*$", r"Vtrim\1 trim\1 open\1 0\nRtrim\1 open\1 vdd 1e12", text, flags=re.M)
    return text


def run(name, text):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, flags=re.I | re.M):
        raise CheckError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    return folder, log


def parse_outputs(log, name):
    figures = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) > 3 and words[0] == "tsel" and words[2] in ("current_ua", "margin_v"):
            for key, value in zip(words[3::2], words[4::2]):
                figures[(int(words[1]), words[2], key)] = float(value)
    if len(figures) != 24:
        raise CheckError(f"{name}: outputs.sp printed {len(figures)} of 24 figures")
    return figures


def settle(folder, name):
    data = np.loadtxt(folder / "ramp.txt", ndmin=2)
    time = data[:, 0]
    result = {}
    for column, key in ((1, "lna"), (3, "buf"), (5, "det"), (7, "test")):
        current = data[:, column]
        final = current[-1]
        if abs(final) < 1e-6:
            result[key] = (final, None)
            continue
        outside = np.flatnonzero(np.abs(current / final - 1) > 0.01)
        last = time[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(time) else time[0]
        if len(outside) and outside[-1] + 1 >= len(time):
            raise CheckError(f"{name}: {key} still moves at the end of the run")
        result[key] = (final, (last - RAMP_END) * 1e6)
    return result


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    block_text = BLOCK.read_text()
    patched, count = re.subn(r"^(XMstartup_inject) pb ", r"\1 startup_open ", block_text, flags=re.M)
    if count != 1:
        raise CheckError("no XMstartup_inject line with pb as its drain")
    open_block = RUNS / "bukaro_ptat_startup_open.spice"
    open_block.write_text(patched)

    jobs = {}
    for name, section, temp, vsup in CORNERS:
        for code in ("100", "000", "011", "111"):
            jobs[f"outputs_{name}_{code}"] = ("outputs", deck("outputs.sp", section, temp, vsup, code))
        for code, tsel in (("000", 0), ("011", 0), ("000", 1)):
            jobs[f"ramp_{name}_{code}_tsel{tsel}"] = ("ramp", deck("ramp.sp", section, temp, vsup, code, tsel))
        jobs[f"ramp_open_{name}"] = ("ramp", deck("ramp.sp", section, temp, vsup, "000", 0, block=open_block))
    for vsup in (1.62, 1.98):
        jobs[f"outputs_tt_{vsup}"] = ("outputs", deck("outputs.sp", "tt", 27, vsup, "000"))
    jobs["outputs_tt_openpins"] = ("outputs", deck("outputs.sp", "tt", 27, 1.8, "000", open_pins=True))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {pool.submit(run, name, text): (name, kind) for name, (kind, text) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            name, kind = futures[future]
            folder, log = future.result()
            results[name] = parse_outputs(log, name) if kind == "outputs" else settle(folder, name)

    print("Outputs at TSEL=0 (IB_DET at TSEL=1), uA, and the least saturation margin of the six output mirrors, V")
    print(f"{'corner':8s} {'code':>4s} {'IB_LNA':>7s} {'IB_BUF':>7s} {'IB_DET':>7s} {'IB_TEST':>7s} {'own':>6s} {'margin':>7s} {'worst':>11s}")
    worst_margin = (9.0, "")
    for name, *_ in CORNERS:
        for code in ("100", "000", "011"):
            f = results[f"outputs_{name}_{code}"]
            margins = {key: f[(0, "margin_v", key)] for key in ("lna_floor", "lna_steer", "buf_floor", "buf_steer", "test")}
            margins["det"] = f[(1, "margin_v", "det")]
            key = min(margins, key=margins.get)
            if margins[key] < worst_margin[0]:
                worst_margin = (margins[key], f"{name} code {code} {key}")
            print(f"{name:8s} {code:>4s} {f[(0, 'current_ua', 'lna')]:7.2f} {f[(0, 'current_ua', 'buf')]:7.2f} "
                  f"{f[(1, 'current_ua', 'det')]:7.2f} {f[(0, 'current_ua', 'test')]:7.2f} {f[(0, 'current_ua', 'own')]:6.1f} "
                  f"{margins[key]:7.3f} {key:>11s}")
    print(f"worst output margin: {worst_margin[0]:.3f} V at {worst_margin[1]}")
    low, high = (results[f"outputs_tt_{vsup}"][(0, "current_ua", "lna")] for vsup in (1.62, 1.98))
    print(f"supply at tt, code 000: IB_LNA {low:.2f} uA at 1.62 V, {high:.2f} uA at 1.98 V")
    print()
    print("Test mode, the output that is off, nA, and the code pins at VDD, uA per pin")
    print(f"{'corner':8s} {'IB_DET at TSEL=0':>17s} {'IB_TEST at TSEL=1':>18s} {'pull-down':>10s}")
    for name, *_ in CORNERS:
        f = results[f"outputs_{name}_000"]
        pins = results[f"outputs_{name}_111"][(0, "current_ua", "pull")] / 3
        print(f"{name:8s} {f[(0, 'current_ua', 'det')] * 1e3:17.3f} {f[(1, 'current_ua', 'test')] * 1e3:18.3f} {pins:10.3f}")
    pins_open = results["outputs_tt_openpins"][(0, "current_ua", "lna")]
    pins_low = results["outputs_tt_000"][(0, "current_ua", "lna")]
    print(f"open code pins at tt: IB_LNA {pins_open:.2f} uA against {pins_low:.2f} uA at code 000")
    print()
    print("Start-up, time after the end of the ramp to stay within 1 % of the value at 40 us, us")
    print(f"{'corner':8s} {'run':>14s} {'IB_LNA':>7s} {'IB_BUF':>7s} {'IB_DET':>7s} {'IB_TEST':>7s}")
    worst_settle = -9.0
    for name, *_ in CORNERS:
        for run_name, label in ((f"ramp_{name}_000_tsel0", "code 000"), (f"ramp_{name}_011_tsel0", "code 011"),
                                (f"ramp_{name}_000_tsel1", "code 000 TSEL"), (f"ramp_open_{name}", "start-up open")):
            r = results[run_name]
            cells = []
            for key in ("lna", "buf", "det", "test"):
                final, late = r[key]
                on = (key == "det") == run_name.endswith("tsel1")
                if not on:
                    cells.append(f"{'-':>7s}")
                elif late is None:
                    cells.append(f"{'off':>7s}")
                else:
                    cells.append(f"{late:7.2f}")
                    if "open" not in run_name:
                        worst_settle = max(worst_settle, late)
            print(f"{name:8s} {label:>14s} " + " ".join(cells))
    print(f"latest settling with the start-up branch: {worst_settle:.2f} us after the ramp")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, OSError, ValueError) as error:
        print(f"check.py: {error}", file=sys.stderr)
        sys.exit(1)
