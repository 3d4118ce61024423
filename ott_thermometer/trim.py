"""Choosing the trim codes, and fitting the shared curvature."""

import math

from .conversion import TRIM_HIGH_C, TRIM_LOW_C, _finite

FIXED_UNITS = 16
ITRIM_MAX = 15


def choose_rtrim(ratios, target):
    """The rtrim code whose f(85 C)/f(25 C) lies nearest target; ratios maps allowed code to ratio."""
    target = _finite("target", target)
    if not ratios:
        raise ValueError("no rtrim code to choose from")
    for code, ratio in ratios.items():
        if not (isinstance(code, int) and 0 <= code <= 7):
            raise ValueError(f"rtrim code {code!r} is not 0 to 7")
        if _finite(f"ratio of code {code}", ratio) <= 0:
            raise ValueError(f"ratio of code {code} must be positive")
    return min(sorted(ratios), key=lambda code: abs(ratios[code] - target))


def choose_itrim(f25_at_zero, target_hz):
    """The itrim code that brings f(25 C) nearest target_hz, since the mirror gives 16 + itrim units."""
    f25_at_zero, target_hz = _finite("f25_at_zero", f25_at_zero), _finite("target_hz", target_hz)
    if f25_at_zero <= 0 or target_hz <= 0:
        raise ValueError("frequencies must be positive")
    code = round(FIXED_UNITS * target_hz / f25_at_zero - FIXED_UNITS)
    return min(max(code, 0), ITRIM_MAX)


def fit_curvature(points, record):
    """Least-squares k of T = 25 + 60 (x + k x (x - 1)) over (temperature, frequency) points."""
    numerator = denominator = 0.0
    for temperature, f in points:
        temperature, f = _finite("temperature", temperature), _finite("frequency", f)
        x = (f - record.f25) / (record.f85 - record.f25)
        basis = (TRIM_HIGH_C - TRIM_LOW_C) * x * (x - 1)
        numerator += basis * (temperature - TRIM_LOW_C - (TRIM_HIGH_C - TRIM_LOW_C) * x)
        denominator += basis * basis
    if denominator == 0:
        raise ValueError("no point away from the trim temperatures, so k is not defined")
    return numerator / denominator


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [_finite("value", value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
