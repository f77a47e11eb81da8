"""Model bench: fit model/bukaro.va to the transistors at one corner, then run it against them."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from meas import sparam, tones  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402
from model import fit  # noqa: E402

F0 = 401.635e6
FIT_FREQUENCIES = F0 * np.array([0.8, 0.9, 1.0, 1.1, 1.2])
PERIOD = 1 / F0

# large-signal run of the transistors: available power at port 1, and the window of 16 periods
# that follows 24 periods of settling. Each stage's cubic term is fitted over the levels at which that
# stage is still within 1 dB of its small-signal gain (and never fewer than the three lowest), since
# the follower then clips and a cubic no longer describes it. The model's compression is compared
# with the transistors' at COMPRESSION_DBM.
LARGE_DBM = (-40, -35, -30, -26, -23, -20)
WEAK_DB = 1.0
COMPRESSION_DBM = -23
LARGE_START, LARGE_STOP = 24 * PERIOD, 40 * PERIOD
LARGE_NODES = ("v(rfin)", "v(lsrc)", "v(ltank)", "v(rfout)", "v(p2)")

# two-tone run of the model: one tone each side of f0, the IM3 products further out
TONE_SPACING = 5e6
TONE_DBM = -50
TWO_TONE_START, TWO_TONE_STOP = 100e-9, 1.1e-6

# The bare core's pins reach the fixture's sources through 1 uF, and LSRC and LTANK find their
# DC paths through 1 mH with the board's DC resistance, so the core sits at its own operating point.
FIXTURE = """
* bare core on AC fixtures, supplies through the package's bond wires
Lfix_vdd vboard fix_vdd_bond {lbond}
Rfix_vdd fix_vdd_bond fix_vdd {rbond}
Lfix_vss 0 fix_vss_bond {lbond}
Rfix_vss fix_vss_bond fix_vss {rbond}
Xfix fix_vdd fix_vss fix_rfin fix_lsrc fix_ltank fix_rfout trim2 trim1 trim0 tsel fix_atb pd fix_ib_mix bukaro
Vfix_atb fix_atb_force 0 {{0.9*atb_hold}}
Rfix_atb fix_atb_force fix_atb {{atb_hold > 0.5 ? 1m : 1meg}}
Cfix_meter fix_atb 0 10p
Xfix_mix_load fix_ib_mix fix_ib_mix 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vfix_rfin fix_rfin_drive 0 dc 0 ac 0
Cfix_rfin fix_rfin_drive fix_rfin 1u
Vfix_lsrc fix_lsrc_drive 0 dc 0 ac 0
Cfix_lsrc fix_lsrc_drive fix_lsrc 1u
Lfeed_lsrc fix_lsrc feed_lsrc_l 1m
Rfeed_lsrc feed_lsrc_l feed_lsrc_r {lsrc_ohms} tc1={tc1}
Vfeed_lsrc feed_lsrc_r 0 0
Vfix_ltank fix_ltank_drive 0 dc 0 ac 0
Cfix_ltank fix_ltank_drive fix_ltank 1u
Lfeed_ltank fix_ltank feed_ltank_l 1m
Rfeed_ltank feed_ltank_l feed_ltank_r {ltank_ohms} tc1={tc1}
Vfeed_ltank feed_ltank_r vboard 0
Vfix_rfout fix_rfout_drive 0 dc 0 ac 0
Cfix_rfout fix_rfout_drive fix_rfout 1u
"""

PORT_TONE = "Vport1 src1 0 dc 0 ac 1 sin(0 {amp} 401.635e6)"


class BenchError(Exception):
    pass


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text + "\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    errors = re.findall(r"(?mi)^.*\berror\b.*$", run.stdout + run.stderr)
    if run.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({run.returncode}): {errors[:2]}")
    return run.stdout


def echoed(stdout, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", stdout)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = ...' line, found {len(found)}")
    return found[0]


def vector(plot, name, path):
    for key in (name.lower(), re.sub(r"^i\((\w+)\)$", r"\1#branch", name.lower())):
        if key in plot.vectors:
            return np.asarray(plot.vectors[key])
    raise BenchError(f"{path}: no vector {name} (found {', '.join(plot.vectors)})")


def read_plot(path):
    try:
        plots = read_raw(path)
    except RawFileError as error:
        raise BenchError(str(error)) from None
    if len(plots) != 1:
        raise BenchError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]


def headers():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


# ---------------------------------------------------------------- transistors, small signal

def small_signal_deck(board):
    ohms = 2 * np.pi * board["f0"] / board["qind"]
    fixture = FIXTURE.format(lbond=board["lbond"], rbond=board["rbond"], tc1=board["tc1"],
                             lsrc_ohms=board["rbond"] + ohms * board["ls"],
                             ltank_ohms=board["rbond"] + ohms * board["ld"])
    pins = [f"v(fix_{pin})" for pin in fit.TERMINALS]
    currents = [f"i(vfix_{pin})" for pin in fit.TERMINALS] + ["i(vfeed_lsrc)", "i(vfeed_ltank)"]
    sweep = f"ac lin {len(FIT_FREQUENCIES)} {FIT_FREQUENCIES[0]:.6e} {FIT_FREQUENCIES[-1]:.6e}"
    control = [".control", deck.trim_pick(), "", "* application circuit, each port driven in turn",
               f"ac lin 1 {F0} {F0}", "write app_1.raw v(p1) v(p2)",
               "alter @vport1[acmag] = 0", "alter @vport2[acmag] = 1",
               f"ac lin 1 {F0} {F0}", "write app_2.raw v(p1) v(p2)", "alter @vport2[acmag] = 0",
               "", "* bare core, each pin driven in turn"]
    for pin in fit.TERMINALS:
        control += [f"alter @vfix_{pin}[acmag] = 1", sweep,
                    f"write core_{pin}.raw {' '.join(pins + currents)}", f"alter @vfix_{pin}[acmag] = 0"]
    control += ['echo "code = $picked_code"', ".endc"]
    return "\n".join(["* model bench: application circuit and bare core, small signal", *headers(),
                      deck.front_end(), fixture, *control, ".end"])


def transistor_sparameters(folder):
    drives = []
    for port in (1, 2):
        path = folder / f"app_{port}.raw"
        plot = read_plot(path)
        drives.append([vector(plot, name, path)[0] for name in ("v(p1)", "v(p2)")])
    return sparam.from_port_voltages(*drives[0], *drives[1])


def core_admittance(folder):
    voltages, currents = [], []
    for pin in fit.TERMINALS:
        path = folder / f"core_{pin}.raw"
        plot = read_plot(path)
        frequency = np.real(vector(plot, "frequency", path))
        if not np.allclose(frequency, FIT_FREQUENCIES, rtol=1e-6):
            raise BenchError(f"{path}: frequencies {frequency} are not the fit's")
        volts = [vector(plot, f"v(fix_{name})", path) for name in fit.TERMINALS]
        # current into each core pin: from its drive, less what leaves through its DC feed
        amps = [-vector(plot, f"i(vfix_{name})", path) for name in fit.TERMINALS]
        amps[fit.LSRC] = amps[fit.LSRC] - vector(plot, "i(vfeed_lsrc)", path)
        amps[fit.LTANK] = amps[fit.LTANK] - vector(plot, "i(vfeed_ltank)", path)
        voltages.append(volts)
        currents.append(amps)
    return fit.admittance(voltages, currents)


# ---------------------------------------------------------------- transistors, large signal

def large_signal_deck():
    front = deck.front_end()
    if "Vport1 src1 0 dc 0 ac 1\n" not in front:
        raise BenchError("the front end has no port 1 source to put the tone on")
    front = front.replace("Vport1 src1 0 dc 0 ac 1\n", PORT_TONE + "\n")
    control = [".control", deck.trim_pick(), "", f"save {' '.join(LARGE_NODES)}"]
    for index, level in enumerate(LARGE_DBM):
        control += [f"alterparam pin_dbm = {level}", "reset",
                    f"tran 20p {LARGE_STOP + 0.1e-9:.6e} 0 20p", f"write large_{index}.raw {' '.join(LARGE_NODES)}"]
    control += ['echo "code = $picked_code"', ".endc"]
    return "\n".join(["* model bench: application circuit, one tone at port 1", *headers(),
                      ".param pin_dbm = -40", ".param amp = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}",
                      front, *control, ".end"])


def large_signal(folder):
    """Fundamental phasors at each tone level, by node."""
    harmonics = F0 * np.arange(1, 6)
    result = []
    for index, _ in enumerate(LARGE_DBM):
        path = folder / f"large_{index}.raw"
        plot = read_plot(path)
        time = np.real(vector(plot, "time", path))
        try:
            result.append({node: tones.phasors(time, np.real(vector(plot, node, path)), harmonics,
                                               LARGE_START, LARGE_STOP)[0] for node in LARGE_NODES})
        except tones.ToneError as error:
            raise BenchError(f"{path}: {error}") from None
    return result


def weak_levels(gains):
    """Indices of the levels within WEAK_DB of the lowest level's gain, at least the three lowest."""
    drop = 20 * np.log10(np.abs(gains[0]) / np.abs(gains))
    chosen = [index for index, value in enumerate(drop) if value <= WEAK_DB]
    return sorted(set(chosen) | {0, 1, 2})


