"""Envelope detector calibration, from the tone-on minus tone-off reading to the input amplitude."""
import math
import re
from dataclasses import dataclass

import numpy as np

from meas.trim import TrimFileError, param_number, read_params

RANGE_MARGIN = 0.10


class DetectorCurveError(ValueError):
    pass


@dataclass
class Curve:
    temps: list
    dv_mv: list
    amp_mv: list


def load_curve(path):
    try:
        params = read_params(path)
        count = param_number(path, params, "detcal_count", whole=True)
        if count < 1:
            raise DetectorCurveError(f"{path}: detcal_count = {count}, expected at least 1")
        rows = {}
        for index in range(1, count + 1):
            rows[index] = tuple(param_number(path, params, f"detcal_{field}_{index:02d}")
                                for field in ("temp", "dv_mv", "amp_mv"))
    except TrimFileError as error:
        raise DetectorCurveError(str(error)) from None

    pattern = re.compile(r"detcal_(temp|dv_mv|amp_mv)_(\d{2,})$")
    for name in params:
        if name == "detcal_count":
            continue
        match = pattern.match(name)
        if not match or not 1 <= int(match.group(2)) <= count:
            raise DetectorCurveError(f"{path}: unexpected parameter {name} "
                                     f"for detcal_count = {count}")

    curves = {}
    for index, (temp, dv, amp) in rows.items():
        if dv <= 0 or amp <= 0:
            raise DetectorCurveError(f"{path}: point {index:02d} has dv {dv} mV and amplitude "
                                     f"{amp} mV, both must be above zero")
        curves.setdefault(temp, []).append((dv, amp))

    temps, dv_columns, amp_columns = [], [], []
    for temp in sorted(curves):
        points = sorted(curves[temp])
        if len(points) < 2:
            raise DetectorCurveError(f"{path}: {temp} C has {len(points)} point, at least 2 needed")
        dv_values = [dv for dv, _ in points]
        amp_values = [amp for _, amp in points]
        for lower, upper in zip(points, points[1:]):
            if not (lower[0] < upper[0] and lower[1] < upper[1]):
                raise DetectorCurveError(f"{path}: at {temp} C the curve is not strictly rising "
                                         f"between dv {lower[0]} and {upper[0]} mV")
        temps.append(temp)
        dv_columns.append(dv_values)
        amp_columns.append(amp_values)
    return Curve(temps=temps, dv_mv=dv_columns, amp_mv=amp_columns)


def _amplitude_at(dv_values, amp_values, dv_mv, temp):
    low, high = dv_values[0], dv_values[-1]
    if dv_mv < low * (1 - RANGE_MARGIN) or dv_mv > high * (1 + RANGE_MARGIN):
        raise DetectorCurveError(f"dv {dv_mv} mV is outside the {temp} C curve "
                                 f"({low} to {high} mV, 10 % margin)")

    # The end segments carry on straight in log-log within the margin.
    log_dv = np.log(dv_values)
    log_amp = np.log(amp_values)
    segment = int(np.clip(np.searchsorted(log_dv, math.log(dv_mv)), 1, len(log_dv) - 1))
    slope = (log_amp[segment] - log_amp[segment - 1]) / (log_dv[segment] - log_dv[segment - 1])
    return math.exp(log_amp[segment - 1] + slope * (math.log(dv_mv) - log_dv[segment - 1]))


def amplitude_mv(curve, dv_mv, temp_c):
    if not math.isfinite(dv_mv) or dv_mv <= 0:
        raise DetectorCurveError(f"detector dv {dv_mv} mV must be above zero")
    if not math.isfinite(temp_c):
        raise DetectorCurveError(f"temperature {temp_c} C is not finite")

    temp = min(max(temp_c, curve.temps[0]), curve.temps[-1])
    upper = min(int(np.searchsorted(curve.temps, temp)), len(curve.temps) - 1)
    if curve.temps[upper] == temp or upper == 0:
        return _amplitude_at(curve.dv_mv[upper], curve.amp_mv[upper], dv_mv, curve.temps[upper])

    lower = upper - 1
    amp_lower = _amplitude_at(curve.dv_mv[lower], curve.amp_mv[lower], dv_mv, curve.temps[lower])
    amp_upper = _amplitude_at(curve.dv_mv[upper], curve.amp_mv[upper], dv_mv, curve.temps[upper])
    weight = (temp - curve.temps[lower]) / (curve.temps[upper] - curve.temps[lower])
    return amp_lower + weight * (amp_upper - amp_lower)


def incident_amplitude_mv(available_dbm=-35.0, r0=50.0):
    power_w = 10 ** ((available_dbm - 30) / 10)
    return math.sqrt(2 * r0 * power_w) * 1e3


def s21_db_from_amplitude(amplitude_mv, available_dbm=-35.0, r0=50.0):
    if not math.isfinite(amplitude_mv) or amplitude_mv <= 0:
        raise ValueError(f"amplitude {amplitude_mv} mV must be above zero")
    return 20 * math.log10(amplitude_mv / incident_amplitude_mv(available_dbm, r0))
