import math

import pytest

from ott_thermometer.inversion import gm_over_id_ratio, inversion_coefficient

SLOPE = 1.3
THERMAL = 0.02585
THRESHOLD = 0.40


def ekv_sweep(step=1e-3):
    """Drain current of an EKV device; its inversion coefficient at VGS is ln^2(1 + exp((VGS - VT) / 2 n UT))."""
    volts = [round(i * step, 6) for i in range(int(0.9 / step) + 1)]
    return volts, [1e-7 * math.log1p(math.exp((v - THRESHOLD) / (2 * SLOPE * THERMAL))) ** 2 for v in volts]


def ekv_inversion(volts):
    return math.log1p(math.exp((volts - THRESHOLD) / (2 * SLOPE * THERMAL))) ** 2


@pytest.mark.parametrize("volts", [0.25, 0.33, 0.40, 0.55])
def test_known_device(volts):
    gate, drain = ekv_sweep()
    assert inversion_coefficient(gate, drain, volts) == pytest.approx(ekv_inversion(volts), rel=0.02, abs=1e-3)


def test_weak_and_strong_apart():
    gate, drain = ekv_sweep()
    weak, strong = inversion_coefficient(gate, drain, 0.30), inversion_coefficient(gate, drain, 0.60)
    assert weak < 0.1 < 1 < strong


def test_ratio_limits():
    assert gm_over_id_ratio(0) == 1
    assert gm_over_id_ratio(100) == pytest.approx(0.1, rel=1e-3)


def test_sweep_in_wrong_order_fails():
    gate, drain = ekv_sweep()
    with pytest.raises(ValueError, match="rise"):
        inversion_coefficient(gate[::-1], drain[::-1], 0.3)


def test_point_outside_sweep_fails():
    gate, drain = ekv_sweep()
    with pytest.raises(ValueError, match="outside"):
        inversion_coefficient(gate, drain, 1.2)


def test_garbled_current_fails():
    gate, drain = ekv_sweep()
    drain[10] = float("nan")
    with pytest.raises(ValueError):
        inversion_coefficient(gate, drain, 0.3)
    drain[10] = -1e-12
    with pytest.raises(ValueError, match="positive"):
        inversion_coefficient(gate, drain, 0.3)


def test_short_sweep_fails():
    with pytest.raises(ValueError, match="five"):
        inversion_coefficient([0.1, 0.2, 0.3], [1e-9, 2e-9, 4e-9], 0.2)