def cubic_terms(core, phasors):
    """Cubic terms of M1 and the follower from the stage gains at the weakly compressed levels."""
    vgs = np.array([level["v(rfin)"] - level["v(lsrc)"] for level in phasors])
    tank = np.array([level["v(ltank)"] for level in phasors])
    out = np.array([level["v(rfout)"] for level in phasors])
    # The follower's control is V(ltank) - V(rfout) gout / gm, as in the model.
    control = tank - out * core["gout_follower"] / core["gm_follower"]
    terms = []
    for amplitude, gain in ((vgs, tank / vgs), (control, out / control)):
        chosen = weak_levels(gain)
        terms.append((fit.fit_cubic(amplitude[chosen], gain[chosen]), LARGE_DBM[max(chosen)]))
    return terms


# ---------------------------------------------------------------- the model

def model_deck(card, temp):
    f1, f2 = F0 - TONE_SPACING / 2, F0 + TONE_SPACING / 2
    amp = np.sqrt(8 * 50 * 1e-3 * 10 ** (TONE_DBM / 10))
    small = np.sqrt(8 * 50 * 1e-3 * 10 ** (LARGE_DBM[0] / 10))
    single = np.sqrt(8 * 50 * 1e-3 * 10 ** (COMPRESSION_DBM / 10))
    control = [
        ".control",
        "* S-parameters, each port driven in turn",
        f"ac lin 1 {F0} {F0}", "write model_1.raw v(p1) v(p2)",
        "alter @vport1[acmag] = 0", "alter @vport2[acmag] = 1",
        f"ac lin 1 {F0} {F0}", "write model_2.raw v(p1) v(p2)",
        "",
        "* two tones",
        f"alterparam tone1 = {amp:.9g}", f"alterparam tone2 = {amp:.9g}", "reset",
        f"tran 10p {TWO_TONE_STOP:.6e} 0 10p", "write model_tones.raw v(p2)",
        "",
        "* one tone at f0, small and where the compression is compared",
        "alterparam tone2 = 0", f"alterparam tone1_freq = {F0:.6e}",
    ]
    for level, value in (("small", small), ("large", single)):
        control += [f"alterparam tone1 = {value:.9g}", "reset",
                    f"tran 10p {LARGE_STOP + 0.1e-9:.6e} 0 10p", f"write model_{level}.raw v(p2)"]
    return "\n".join([
        "* model bench: the compiled model between 50 ohm ports",
        f".temp {temp}",
        f".param tone1 = 0 tone2 = 0 tone1_freq = {f1:.6e}",
        "Vport1 src1 tone 0 ac 1 sin(0 {tone1} {tone1_freq})",
        f"Vtone2 tone 0 0 sin(0 {{tone2}} {f2:.6e})",
        "Rport1 src1 p1 50",
        "Vport2 src2 0 0 ac 0",
        "Rport2 src2 p2 50",
        "Nbukaro p1 p2 0 bukaro_fit",
        card,
        *control,
        ".endc",
        ".end",
    ])


