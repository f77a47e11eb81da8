"""Parameters of model/bukaro.va from transistor runs: core admittances, cubic terms, board values."""
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "benches" / "package.spice"

# core pins in the order of every admittance matrix here
TERMINALS = ("rfin", "lsrc", "ltank", "rfout")
RFIN, LSRC, LTANK, RFOUT = range(4)

# core parameters of the model, each with the order of magnitude that scales its fit
CORE = {
    "gb": 1e-3, "cg": 1e-13, "rg": 1.0, "ctot": 1e-12, "cs": 1e-13, "gm": 1e-2, "gmb": 1e-2,
    "gm_cascode": 1e-2, "tau_cascode": 1e-12, "gtank": 1e-3, "ctank": 1e-12,
    "gm_follower": 1e-2, "tau_follower": 1e-12, "gout_follower": 1e-2, "cgs_follower": 1e-14,
    "cout": 1e-13, "g_reverse": 1e-4, "c_reverse": 1e-14,
    "g_feedback_gate": 1e-5, "c_feedback_gate": 1e-15, "g_feedback_source": 1e-4, "c_feedback_source": 1e-14,
}
SIGNED = {"g_reverse", "c_reverse", "g_feedback_gate", "c_feedback_gate",
          "g_feedback_source", "c_feedback_source"}

# The path from RFOUT back into LTANK is fitted as a share of the tank's own admittance, at most
# all of it. Through the follower it acts as a negative admittance at LTANK, and a larger share
# gives a model that is unstable in a transient although its AC figures look right.
REVERSE = {"g_reverse": "gtank", "c_reverse": "ctank"}

# entries of the measured matrix that the model has; the output's own path back to the input is left out
FITTED = ((RFIN, RFIN), (RFIN, LSRC), (RFIN, LTANK), (LSRC, RFIN), (LSRC, LSRC), (LSRC, LTANK),
          (LTANK, RFIN), (LTANK, LSRC),
          (LTANK, LTANK), (LTANK, RFOUT), (RFOUT, LTANK), (RFOUT, RFOUT))


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- board values

def _number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise FitError(f"not a number: {text!r}")
    return float(match[1]) * suffixes.get(match[2], 1.0)


