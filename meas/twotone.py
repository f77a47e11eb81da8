"""Two-tone intermodulation: tone phasors from a transient and the third-order intercept."""
from dataclasses import dataclass

import numpy as np


def mixing_products(first_hz, second_hz, order=5):
    """Every frequency |m f1 + n f2| with |m| + |n| <= order, DC included, sorted."""
    if not (0 < first_hz < second_hz):
        raise ValueError(f"tones must satisfy 0 < f1 < f2, got {first_hz} and {second_hz}")
    found = set()
    for m in range(-order, order + 1):
        for n in range(-(order - abs(m)), order - abs(m) + 1):
            found.add(round(abs(m * first_hz + n * second_hz), 3))
    return sorted(found)


def tone_phasors(time, signal, frequencies, start, stop):
    """Complex amplitudes (peak) of the given frequencies in signal between start and stop.

    The frequencies are fitted together by weighted least squares on the simulator's own time
    points, so the window need not hold whole periods of each tone and no resampling is needed.
    List every component that is strong in the signal (DC and the mixing products), since one
    left out leaks into its neighbours. Tones closer than 1 / (stop - start) cannot be separated.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.asarray(sorted(set(float(f) for f in frequencies)), dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time does not increase")
    if not stop > start:
        raise ValueError(f"the window {start} to {stop} is empty")
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise ValueError(f"the signal runs from {time[0]:g} to {time[-1]:g} s and does not "
                         f"cover the window {start:g} to {stop:g} s")
    spacing = np.diff(frequencies)
    if len(frequencies) > 1 and spacing.min() * (stop - start) < 0.999:
        raise ValueError(f"a {stop - start:g} s window cannot separate tones "
                         f"{spacing.min():g} Hz apart")

    inside = (time >= start - slack) & (time <= stop + slack)
    t = time[inside]
    x = signal[inside]
    if len(t) < 2 * len(frequencies) + 1:
        raise ValueError(f"{len(t)} points in the window are too few for {len(frequencies)} tones")

    # trapezoid weights, so that the fit weighs time rather than points
    weights = np.zeros_like(t)
    step = np.diff(t)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    root = np.sqrt(weights)

    columns = []
    for frequency in frequencies:
        if frequency == 0:
            columns.append(np.ones_like(t))
        else:
            phase = 2 * np.pi * frequency * t
            columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], x * root, rcond=None)

    result = {}
    index = 0
    for frequency in frequencies:
        if frequency == 0:
            result[frequency] = complex(solution[index])
            index += 1
        else:
            # a cos(wt) + b sin(wt) is Re{(a - jb) exp(jwt)}
            result[frequency] = complex(solution[index], -solution[index + 1])
            index += 2
    return result


def power_dbm(peak_volts, resistance=50.0):
    """Power in dBm of a sinusoid of the given peak voltage across the resistance."""
    magnitude = np.abs(np.asarray(peak_volts))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("cannot take the power of a zero or non-finite amplitude")
    return 10 * np.log10(magnitude ** 2 / (2 * resistance) / 1e-3)


@dataclass
class Intercept:
    iip3_dbm: float
    oip3_dbm: float
    gain_db: float
    fundamental_slope: float
    im3_slope: float
    iip3_free_dbm: float
    used: list


def intercept(input_dbm, fundamental_dbm, im3_dbm, max_compression_db=0.5,
              min_rejection_db=40.0, min_points=3):
    """Third-order intercept from a power sweep.

    The small-signal region is every level, from the lowest up, whose gain is within
    max_compression_db of the lowest level's and whose IM3 lies at least min_rejection_db below the
    fundamental. Lines of slope 1 and 3 are fitted there for the intercept. The free slopes of both
    lines in the same region are returned too, with the intercept of the free lines, so that a
    sweep whose slopes are off shows it.
    """
    levels = np.asarray(input_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbm, dtype=float)
    im3 = np.asarray(im3_dbm, dtype=float)
    if not (levels.shape == fundamental.shape == im3.shape) or levels.ndim != 1:
        raise ValueError("input, fundamental and IM3 levels must be lists of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(fundamental))
            and np.all(np.isfinite(im3))):
        raise ValueError("a level is not a finite number")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("input levels must rise")

    gain = fundamental - levels
    used = []
    for index in range(len(levels)):
        if gain[0] - gain[index] > max_compression_db:
            break
        if fundamental[index] - im3[index] < min_rejection_db:
            break
        used.append(index)
    if len(used) < min_points:
        raise ValueError(f"only {len(used)} levels lie in the small-signal region, "
                         f"{min_points} are needed")

    x = levels[used]
    fundamental_offset = np.mean(fundamental[used] - x)
    im3_offset = np.mean(im3[used] - 3 * x)
    iip3 = (fundamental_offset - im3_offset) / 2

    fundamental_slope, fundamental_at_zero = np.polyfit(x, fundamental[used], 1)
    im3_slope, im3_at_zero = np.polyfit(x, im3[used], 1)
    if abs(fundamental_slope - im3_slope) < 1e-9:
        iip3_free = float("nan")
    else:
        iip3_free = (im3_at_zero - fundamental_at_zero) / (fundamental_slope - im3_slope)

    return Intercept(iip3_dbm=float(iip3), oip3_dbm=float(iip3 + fundamental_offset),
                     gain_db=float(fundamental_offset), fundamental_slope=float(fundamental_slope),
                     im3_slope=float(im3_slope), iip3_free_dbm=float(iip3_free), used=used)