def model_figures(folder):
    drives = []
    for port in (1, 2):
        path = folder / f"model_{port}.raw"
        plot = read_plot(path)
        drives.append([vector(plot, name, path)[0] for name in ("v(p1)", "v(p2)")])
    s = sparam.from_port_voltages(*drives[0], *drives[1])

    f1, f2 = F0 - TONE_SPACING / 2, F0 + TONE_SPACING / 2
    path = folder / "model_tones.raw"
    plot = read_plot(path)
    time = np.real(vector(plot, "time", path))
    near = [f1, f2, 2 * f1 - f2, 2 * f2 - f1, 3 * f1 - 2 * f2, 3 * f2 - 2 * f1]
    far = [3 * f1, 2 * f1 + f2, f1 + 2 * f2, 3 * f2]
    try:
        amplitudes = np.abs(tones.phasors(time, np.real(vector(plot, "v(p2)", path)), near + far,
                                          TWO_TONE_START, TWO_TONE_STOP))
    except tones.ToneError as error:
        raise BenchError(f"{path}: {error}") from None
    intercepts = [tones.iip3_dbm(TONE_DBM, amplitudes[0], amplitudes[2]),
                  tones.iip3_dbm(TONE_DBM, amplitudes[1], amplitudes[3])]
    return s, min(intercepts)


