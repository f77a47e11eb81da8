"""Tone phasors from transient records, and IIP3 from a two-tone test."""
import numpy as np


class ToneError(ValueError):
    pass


def phasors(time, signal, frequencies, start, stop, points_per_period=64):
    """Complex amplitudes (peak, cosine reference) of the given tones over [start, stop].

    The record is resampled on a uniform grid and fitted by least squares with a DC term and a
    cosine and sine at every frequency. Any tone in the record that is left out of the list shows up
    as error, so the list must hold every tone that is strong against the ones wanted.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.ndim != 1 or signal.shape != time.shape:
        raise ToneError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ToneError("the record holds non-finite values")
    if np.iscomplexobj(signal):
        if np.any(np.abs(np.imag(signal)) > 1e-12 * (1 + np.abs(signal))):
            raise ToneError("the record is complex")
        signal = np.real(signal)
    if np.any(np.diff(time) <= 0):
        raise ToneError("time does not rise")
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise ToneError(f"window {start:g} to {stop:g} s lies outside the record "
                        f"({time[0]:g} to {time[-1]:g} s)")
    if np.any(frequencies <= 0):
        raise ToneError("tone frequencies must be positive")
    if (stop - start) * np.min(np.diff(np.sort(frequencies)), initial=np.inf) < 1:
        raise ToneError("the window is shorter than one period of the closest tone spacing")

    start, stop = max(start, time[0]), min(stop, time[-1])
    count = int(np.ceil((stop - start) * frequencies.max() * points_per_period)) + 1
    grid = np.linspace(start, stop, count)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.hstack([np.ones((count, 1)), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    tones = len(frequencies)
    return coefficients[1:1 + tones] - 1j * coefficients[1 + tones:]


def available_dbm(amplitude, resistance=50.0):
    """Available power of a source with this open-circuit peak amplitude behind its resistance."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (8 * resistance) / 1e-3)


def load_dbm(amplitude, resistance=50.0):
    """Power of a peak amplitude across a resistor."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def iip3_dbm(input_dbm, fundamental, intermodulation):
    """Input intercept from one tone's input power and the output amplitudes of a tone and its IM3."""
    fundamental, intermodulation = np.abs(fundamental), np.abs(intermodulation)
    if not (fundamental > 0 and intermodulation > 0):
        raise ToneError("the fundamental and the IM3 product must both be present")
    return input_dbm + 10 * np.log10(fundamental / intermodulation)
