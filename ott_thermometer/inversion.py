"""Inversion coefficient of a MOS device from its drain current against gate voltage."""

import math

from .conversion import _finite


def gm_over_id_ratio(inversion):
    """gm n UT / ID of the EKV interpolation I = Is ln^2(1 + exp((VP - VS) / 2 UT)) at inversion coefficient IC."""
    root = math.sqrt(_finite("inversion coefficient", inversion))
    if root == 0:
        return 1.0
    return (1 - math.exp(-root)) / root


def inversion_coefficient(gate_volts, drain_amps, at_volts):
    """IC at gate voltage at_volts, from a sweep of one device.

    gm/ID at at_volts is taken against the largest gm/ID of the sweep, which is the weak-inversion value
    1/(n UT), so the sweep must start well below the point asked for. The ratio is inverted on the EKV curve.
    """
    gate_volts = [_finite("gate voltage", value) for value in gate_volts]
    drain_amps = [_finite("drain current", value) for value in drain_amps]
    at_volts = _finite("gate voltage asked for", at_volts)
    if len(gate_volts) != len(drain_amps) or len(gate_volts) < 5:
        raise ValueError("the sweep needs at least five points of gate voltage and drain current")
    if any(b <= a for a, b in zip(gate_volts, gate_volts[1:])):
        raise ValueError("gate voltage must rise through the sweep")
    if any(current <= 0 for current in drain_amps):
        raise ValueError("drain current must be positive through the sweep")
    if not gate_volts[1] <= at_volts <= gate_volts[-2]:
        raise ValueError(f"{at_volts:g} V is outside the sweep")

    # d ln(ID)/dVGS by central differences
    logs = [math.log(current) for current in drain_amps]
    points = [(gate_volts[i], (logs[i + 1] - logs[i - 1]) / (gate_volts[i + 1] - gate_volts[i - 1]))
              for i in range(1, len(gate_volts) - 1)]
    weak = max(value for _, value in points)
    if weak <= 0:
        raise ValueError("drain current does not rise with gate voltage")
    for (v0, g0), (v1, g1) in zip(points, points[1:]):
        if v0 <= at_volts <= v1:
            here = g0 + (g1 - g0) * (at_volts - v0) / (v1 - v0)
            break
    ratio = here / weak
    if not 0 < ratio <= 1:
        raise ValueError(f"gm/ID ratio {ratio:g} is outside (0, 1]")

    # the ratio falls monotonically with IC, so bisect on sqrt(IC)
    low, high = 0.0, 1e3
    for _ in range(200):
        middle = (low + high) / 2
        if gm_over_id_ratio(middle * middle) > ratio:
            low = middle
        else:
            high = middle
    return ((low + high) / 2) ** 2
