"""Noise figure from ngspice .noise output, and the Friis cascade."""
import re

import numpy as np

BOLTZMANN = 1.380649e-23


def noise_factor_from_inoise(inoise_spectrum, resistance=50.0, t0=290.0):
    density = np.abs(np.asarray(inoise_spectrum, dtype=complex))
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("input-referred noise must be finite and above zero")
    return density ** 2 / (4 * BOLTZMANN * t0 * resistance)


def nf_db_from_inoise(inoise_spectrum, resistance=50.0, t0=290.0):
    return 10 * np.log10(noise_factor_from_inoise(inoise_spectrum, resistance, t0))


def friis(stages):
    """Noise factor of a cascade of (available gain, noise factor) stages, both linear."""
    stages = list(stages)
    if not stages:
        raise ValueError("a cascade needs at least one stage")
    total = 0.0
    gain_before = 1.0
    for position, (gain, factor) in enumerate(stages):
        if gain <= 0 or factor < 1:
            raise ValueError(f"stage {position + 1}: gain {gain} and noise factor {factor} "
                             "are not physical")
        total += factor if position == 0 else (factor - 1) / gain_before
        gain_before *= gain
    return total


# leaves of a kit resistor subcircuit, grouped under their instance
RESISTOR_PARTS = ("rbody", "rhead", "rsky130_fd_pr__res_generic_po")


def contributor(name):
    """Instance path of one total noise vector of a .noise spectrum plot, or None for a sub-part.

    MOSFETs come as onoise.m.PATH.mMODEL with .id, .1overf and other parts, resistors as
    onoise_r.PATH with _thermal and _1overf parts, where a kit resistor adds its own leaf.
    """
    if name.startswith("onoise.m."):
        path, separator, model = name[len("onoise.m."):].rpartition(".m")
        return path if separator and "." not in model else None
    if name.startswith("onoise_r"):
        if name.endswith(("_thermal", "_1overf")):
            return None
        path = name[len("onoise_r"):].lstrip(".")
        parent, _, leaf = path.rpartition(".")
        return parent if parent and leaf in RESISTOR_PARTS else path
    return None


def shares(vectors):
    """Share in percent of the output noise power of every instance, largest first.

    The vectors are the spectral densities (V/sqrt(Hz)) of a one-point noise plot, and their powers
    must add up to onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise ValueError("the plot has no onoise_spectrum")
    total = float(np.abs(np.ravel(vectors["onoise_spectrum"])[0])) ** 2
    power = {}
    for name, values in vectors.items():
        path = contributor(name)
        if path is not None:
            power[path] = power.get(path, 0.0) + float(np.abs(np.ravel(values)[0])) ** 2
    if not power or not np.isfinite(total) or total <= 0:
        raise ValueError("the plot has no noise contributors")
    if abs(sum(power.values()) / total - 1) > 1e-3:
        raise ValueError(f"the contributors add up to {sum(power.values()) / total:.4f} of the output noise")
    return sorted(((path, 100 * value / total) for path, value in power.items()),
                  key=lambda item: -item[1])


def flicker_share(vectors, paths):
    """Share in percent of the output noise power in the flicker parts of one or more MOSFET instances."""
    total = float(np.abs(np.ravel(vectors["onoise_spectrum"])[0])) ** 2
    power = 0.0
    for path in [paths] if isinstance(paths, str) else paths:
        parts = [name for name in vectors if name.startswith(f"onoise.m.{path}.m") and name.endswith(".1overf")]
        if len(parts) != 1:
            raise ValueError(f"no single flicker part for {path}")
        power += float(np.abs(np.ravel(vectors[parts[0]])[0])) ** 2
    return 100 * power / total


def gate_instances(netlist, subckt, gates):
    """Names of the MOSFET instances in one subcircuit whose gate is on one of the given nets.

    An extraction names its devices by number and splits a device into its merged fingers, so the
    input device is found by its gate net rather than by its schematic name.
    """
    names, inside = [], False
    wanted = {gate.lower() for gate in gates}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet_", words[5]):
            if words[2].lower() in wanted:
                names.append(words[0].lower())
    if not names:
        raise ValueError(f"no MOSFET with its gate on {', '.join(sorted(wanted))} in {subckt}")
    return names
