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


def mu(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db(value):
    magnitude = np.abs(value)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("cannot take dB of a zero or non-finite value")
    return 20 * np.log10(magnitude)
