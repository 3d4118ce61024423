"""Choosing the trim codes, and fitting the shared curvature."""

from .conversion import TRIM_HIGH_C, TRIM_LOW_C, _finite

FIXED_UNITS = 14
ITRIM_MAX = 15
RTRIM_MAX = 7

# Trim targets and the codes of the first reading pair
TARGET_HZ = 60e6
DESIGN_RATIO = 0.801
PROBE_RTRIM = 4
PROBE_ITRIM = 6

# Reference current against rtrim at 25 C, relative to code 4, typical corner (0.0 is code 0)
RTRIM_CURRENT = (0.850, 0.8838, 0.9196, 0.9589, 1.0, 1.046, 1.0953, 1.1499)

# f(85 C)/f(25 C) gained by one rtrim step. The slope is 0.0025 to 0.0048 across the
# corners, so a prediction a few codes away can be off by one code.
RTRIM_RATIO_STEP = 0.0033


def _code(name, code, highest):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= highest:
        raise ValueError(f"{name} code {code!r} is not 0 to {highest}")
    return code


def choose_rtrim(ratios, target):
    """The rtrim code whose f(85 C)/f(25 C) lies nearest target; ratios maps allowed code to ratio."""
    target = _finite("target", target)
    if not ratios:
        raise ValueError("no rtrim code to choose from")
    for code, ratio in ratios.items():
        if not (isinstance(code, int) and 0 <= code <= RTRIM_MAX):
            raise ValueError(f"rtrim code {code!r} is not 0 to {RTRIM_MAX}")
        if _finite(f"ratio of code {code}", ratio) <= 0:
            raise ValueError(f"ratio of code {code} must be positive")
    return min(sorted(ratios), key=lambda code: abs(ratios[code] - target))


def predict_ratios(ratio, at_code):
    """f(85 C)/f(25 C) at every rtrim code, from the ratio measured at one code."""
    ratio = _finite("ratio", ratio)
    if ratio <= 0:
        raise ValueError("ratio must be positive")
    at_code = _code("rtrim", at_code, RTRIM_MAX)
    return {code: ratio + RTRIM_RATIO_STEP * (code - at_code) for code in range(RTRIM_MAX + 1)}


def predict_f25(f25, at_code, to_code):
    """f(25 C) after moving rtrim from at_code to to_code, on the reference's current table."""
    f25 = _finite("f25", f25)
    if f25 <= 0:
        raise ValueError("f25 must be positive")
    at_code = _code("rtrim", at_code, RTRIM_MAX)
    to_code = _code("rtrim", to_code, RTRIM_MAX)
    return f25 * RTRIM_CURRENT[to_code] / RTRIM_CURRENT[at_code]


def choose_itrim(f25, target_hz, at_code=0):
    """The itrim code that brings f(25 C) nearest target_hz; f25 was read at itrim at_code.

    The mirror gives FIXED_UNITS + itrim units, so frequency scales with that sum.
    """
    f25, target_hz = _finite("f25", f25), _finite("target_hz", target_hz)
    if f25 <= 0 or target_hz <= 0:
        raise ValueError("frequencies must be positive")
    at_code = _code("itrim", at_code, ITRIM_MAX)
    code = round((FIXED_UNITS + at_code) * target_hz / f25 - FIXED_UNITS)
    return min(max(code, 0), ITRIM_MAX)


def fit_curvature(points, record):
    """Least-squares k of T = 25 + 60 (x + k x (x - 1)) over (temperature, frequency) points."""
    return fit_shared_curvature([(points, record)])


def fit_shared_curvature(parts):
    """One least-squares k over several parts; parts holds (points, record) pairs."""
    numerator = denominator = 0.0
    for points, record in parts:
        for temperature, f in points:
            temperature, f = _finite("temperature", temperature), _finite("frequency", f)
            x = (f - record.f25) / (record.f85 - record.f25)
            basis = (TRIM_HIGH_C - TRIM_LOW_C) * x * (x - 1)
            numerator += basis * (temperature - TRIM_LOW_C - (TRIM_HIGH_C - TRIM_LOW_C) * x)
            denominator += basis * basis
    if denominator == 0:
        raise ValueError("no point away from the trim temperatures, so k is not defined")
    return numerator / denominator


def slope(points, at):
    """df/dT at temperature at, from the parabola through three (temperature, frequency) points."""
    at = _finite("at", at)
    if len(points) != 3:
        raise ValueError(f"slope needs three points, got {len(points)}")
    (t0, f0), (t1, f1), (t2, f2) = [(_finite("temperature", t), _finite("frequency", f)) for t, f in points]
    if len({t0, t1, t2}) != 3:
        raise ValueError("slope needs three different temperatures")
    # derivative of the Lagrange parabola
    return (f0 * ((at - t1) + (at - t2)) / ((t0 - t1) * (t0 - t2))
            + f1 * ((at - t0) + (at - t2)) / ((t1 - t0) * (t1 - t2))
            + f2 * ((at - t0) + (at - t1)) / ((t2 - t0) * (t2 - t1)))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [_finite("value", value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
