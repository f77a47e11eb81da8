"""make datasheet: doc/datasheet.md and its plots from the last signoff run, the sweeps and the crossings."""
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import detector, noise, trim, values  # noqa: E402
from model import fit  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "bukaro"
SPEC = RUN / "spec"
CORE_SPEC = ROOT / "build" / "signoff" / "bukaro_core" / "spec"
SWEEPS = ROOT / "build" / "sweeps"
CROSSINGS = ROOT / "build" / "crossings" / "crossings.csv"
POWER_RUN = ROOT / "build" / "signoff" / "bukaro.sim.power" / "spec" / "values.csv"
DOC = ROOT / "doc"
OUTPUT = DOC / "datasheet.md"

TRIM_TEMPERATURES = (-40, -15, 10, 27, 55, 85)
# the trim bench's corners at 1.8 V, named by their process and passives
PROCESS_CORNERS = {"tt": "tt", "ss_hot": "ss, high R and C", "ff_cold": "ff, low R and C"}
POWER_SUPPLIES = (1.62, 1.8, 1.98)
POWER_TEMPERATURES = (-40, 27, 85)
STARTUP_LIMIT_US = 2.0

PINS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V, one supply"),
    ("RFIN", "RF in", "gate of M1, biased on core through Rb, DC-blocked on the board"),
    ("LSRC", "RF", "source of M1, to the board's degeneration inductor Ls"),
    ("LTANK", "RF", "cascode drain and follower gate, to the board's tank inductor Ld from VDD"),
    ("RFOUT", "RF out", "follower source, near 50 ohm, DC-blocked on the board"),
    ("TRIM2..TRIM0", "static", "PTAT slope code in two's complement (000 centre, 100 is -4, 011 is +3)"),
    ("TSEL", "static", "0 normal (ATB sources IB_TEST), 1 test (ATB carries the detector's hold node)"),
    ("ATB", "analog", "test bus, held at 0.9 V by the tester at TSEL=0, read by a 1 Mohm, 10 pF meter at TSEL=1"),
    ("PD", "static", "1 powers the macro down, 0 (or open) runs it"),
    ("IB_MIX", "bias out", "20 uA sink for the downconverter's mirror, free of the code, off at PD=1"),
]

# pad capacitance at 0 V, printed by the core configuration's pad bench
PAD_FIGURES = (("bukaro_pad_rf", "RFIN, LSRC, RFOUT", "rf_cap_ff"), ("bukaro_pad_tank", "LTANK", "tank_cap_ff"),
               ("bukaro_pad_io", "TRIM2..TRIM0, TSEL, PD", "io_cap_ff"), ("bukaro_pad_atb", "ATB", "atb_cap_ff"))
PAD_CORNERS = ("tt", "ss_cold", "ff_cold")

# rows shown corner by corner
POWER_DOWN_ROWS = ("standby", "standby_hot", "wakeup")
ESD_ROWS = ("esd_rfin", "esd_trim")


class DatasheetError(RuntimeError):
    pass


def fail(message):
    raise DatasheetError(message)


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


# the last signoff run, and that it ran this tree
def run_report():
    path = RUN / "report.json"
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} is missing: run `signoff run signoff/bukaro.toml` first")
    report = json.loads(path.read_text())
    changed = []
    for name, digest in report.get("inputs", {}).items():
        source = (ROOT / name).resolve()
        if not source.exists() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        fail(f"the last signoff run read other versions of {', '.join(changed[:4])}: run it again")
    return report


def limit_rows():
    rows = []
    for path, locked in (("signoff/bukaro.limits.toml", True), ("signoff/bukaro.toml", False)):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows.append({**spec, "locked": locked})
    return rows


