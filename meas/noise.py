"""Noise figure from ngspice .noise output, and the Friis cascade."""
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
