"""S-parameters from port voltages, and Edwards-Sinsky stability."""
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