def limit_text(spec):
    unit = f" {spec.get('unit', '')}".rstrip()
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def every_cell_drawn():
    config = tomllib.loads((ROOT / "signoff" / "bukaro.toml").read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    return set(config["library"]["cells"]) <= drawn


def netlist_words(figure):
    # signoff writes "configured" for the netlists that the configuration names
    if figure.netlist == "configured" and every_cell_drawn():
        return "extracted"
    return figure.netlist


def results_table(figures, rows, locked, stretch=False):
    lines = ["| row | limit | tt | worst | worst at | netlist |", "|---|---|---|---|---|---|"]
    for spec in rows:
        if spec["locked"] != locked or bool(spec.get("stretch")) != stretch or spec.get("samples"):
            continue
        bound = "min" if "min" in spec else "max"
        try:
            typical, worst = values.typical_and_worst(figures, spec["name"], bound)
        except values.ValuesError:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | not run | | | |")
            continue
        shown = f"{typical.value:.4g}" if typical else ""
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {shown} | {worst.value:.4g} | {worst.where} | "
                     f"{netlist_words(worst)} |")
    return "\n".join(lines)


def mismatch_table(figures, rows):
    lines = ["| row | limit | samples | least | greatest |", "|---|---|---|---|---|"]
    for spec in rows:
        if not spec.get("samples"):
            continue
        found = values.of_row(figures, spec["name"])
        numbers = [figure.value for figure in found]
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {len(found)} | {min(numbers):.4g} | "
                     f"{max(numbers):.4g} |")
    return "\n".join(lines)


def corner_table(figures, rows, names):
    """One line for each corner and setting of the named rows, in the order the run gave them."""
    lines = ["| row | limit | where | figure | netlist |", "|---|---|---|---|---|"]
    for spec in rows:
        if spec["name"] not in names or spec.get("samples"):
            continue
        unit = f" {spec.get('unit', '')}".rstrip()
        try:
            found = values.of_row(figures, spec["name"])
        except values.ValuesError:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | not run | | |")
            continue
        for figure in found:
            lines.append(f"| {spec['name']} | {limit_text(spec)} | {figure.where} | {figure.value:.4g}{unit} | "
                         f"{netlist_words(figure)} |")
    return "\n".join(lines)


def pad_table():
    """Each pad cell's capacitance at 0 V and each corner, from the last core configuration run."""
    found = {}
    for corner in PAD_CORNERS:
        path = CORE_SPEC / "pad_cap" / corner / "run.log"
        try:
            text = path.read_text()
        except OSError:
            fail(f"{path.relative_to(ROOT)} is missing: run `signoff run signoff/bukaro_core.toml` first")
        for _, _, name in PAD_FIGURES:
            match = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
            if len(match) != 1:
                fail(f"{path.relative_to(ROOT)}: expected one '{name} = ...' line, found {len(match)}")
            found[(name, corner)] = float(match[0])
    lines = ["| cell | pins | " + " | ".join(PAD_CORNERS) + " |", "|---|---|" + "---|" * len(PAD_CORNERS)]
    for cell, pins, name in PAD_FIGURES:
        lines.append(f"| {cell} | {pins} | " + " | ".join(f"{found[(name, corner)]:.0f} fF" for corner in PAD_CORNERS) + " |")
    return "\n".join(lines)


# power over supply and temperature at tt
def power_table():
    command = ["signoff", "sim", "signoff/bukaro.toml", "power", "--corner", "tt", "--samples", "0",
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in POWER_SUPPLIES),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in POWER_TEMPERATURES)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not POWER_RUN.exists() or "row power" not in done.stdout:
        fail(f"{' '.join(command)} gave no power figures:\n{done.stdout[-600:]}{done.stderr[-600:]}")
    found = {}
    for figure in values.of_row(values.load(POWER_RUN), "power"):
        settings = dict(re.findall(r"(\w+)=([-0-9.]+)", figure.where))
        found[(float(settings["vdd"]), float(settings["temp"]))] = figure
    header = "| supply | " + " | ".join(f"{temp} C" for temp in POWER_TEMPERATURES) + " |"
    lines = [header, "|---|" + "---|" * len(POWER_TEMPERATURES)]
    for vdd in POWER_SUPPLIES:
        try:
            cells = [f"{found[(vdd, float(temp))].value:.1f}" for temp in POWER_TEMPERATURES]
        except KeyError:
            fail(f"power at {vdd} V is missing from {POWER_RUN.relative_to(ROOT)}")
        lines.append(f"| {vdd:g} V | " + " | ".join(cells) + " |")
    netlist = netlist_words(next(iter(found.values())))
    return "\n".join(lines), " ".join(command), netlist