def read_package(path=PACKAGE):
    """Board and package values of the application circuit, in the model's parameter names."""
    text = Path(path).read_text()
    params = {name.lower(): value for name, value in
              re.findall(r"(?mi)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)}
    wanted = {"cdc": "board_cdc", "f0": "f0", "qind": "qind", "lg": "lg", "ls": "ls", "ld": "ld",
              "lbond": "lbond", "rbond": "rbond"}
    missing = [key for key in wanted.values() if key not in params]
    if missing:
        raise FitError(f"{path}: no .param {', '.join(missing)}")
    board = {name: _number(params[key]) for name, key in wanted.items()}

    # The drawn pad cells are part of the core, so a package without stand-ins has cpad = 0.
    pads = {pin: _number(value) for pin, value in
            re.findall(r"(?mi)^Cpad_(\w+)\s+\w+\s+0\s+(\S+)\s*$", text)}
    if pads and (set(pads) != {"rfin", "lsrc", "ltank", "rfout"} or len(set(pads.values())) != 1):
        raise FitError(f"{path}: expected one pad capacitance on rfin, lsrc, ltank and rfout, found {pads}")
    board["cpad"] = pads["rfin"] if pads else 0.0

    tc1 = set(re.findall(r"(?mi)^R(?:lg|ls|ld)\s.*\btc1\s*=\s*(\S+)", text))
    if len(tc1) != 1:
        raise FitError(f"{path}: expected one tc1 on Rlg, Rls and Rld, found {sorted(tc1)}")
    board["tc1"] = _number(tc1.pop())
    for name, value in board.items():
        if not np.isfinite(value) or value < 0:
            raise FitError(f"{path}: {name} = {value}")
    return board


# ---------------------------------------------------------------- small signal

def admittance(voltages, currents):
    """Y per frequency from one run per driven pin: voltages and currents are [run, pin, frequency]."""
    voltages, currents = np.asarray(voltages, dtype=complex), np.asarray(currents, dtype=complex)
    if voltages.shape != currents.shape or voltages.ndim != 3 or voltages.shape[0] != voltages.shape[1]:
        raise FitError(f"expected [run, pin, frequency] arrays of one shape, got {voltages.shape} "
                       f"and {currents.shape}")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise FitError("non-finite pin voltages or currents")
    # columns of V and I are the runs: I = Y V
    v = np.transpose(voltages, (2, 1, 0))
    i = np.transpose(currents, (2, 1, 0))
    if np.any(np.abs(np.linalg.det(v)) < 1e-12):
        raise FitError("the runs do not drive the pins independently")
    return np.transpose(np.linalg.solve(np.transpose(v, (0, 2, 1)), np.transpose(i, (0, 2, 1))), (0, 2, 1))


def core_admittance(params, frequencies):
    """Y of the model's core at its four pins, with the inner gate node eliminated."""
    p = params
    frequencies = np.atleast_1d(frequencies)
    result = np.empty((len(frequencies), 4, 4), dtype=complex)
    gate = 4
    for index, frequency in enumerate(frequencies):
        s = 2j * np.pi * frequency
        y = np.zeros((5, 5), dtype=complex)

        def branch(a, b, value):
            y[a, a] += value
            if b is not None:
                y[b, b] += value
                y[a, b] -= value
                y[b, a] -= value

        def source(into, controls, value):
            # current value * V(controls) leaves pin 'into' through the device
            plus, minus = controls
            y[into, plus] += value
            y[into, minus] -= value

        branch(RFIN, None, p["gb"] + s * p["cg"])
        branch(RFIN, gate, 1 / p["rg"])
        branch(gate, LSRC, s * p["ctot"])
        branch(LSRC, None, s * p["cs"])
        # M1's body sits at ground, so its source voltage also acts through gmb
        source(LSRC, (gate, LSRC), -p["gm"])
        y[LSRC, LSRC] += p["gmb"]
        cascode = p["gm_cascode"] * (1 - s * p["tau_cascode"])
        source(LTANK, (gate, LSRC), cascode)
        y[LTANK, LSRC] -= cascode * p["gmb"] / p["gm"]
        branch(LTANK, None, p["gtank"] + s * p["ctank"])
        y[RFOUT, LTANK] -= p["gm_follower"] * (1 - s * p["tau_follower"])
        y[RFOUT, RFOUT] += p["gout_follower"]
        y[LTANK, RFOUT] -= p["g_reverse"] + s * p["c_reverse"]
        y[RFIN, LTANK] -= p["g_feedback_gate"] + s * p["c_feedback_gate"]
        y[LSRC, LTANK] -= p["g_feedback_source"] + s * p["c_feedback_source"]
        branch(LTANK, RFOUT, s * p["cgs_follower"])
        branch(RFOUT, None, s * p["cout"])

        outer, inner = slice(0, 4), slice(4, 5)
        result[index] = y[outer, outer] - y[outer, inner] @ np.linalg.solve(y[inner, inner], y[inner, outer])
    return result


def first_guess(frequencies, measured):
    """Core parameters read straight off the measured matrix nearest the middle frequency."""
    middle = len(frequencies) // 2
    omega = 2 * np.pi * frequencies[middle]
    y = measured[middle]
    cgs_follower = max(-y[LTANK, RFOUT].imag / omega, 1e-16)
    ctot = max(-y[LSRC, RFIN].imag / omega, 1e-14)
    guess = {
        "gb": max(y[RFIN, RFIN].real, 1e-6),
        "cg": max(y[RFIN, RFIN].imag / omega - ctot, 1e-15),
        "rg": 1.0,
        "ctot": ctot,
        "cs": max(y[LSRC, LSRC].imag / omega - ctot, 1e-15),
        "gm": max(-y[LSRC, RFIN].real, 1e-5),
        "gmb": max(y[LSRC, LSRC].real + y[LSRC, RFIN].real, 0.0),
        "gm_cascode": max(y[LTANK, RFIN].real, 1e-5),
        "tau_cascode": 0.0,
        "gtank": max(y[LTANK, LTANK].real, 1e-6),
        "ctank": max(y[LTANK, LTANK].imag / omega - cgs_follower, 1e-15),
        "gm_follower": max(-y[RFOUT, LTANK].real, 1e-5),
        "tau_follower": 0.0,
        "g_reverse": -y[LTANK, RFOUT].real,
        "c_reverse": 0.0,
        "g_feedback_gate": -y[RFIN, LTANK].real,
        "c_feedback_gate": -y[RFIN, LTANK].imag / omega,
        "g_feedback_source": -y[LSRC, LTANK].real,
        "c_feedback_source": -y[LSRC, LTANK].imag / omega,
        "gout_follower": max(y[RFOUT, RFOUT].real, 1e-5),
        "cgs_follower": cgs_follower,
        "cout": max(y[RFOUT, RFOUT].imag / omega - cgs_follower, 1e-15),
    }
    return guess


def fit_core(frequencies, measured):
    """Least-squares fit of the core parameters to a measured [frequency, 4, 4] admittance matrix.

    Each fitted entry is weighed by its own size over the sweep, so the small coupling terms count
    as much as the large ones. Returns the parameters and the worst relative misfit of an entry.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if measured.shape != (len(frequencies), 4, 4):
        raise FitError(f"expected a [{len(frequencies)}, 4, 4] matrix, got {measured.shape}")
    if len(frequencies) < 3:
        raise FitError("the fit needs at least three frequencies")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(frequencies))):
        raise FitError("non-finite admittances or frequencies")
    scale = {entry: np.sqrt(np.mean(np.abs(measured[:, entry[0], entry[1]]) ** 2)) for entry in FITTED}
    if min(scale.values()) <= 0:
        raise FitError("an entry that the model needs is zero at every frequency")

    names = list(CORE)
    guess = first_guess(frequencies, measured)

    def unpack(x):
        params = {name: value for name, value in zip(names, x)}
        for name in names:
            if name not in REVERSE:
                params[name] *= CORE[name]
        for name, tank in REVERSE.items():
            params[name] *= params[tank]
        return params

    def residual(x):
        model = core_admittance(unpack(x), frequencies)
        parts = [(model[:, a, b] - measured[:, a, b]) / scale[(a, b)] for a, b in FITTED]
        stacked = np.concatenate(parts)
        return np.concatenate([stacked.real, stacked.imag])

    lower = [-np.inf if name in SIGNED else (1e-6 if name in ("rg", "gm") else 0.0) for name in names]
    upper = [1.0 if name in REVERSE else np.inf for name in names]
    start = np.array([min(guess[name] / guess[REVERSE[name]], 0.5) if name in REVERSE else guess[name] / CORE[name]
                      for name in names])
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12,
                           ftol=1e-12, gtol=1e-12, max_nfev=20000)
    if not result.success:
        raise FitError(f"the core fit did not converge: {result.message}")
    params = unpack(result.x)
    model = core_admittance(params, frequencies)
    misfit = max(float(np.max(np.abs(model[:, a, b] - measured[:, a, b]) / scale[(a, b)]))
                 for a, b in FITTED)
    return params, misfit


# ---------------------------------------------------------------- large signal

def fit_cubic(amplitudes, gains):
    """Coefficient c of x - c x^3 from the gain of a stage against the peak amplitude at its control.

    The fundamental of g (x - c x^3) for a tone of peak X is g (1 - 3/4 c X^2) X, so the gains are
    fitted by a straight line in X^2 whose intercept is the small-signal gain g.
    """
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    gains = np.abs(np.asarray(gains, dtype=complex))
    if amplitudes.shape != gains.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise FitError("the cubic fit needs at least three amplitudes with a gain each")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))) or np.any(gains <= 0):
        raise FitError("non-finite or zero amplitudes or gains")
    if amplitudes.min() <= 0 or amplitudes.max() < 3 * amplitudes.min():
        raise FitError("the amplitudes must span at least a factor of three")
    basis = np.column_stack([np.ones_like(amplitudes), -amplitudes ** 2])
    (small_signal, slope), *_ = np.linalg.lstsq(basis, gains, rcond=None)
    return float(slope / small_signal) / 0.75


# ---------------------------------------------------------------- model card

def model_card(name, board, core, cubic_m1, cubic_follower):
    values = {**board, **core, "cubic_m1": cubic_m1, "cubic_follower": cubic_follower}
    body = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} bukaro_model {body}"


# ---------------------------------------------------------------- the whole two-port

def two_port(board, core_y, frequency, temp, port_ohms=50.0):
    """S-parameters of the board and package around a core admittance matrix at one frequency.

    This is the network of model/bukaro.va, solved by nodal analysis, for checking the fit and the
    compiled model against each other.
    """
    nodes = ("p1", "in_block", "in_bond", "rfin", "lsrc", "ls_top", "ltank", "ltank_bond",
             "rfout", "out_block", "p2")
    index = {name: number for number, name in enumerate(nodes)}
    s = 2j * np.pi * frequency
    warm = 1 + board["tc1"] * (temp - 27.0)
    loss = 2 * np.pi * board["f0"] / board["qind"] * warm
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def branch(a, b, value):
        y[index[a], index[a]] += value
        if b is not None:
            y[index[b], index[b]] += value
            y[index[a], index[b]] -= value
            y[index[b], index[a]] -= value

    def series(a, b, ohms, henries):
        branch(a, b, 1 / (ohms + s * henries))

    branch("p1", None, 1 / port_ohms)
    branch("p2", None, 1 / port_ohms)
    branch("p1", "in_block", s * board["cdc"])
    series("in_block", "in_bond", loss * board["lg"], board["lg"])
    series("in_bond", "rfin", board["rbond"], board["lbond"])
    series("lsrc", "ls_top", board["rbond"], board["lbond"])
    series("ls_top", None, loss * board["ls"], board["ls"])
    series("ltank", "ltank_bond", board["rbond"], board["lbond"])
    series("ltank_bond", None, loss * board["ld"], board["ld"])
    series("rfout", "out_block", board["rbond"], board["lbond"])
    branch("out_block", "p2", s * board["cdc"])
    pins = [index[name] for name in TERMINALS]
    for pin in pins:
        branch(nodes[pin], None, s * board["cpad"])
    y[np.ix_(pins, pins)] += core_y

    result = np.empty((2, 2), dtype=complex)
    for column, port in enumerate(("p1", "p2")):
        # a 1 V source behind the port's resistor, so the incident wave is 1/2
        current = np.zeros(len(nodes), dtype=complex)
        current[index[port]] = 1 / port_ohms
        volts = np.linalg.solve(y, current)
        for row, other in enumerate(("p1", "p2")):
            result[row, column] = 2 * volts[index[other]] - (1 if row == column else 0)
    return result
