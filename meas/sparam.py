"""S-parameters from port voltages, and Edwards-Sinsky stability."""
from pathlib import Path

import numpy as np


def from_port_voltages(v1_drive1, v2_drive1, v1_drive2, v2_drive2, drive=1.0):
    # Each port is an ideal source behind its own 50 ohm, so the incident wave is drive / 2.
    incident = drive / 2.0
    s11 = v1_drive1 / incident - 1.0
    s21 = v2_drive1 / incident
    s12 = v1_drive2 / incident
    s22 = v2_drive2 / incident - 1.0
    return np.array([[s11, s12], [s21, s22]])


# Below this both terms of mu count as zero.
MU_TINY = 1e-12


def mu(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)

    # A lossless two-port that reflects everything at port 1 gives 0/0. Such points get the
    # lossless value 1, and a zero denominator under a nonzero numerator gives +-inf.
    vanishing = denominator <= MU_TINY
    safe = np.where(vanishing, 1.0, denominator)
    limit = np.where(numerator > MU_TINY, np.inf, np.where(numerator < -MU_TINY, -np.inf, 1.0))
    result = np.where(vanishing, limit, numerator / safe)
    return result if np.ndim(result) else float(result)


def db(value):
    magnitude = np.abs(value)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("cannot take dB of a zero or non-finite value")
    return 20 * np.log10(magnitude)


def merge_sweeps(*sweeps):
    """One sweep from several (frequency, s) pairs, sorted, a frequency met twice kept once."""
    if not sweeps:
        raise ValueError("no sweep to merge")
    frequencies, blocks = [], []
    for frequency, s in sweeps:
        frequency = np.asarray(frequency, dtype=float)
        s = np.asarray(s, dtype=complex)
        if frequency.ndim != 1 or s.shape != (2, 2, len(frequency)):
            raise ValueError(f"a sweep of {frequency.shape} points needs s of shape "
                             f"(2, 2, {len(frequency)}), not {s.shape}")
        frequencies.append(frequency)
        blocks.append(s)
    frequency = np.concatenate(frequencies)
    s = np.concatenate(blocks, axis=2)
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[:, :, order]
    keep = np.concatenate([[True], np.diff(frequency) > 1e-9 * frequency[1:]])
    return frequency[keep], s[:, :, keep]


def write_touchstone(path, frequency, s, comments=()):
    """Write a two-port Touchstone file (50 ohm, real and imaginary parts) with scikit-rf."""
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency.ndim != 1 or len(frequency) == 0 or s.shape != (2, 2, len(frequency)):
        raise ValueError(f"s must have shape (2, 2, {len(frequency)}), not {s.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise ValueError("frequency or s holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be above zero and rise")
    path = Path(path)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=np.moveaxis(s, 2, 0), z0=50, name=path.stem,
                           comments="\n".join(comments))
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(path.stem, dir=path.parent, skrf_comment=False)
    return path.with_suffix(".s2p")