# trim table and NF against temperature
def trim_section():
    table = trim.load_thresholds(ROOT / "data" / "trim_thresholds.spice")
    lines = ["| IB_TEST reading at 27 C, 1.8 V | code | TRIM2..0 |", "|---|---|---|"]
    bounds = [None, *table.edges, None]
    for index, code in enumerate(table.codes):
        low, high = bounds[index], bounds[index + 1]
        if low is not None and low >= 1000:
            continue
        span = (f"below {high:.3f} uA" if low is None else
                f"{low:.3f} uA and above" if high is None or high >= 1000 else f"{low:.3f} to {high:.3f} uA")
        bits = "".join(str(bit) for bit in trim.code_bits(code))
        lines.append(f"| {span} | {code:+d} | {bits} |")
    return "\n".join(lines)


def nf_curves(corner):
    folder = SPEC / "trim" / f"{corner}_vdd_1.8"
    curves = {}
    for label in ("picked", "000"):
        curve = []
        for temp in TRIM_TEMPERATURES:
            path = folder / f"trim_{label}_{temp + 100}.raw"
            try:
                inoise = read_raw(path)[0].vectors["inoise_spectrum"]
            except (OSError, RawFileError, KeyError, IndexError) as error:
                fail(f"{path.relative_to(ROOT)}: {error}")
            curve.append(float(noise.nf_db_from_inoise(inoise)[0]))
        curves[label] = curve
    return curves


def plot_nf_trim():
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    spreads = []
    for (corner, name), color in zip(PROCESS_CORNERS.items(), ("tab:blue", "tab:red", "tab:green")):
        curves = nf_curves(corner)
        axis.plot(TRIM_TEMPERATURES, curves["picked"], "o-", color=color, label=f"{name}, picked code")
        axis.plot(TRIM_TEMPERATURES, curves["000"], "s--", color=color, label=f"{name}, code 000")
        spreads.append((name, max(curves["picked"]) - min(curves["picked"]),
                        max(curves["000"]) - min(curves["000"])))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("NF at 401.635 MHz (dB)")
    axis.set_title("NF against temperature, 1.8 V, before (000) and after trim")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_nf_trim.png")
    plt.close(figure)
    return spreads