def model_compression(folder):
    gains = []
    for level, power in (("small", LARGE_DBM[0]), ("large", COMPRESSION_DBM)):
        path = folder / f"model_{level}.raw"
        plot = read_plot(path)
        time = np.real(vector(plot, "time", path))
        fundamental = tones.phasors(time, np.real(vector(plot, "v(p2)", path)), F0 * np.arange(1, 4),
                                    LARGE_START, LARGE_STOP)[0]
        gains.append(tones.load_dbm(fundamental) - power)
    return gains[0] - gains[1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    board = fit.read_package()

    stdout = run_ngspice(folder, "small", small_signal_deck(board))
    code = echoed(stdout, "code")
    transistors = transistor_sparameters(folder)
    measured = core_admittance(folder)
    core, misfit = fit.fit_core(FIT_FREQUENCIES, measured)
    # the measured core inside the package must give back the application circuit's own S21
    middle = int(np.argmin(np.abs(FIT_FREQUENCIES - F0)))
    rebuilt = fit.two_port(board, measured[middle], F0, temp)

    stdout = run_ngspice(folder, "large", large_signal_deck())
    if echoed(stdout, "code") != code:
        raise BenchError("the two transistor runs picked different codes")
    phasors = large_signal(folder)
    (cubic_m1, top_m1), (cubic_follower, top_follower) = cubic_terms(core, phasors)
    transistor_gains = [tones.load_dbm(level["v(p2)"]) - power for level, power in zip(phasors, LARGE_DBM)]

    card = fit.model_card("bukaro_fit", board, core, cubic_m1, cubic_follower)
    (folder / "bukaro_fit.model").write_text(card + "\n")
    run_ngspice(folder, "model", model_deck(card, temp))
    s_model, iip3 = model_figures(folder)
    compression = model_compression(folder)

    figures = {
        "gain_error_db": abs(sparam.db(s_model[1, 0]) - sparam.db(transistors[1, 0])),
        "iip3_dbm": iip3,
        "s22_db": sparam.db(s_model[1, 1]),
        "s21_db": sparam.db(s_model[1, 0]),
        "s11_db": sparam.db(s_model[0, 0]),
        "s21_transistors_db": sparam.db(transistors[1, 0]),
        "s11_transistors_db": sparam.db(transistors[0, 0]),
        "s22_transistors_db": sparam.db(transistors[1, 1]),
        "compression_db": compression,
        "compression_transistors_db": transistor_gains[0] - transistor_gains[LARGE_DBM.index(COMPRESSION_DBM)],
        "compression_m20dbm_transistors_db": transistor_gains[0] - transistor_gains[-1],
        "fixture_error_db": abs(sparam.db(rebuilt[1, 0]) - sparam.db(transistors[1, 0])),
        "core_fit_misfit": misfit,
        "cubic_m1": cubic_m1,
        "cubic_follower": cubic_follower,
        "cubic_m1_top_dbm": top_m1,
        "cubic_follower_top_dbm": top_follower,
        "gm_ms": core["gm"] * 1e3,
        "ctot_pf": core["ctot"] * 1e12,
        "rtank_ohm": 1 / core["gtank"],
        "gm_follower_ms": core["gm_follower"] * 1e3,
        "follower_gain_db": 20 * np.log10(core["gm_follower"] / core["gout_follower"]),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, tones.ToneError, KeyError) as error:
        sys.exit(f"model bench: {error}")
