import pytest

from ott_thermometer import TrimRecord, choose_itrim, choose_rtrim, fit_curvature, reading, worst

RECORD = TrimRecord(rtrim=3, itrim=8, f25=100e6, f85=80e6)


def test_rtrim_nearest_ratio():
    ratios = {0: 0.84, 1: 0.82, 2: 0.805, 3: 0.79, 4: 0.77}
    assert choose_rtrim(ratios, 0.80) == 2
    assert choose_rtrim(dict(reversed(list(ratios.items()))), 0.80) == 2
    assert choose_rtrim(ratios, 0.78) == 3


def test_rtrim_bad_input_fails():
    with pytest.raises(ValueError):
        choose_rtrim({}, 0.8)
    with pytest.raises(ValueError):
        choose_rtrim({9: 0.8}, 0.8)
    with pytest.raises(ValueError):
        choose_rtrim({1: "0.8"}, 0.8)
    with pytest.raises(ValueError):
        choose_rtrim({1: 0.8}, None)


def test_itrim_from_unit_ratio():
    # 16 units give 80 MHz, so 100 MHz wants 20 units
    assert choose_itrim(80e6, 100e6) == 4
    assert choose_itrim(64e6, 100e6) == 9
    assert choose_itrim(100e6, 100e6) == 0


def test_itrim_clamps_to_code_range():
    assert choose_itrim(40e6, 100e6) == 15
    assert choose_itrim(150e6, 100e6) == 0


def test_itrim_bad_input_fails():
    with pytest.raises(ValueError):
        choose_itrim(0.0, 100e6)
    with pytest.raises(ValueError):
        choose_itrim(None, 100e6)


def test_curvature_recovers_known_k():
    points = []
    for f in (110e6, 95e6, 85e6, 75e6):
        points.append((reading(f, RECORD, 0.15), f))
    assert fit_curvature(points, RECORD) == pytest.approx(0.15, abs=1e-9)
    assert fit_curvature(list(reversed(points)), RECORD) == pytest.approx(0.15, abs=1e-9)


def test_curvature_needs_points_off_the_trim_temperatures():
    with pytest.raises(ValueError):
        fit_curvature([(25.0, 100e6), (85.0, 80e6)], RECORD)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.4, -1.2, 0.9]) == -1.2
    assert worst([0.9, -1.2, 0.4]) == -1.2
    assert worst([-0.5, 2.0]) == 2.0
    assert worst([2.0, -0.5]) == 2.0


def test_worst_bad_input_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, None])