def plot_startup():
    path = SPEC / "startup" / "ss_cold" / "startup_wave.raw"
    try:
        plot = read_raw(path)[0]
        time = np.real(plot.vectors["time"])
        supply = np.real(plot.vectors["v(vboard)"])
        # ngspice names a vector made from a branch current as a current, i(ls_current)
        ls_current = np.real(plot.vectors.get("ls_current", plot.vectors.get("i(ls_current)")))
        rest_current = np.real(plot.vectors.get("rest_current", plot.vectors.get("i(rest_current)")))
    except (OSError, RawFileError, KeyError, IndexError) as error:
        fail(f"{path.relative_to(ROOT)}: {error}")
    if ls_current.ndim == 0 or rest_current.ndim == 0:
        fail(f"{path.relative_to(ROOT)}: the start-up currents are missing")
    figure, current_axis = plt.subplots(figsize=(8, 5), dpi=100)
    current_axis.plot(time * 1e6, ls_current * 1e3, label="M1 (current in Ls)")
    current_axis.plot(time * 1e6, rest_current * 1e3, label="rest of the supply current")
    current_axis.set_xlabel("time (us)")
    current_axis.set_ylabel("current (mA)")
    supply_axis = current_axis.twinx()
    supply_axis.plot(time * 1e6, supply, color="gray", linestyle=":", label="board supply")
    supply_axis.set_ylabel("board supply (V)")
    current_axis.set_title("Start-up at ss_cold (1.62 V, -40 C), 10 us supply ramp")
    current_axis.grid(True, alpha=0.3)
    handles = current_axis.get_legend_handles_labels()[0] + supply_axis.get_legend_handles_labels()[0]
    current_axis.legend(handles, [handle.get_label() for handle in handles], fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_startup.png")
    plt.close(figure)


def plot_detector():
    curve = detector.load_curve(ROOT / "data" / "detector_cal.spice")
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for temp, dv_mv, amp_mv in zip(curve.temps, curve.dv_mv, curve.amp_mv):
        axis.loglog(amp_mv, dv_mv, "o-", label=f"{temp:g} C")
    axis.set_xlabel("tone amplitude at RFOUT (mV)")
    axis.set_ylabel("ATB step, tone on minus off (mV)")
    axis.set_title("Detector step against tone amplitude (tt, 1.8 V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_detector.png")
    plt.close(figure)


# application conditions from the crossings
def crossings():
    if not CROSSINGS.exists():
        fail(f"{CROSSINGS.relative_to(ROOT)} is missing: run `make crossings` first")
    with open(CROSSINGS, newline="") as handle:
        records = list(csv.DictReader(handle))
    dc_blocks, ramps = [], []
    for record in records:
        if record["figure"] != "t_start_us":
            continue
        block = re.search(r"board_cdc=(\S+)", record["run"])
        ramp = re.search(r"ramp_us=(\S+)", record["run"])
        if block:
            dc_blocks.append((spice_number(block[1]), float(record["value"])))
        if ramp:
            ramps.append((record["run"].split()[0], float(ramp[1]), float(record["value"])))
    if not dc_blocks or not ramps:
        fail(f"{CROSSINGS.relative_to(ROOT)} has no DC block or supply ramp runs")
    return sorted(dc_blocks), sorted(ramps)


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def application_section():
    dc_blocks, ramps = crossings()
    met = [capacitance for capacitance, start in dc_blocks if start <= STARTUP_LIMIT_US]
    missed = [capacitance for capacitance, start in dc_blocks if start > STARTUP_LIMIT_US]
    largest = max((capacitance for capacitance in met if not missed or capacitance < min(missed)), default=0)
    slowest_missed = max((ramp_us for _, ramp_us, start in ramps if start > STARTUP_LIMIT_US), default=None)
    lines = ["| input DC block | start-up at ss_cold |", "|---|---|"]
    for capacitance, start in dc_blocks:
        shown = "none within 20 us" if start >= 99 else f"{start:.2f} us"
        lines.append(f"| {capacitance * 1e12:g} pF | {shown} |")
    ramp_lines = ["| supply ramp | corner | start-up after the ramp |", "|---|---|---|"]
    for corner, ramp_us, start in ramps:
        shown = "settled before the ramp ends" if start == 0 else f"{start:.2f} us"
        ramp_lines.append(f"| {ramp_us:g} us | {corner} | {shown} |")
    text = [
        f"The bias of M1's gate charges the input DC block through Rb, so start-up slows as that block "
        f"grows. Start-up within {STARTUP_LIMIT_US:g} us at ss_cold holds up to {largest * 1e12:g} pF"
        + (f" and is missed from {min(missed) * 1e12:g} pF." if missed else "."),
        f"The input DC block must be {largest * 1e12:g} pF or less. The output DC block takes no part in start-up.",
        "",
        "\n".join(lines),
        "",
        "Start-up is counted from the end of the supply ramp. The specification's row is taken after a 10 us ramp"
        + (f", and a ramp of {slowest_missed:g} us misses the {STARTUP_LIMIT_US:g} us limit, so the supply must ramp in "
           f"10 us or more." if slowest_missed is not None else ", and every ramp below meets the limit."),
        "",
        "\n".join(ramp_lines),
    ]
    return "\n".join(text)


def sweeps_section():
    path = SWEEPS / "summary.csv"
    if not path.exists():
        fail(f"{path.relative_to(ROOT)} is missing: run `make sweeps` first")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        fail(f"{path.relative_to(ROOT)} has no corners")
    try:
        iip3 = ["| corner | code | IIP3 | fundamental and IM3 slopes | gain |", "|---|---|---|---|---|"]
        band = ["| corner | S21 | worst S11 | worst S22 | NF | least mu |", "|---|---|---|---|---|---|"]
        for record in records:
            number = {key: float(value) for key, value in record.items() if key not in ("corner", "code")}
            bits = "".join(str(bit) for bit in trim.code_bits(int(record["code"])))
            if np.isfinite(number["iip3_iip3_dbm"]):
                iip3.append(f"| {record['corner']} | {bits} | {number['iip3_iip3_dbm']:.1f} dBm | "
                            f"{number['iip3_fundamental_slope']:.2f} and {number['iip3_im3_slope']:.2f} | "
                            f"{number['iip3_gain_db']:.1f} dB |")
            else:
                iip3.append(f"| {record['corner']} | {bits} | not measured, the two-tone run failed "
                            f"(`doc/sweeps.md`) | | |")
            band.append(f"| {record['corner']} | {number['band_s21_min_db']:.1f} to {number['band_s21_max_db']:.1f} dB | "
                        f"{number['band_s11_max_db']:.1f} dB | {number['band_s22_max_db']:.1f} dB | "
                        f"{number['band_nf_min_db']:.2f} to {number['band_nf_max_db']:.2f} dB | {number['band_mu_min']:.3f} |")
    except (KeyError, ValueError) as error:
        fail(f"{path.relative_to(ROOT)}: {error}")
    return "\n".join([
        "Two tones 1 MHz apart at 401.635 MHz, from a power sweep whose fundamental and third-order",
        "lines are fitted with slopes 1 and 3 (`make sweeps`, on the same netlists as the rows):",
        "",
        *iip3,
        "",
        "Over the band from 354.2 to 462.5 MHz (`make sweeps`). The specification's limits apply at",
        "401.635 MHz only.",
        "",
        *band,
        "",
        "![S-parameters over the band](sparams_band.png)",
        "",
        "![S-parameters from 10 MHz to 3 GHz](sparams_wide.png)",
        "",
        "A Touchstone file of each corner (`make sparams`) is written under `build/sparams/`.",
    ])


def write(report):
    figures = values.load(SPEC / "values.csv")
    rows = limit_rows()
    try:
        board = fit.read_package()
    except fit.FitError as error:
        fail(str(error))
    power, power_command, power_netlist = power_table()
    spreads = plot_nf_trim()
    plot_startup()
    plot_detector()
    commit = git("rev-parse", "--short", "HEAD")
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    spread_lines = ["| process and passives | spread after trim | spread with code 000 |", "|---|---|---|"]
    spread_lines += [f"| {corner} | {after:.3f} dB | {before:.3f} dB |" for corner, after, before in spreads]

    text = f"""# Bukaro datasheet

Generated by `tools/datasheet.py` (`make datasheet`) at commit {commit}{dirty}. Do not edit it;
run the generator again. The figures come from the last `signoff run signoff/bukaro.toml` in this tree
(verdict {report['verdict']}; its inputs were checked against the files here), from `make sweeps` and
from `make crossings`, each named where it is used.

Bukaro is a 401.635 MHz low-noise amplifier hard macro on SKY130 at 1.8 V for a satellite
data-collection receiver. An inductively degenerated cascode is biased by a PTAT current whose slope
is trimmed by a 3-bit code, so its noise figure stays nearly flat from -40 to 85 C. A source follower
drives the 50 ohm output, a self-cascode PTAT reference with start-up sets the bias, and an envelope
detector reads the gain on an analog test bus. Every pin has a drawn pad with ESD diodes, a rail
clamp sits between VDD and VSS, and the PD pin powers the macro down.

![core layout](bukaro_core.png)

## Pins

| pin | kind | use |
|---|---|---|
""" + "\n".join(f"| {pin} | {kind} | {use} |" for pin, kind, use in PINS) + f"""

TRIM2..TRIM0, TSEL and PD are static pins with on-core pull-downs, so an open pin reads 0. Every pin
but IB_MIX has a bond pad with ESD diodes on the core, and a rail clamp sits between VDD and VSS.
IB_MIX stays on the die for the downconverter and has no pad.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| frequency | 401.635 MHz (band 354.2 to 462.5 MHz recorded) |
| source and load | 50 ohm, through 100 pF DC blocks |
| board inductors | Lg {board['lg'] * 1e9:g} nH, Ls {board['ls'] * 1e9:g} nH, Ld {board['ld'] * 1e9:g} nH, each Q = {board['qind']:g} at 401.635 MHz |
| bond wires | {board['lbond'] * 1e9:g} nH and {board['rbond']:g} ohm on every pin; the pads are drawn on the core |

The rows are judged at four corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss,
1.62 V, -40 C), both with high resistors and capacitors, and ff_cold (ff, 1.98 V, -40 C) with low
ones. Every figure is taken with the code that the production trim picks at that corner.

## Performance

The specification's rows at tt and at their worst corner, from the last signoff run. The netlist
column says whether the blocks were simulated from their extraction or in part from a schematic.

{results_table(figures, rows, locked=True)}

Stretch rows of the specification (printed, no limit binds):

{results_table(figures, rows, locked=True, stretch=True)}

The project's own rows:

{results_table(figures, rows, locked=False)}

Fixed-seed mismatch samples at tt:

{mismatch_table(figures, rows)}

## Power

Supply power at tt with test mode off and the picked code, in mW (`{power_command}`, {power_netlist}).
The bias is PTAT by design, so the power rises with temperature; the specification's limit of 18 mW
applies at tt and 27 C.

{power}

## Power-down

PD = 1 holds the PTAT reference off and pulls every mirror's gate to VSS, so the supply carries
leakage only. When PD falls, a one-shot from its edge closes a switch from the LNA's mirror to RFIN,
so the input DC block recharges faster than through Rb alone. Standby current is read from VDD
after a supply ramp taken with PD high, and wake-up is counted from PD's falling edge until M1's
current stays within 1 % of its final value, from the same signoff run. Wake-up misses its 2 us at
tt, ss_hot and ss_cold, because the PTAT's own recovery and the mirror's 100 uA into the DC block
add up, and the row is listed as open in `signoff/pending`.

{corner_table(figures, rows, POWER_DOWN_ROWS)}

## Trim

The tester trims each die once at 27 C and 1.8 V. With TSEL = 0 it holds ATB at 0.9 V and reads the
current IB_TEST that flows into it, then sets TRIM2..TRIM0 from the table below
(`data/trim_thresholds.spice`, written by `make trim-table`). Code 000 is the untrimmed setting.

{trim_section()}

![NF against temperature](datasheet_nf_trim.png)

NF spread from -40 to 85 C at 1.8 V, from the trim bench of the same signoff run:

{chr(10).join(spread_lines)}

## Test mode

With TSEL = 1 and a -35 dBm tone at RFIN, the detector's hold node is on ATB. The step in the ATB
reading between tone on and tone off gives the tone's amplitude at RFOUT through the curve in
`data/detector_cal.spice` (made at tt, 1.8 V, on the detector's extraction), and so the gain.

![detector step](datasheet_detector.png)

## ESD

An HBM source (100 pF through 1.5 kohm and 7.5 uH) discharges into one pin with VSS grounded and
every other pin open, in both polarities, with the kit's diode and MOS models. The figure is the
peak voltage left across the gates behind that pin: RFIN to VSS and to LSRC at 1 kV, and the core
side of TRIM0's resistor to VSS at 2 kV. The kit's models have no snapback or thermal failure, so
these runs show the current path and the voltage that it leaves, not that the devices survive.

{corner_table(figures, rows, ESD_ROWS)}

Each pad cell's capacitance from its pin to every other port at 0 V and 401.635 MHz, on the
extraction (the pad bench of `signoff run signoff/bukaro_core.toml`). The RF pad's row holds it at
450 fF or less; in operation both diodes of an RF pin are reverse biased, so the pin sees less.

{pad_table()}

## Application conditions

{application_section()}

![start-up at ss_cold](datasheet_startup.png)

## Sweeps

{sweeps_section()}
"""
    OUTPUT.write_text(text)


def main():
    try:
        write(run_report())
    except (DatasheetError, values.ValuesError, trim.TrimFileError, detector.DetectorCurveError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
