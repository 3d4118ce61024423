import pytest

from ott_thermometer import (TrimRecord, choose_itrim, choose_rtrim, fit_curvature, fit_shared_curvature, predict_f25,
                             predict_ratios,
                             reading, slope, worst)
from ott_thermometer.trim import RTRIM_CURRENT, RTRIM_RATIO_STEP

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
    # 14 units give 70 MHz, so 100 MHz wants 20 units
    assert choose_itrim(70e6, 100e6) == 6
    assert choose_itrim(56e6, 100e6) == 11
    assert choose_itrim(100e6, 100e6) == 0


def test_itrim_read_at_another_code():
    # 110 MHz at 22 units is 5 MHz a unit, so 100 MHz wants 20 units
    assert choose_itrim(110e6, 100e6, at_code=8) == 6
    # 66 MHz at 22 units wants 33 units, one beyond the top code
    assert choose_itrim(66e6, 100e6, at_code=8) == 15
    assert choose_itrim(132e6, 100e6, at_code=8) == 3


def test_itrim_bad_code_fails():
    with pytest.raises(ValueError):
        choose_itrim(100e6, 100e6, at_code=16)
    with pytest.raises(ValueError):
        choose_itrim(100e6, 100e6, at_code=None)


def test_predicted_ratios_step_with_code():
    ratios = predict_ratios(0.70, 4)
    assert sorted(ratios) == list(range(8))
    assert ratios[4] == pytest.approx(0.70)
    assert ratios[7] - ratios[4] == pytest.approx(3 * RTRIM_RATIO_STEP)
    assert ratios[0] < ratios[4] < ratios[7]


def test_rtrim_from_one_pair():
    # two steps short of the target moves two codes up, and the sign matters
    assert choose_rtrim(predict_ratios(0.70 - 2 * RTRIM_RATIO_STEP, 4), 0.70) == 6
    assert choose_rtrim(predict_ratios(0.70 + 2 * RTRIM_RATIO_STEP, 4), 0.70) == 2


def test_predicted_f25_follows_the_current_table():
    assert predict_f25(100e6, 4, 4) == pytest.approx(100e6)
    assert predict_f25(100e6, 4, 0) == pytest.approx(100e6 * RTRIM_CURRENT[0] / RTRIM_CURRENT[4])
    assert predict_f25(100e6, 0, 4) == pytest.approx(100e6 * RTRIM_CURRENT[4] / RTRIM_CURRENT[0])
    assert predict_f25(100e6, 4, 0) < 100e6 < predict_f25(100e6, 4, 7)


def test_prediction_bad_input_fails():
    with pytest.raises(ValueError):
        predict_ratios(None, 4)
    with pytest.raises(ValueError):
        predict_ratios(0.7, 8)
    with pytest.raises(ValueError):
        predict_f25(-1.0, 4, 4)
    with pytest.raises(ValueError):
        predict_f25(100e6, 4, True)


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


def test_shared_curvature_over_parts():
    slow = TrimRecord(rtrim=0, itrim=12, f25=60e6, f85=52e6)
    parts = [([(reading(f, record, -0.2), f) for f in frequencies], record)
             for record, frequencies in ((RECORD, (110e6, 95e6, 75e6)), (slow, (64e6, 56e6, 50e6)))]
    assert fit_shared_curvature(parts) == pytest.approx(-0.2, abs=1e-9)
    assert fit_shared_curvature(list(reversed(parts))) == pytest.approx(-0.2, abs=1e-9)

    # parts that disagree give a k between their own
    bent = ([(reading(f, slow, 0.1), f) for f in (64e6, 56e6, 50e6)], slow)
    shared = fit_shared_curvature([parts[0], bent])
    assert -0.2 < shared < 0.1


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


def test_slope_known_answers():
    # f = 200e6 - 1e6 T + 2e3 T^2 has df/dT = -1e6 + 4e3 T, so -560 kHz/C at 110 C
    points = [(t, 200e6 - 1e6 * t + 2e3 * t * t) for t in (55.0, 85.0, 110.0)]
    assert slope(points, 110.0) == pytest.approx(-560e3, rel=1e-9)
    assert slope(list(reversed(points)), 110.0) == pytest.approx(-560e3, rel=1e-9)
    assert slope(points, 55.0) == pytest.approx(-780e3, rel=1e-9)


def test_slope_bad_input_fails():
    with pytest.raises(ValueError):
        slope([(55.0, 1e8), (85.0, 9e7)], 110.0)
    with pytest.raises(ValueError):
        slope([(55.0, 1e8), (55.0, 9e7), (110.0, 8e7)], 110.0)
    with pytest.raises(ValueError):
        slope([(55.0, 1e8), (85.0, None), (110.0, 8e7)], 110.0)
