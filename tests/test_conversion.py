import math

import pytest

from ott_thermometer import TrimRecord, choose_itrim, choose_rtrim, fit_curvature, frequency, reading, worst

# Falling frequency, as the sensor gives: 100 MHz at 25 C, 80 MHz at 85 C
RECORD = TrimRecord(rtrim=3, itrim=8, f25=100e6, f85=80e6)


def test_trim_points_read_exactly():
    assert reading(100e6, RECORD, 0.1) == pytest.approx(25.0, abs=1e-9)
    assert reading(80e6, RECORD, 0.1) == pytest.approx(85.0, abs=1e-9)


def test_linear_known_answers():
    # 90 MHz is halfway, 110 MHz half a span below 25 C
    assert reading(90e6, RECORD, 0.0) == pytest.approx(55.0, abs=1e-9)
    assert reading(110e6, RECORD, 0.0) == pytest.approx(-5.0, abs=1e-9)


def test_curvature_known_answer():
    # x = 0.5 gives 25 + 60 (0.5 - 0.25 k); k = 0.2 takes 3 C off
    assert reading(90e6, RECORD, 0.2) == pytest.approx(52.0, abs=1e-9)
    assert reading(90e6, RECORD, -0.2) == pytest.approx(58.0, abs=1e-9)


def test_swapped_trim_points_change_the_answer():
    swapped = TrimRecord(rtrim=3, itrim=8, f25=80e6, f85=100e6)
    assert reading(95e6, swapped, 0.0) == pytest.approx(70.0, abs=1e-9)
    assert reading(95e6, RECORD, 0.0) == pytest.approx(40.0, abs=1e-9)


def test_frequency_from_count():
    assert frequency(640, 0) == pytest.approx(100e6)
    assert frequency(10240, 1) == pytest.approx(100e6)
    assert frequency(640, 1) == pytest.approx(6.25e6)


@pytest.mark.parametrize("count", [-1, 2**15, 3.5, "640", None, True])
def test_garbled_count_fails(count):
    with pytest.raises(ValueError):
        frequency(count, 0)


def test_saturated_count_fails():
    with pytest.raises(ValueError, match="saturated"):
        frequency(2**15 - 1, 1)


@pytest.mark.parametrize("range_bit", [2, -1, None, "1"])
def test_garbled_range_fails(range_bit):
    with pytest.raises(ValueError):
        frequency(640, range_bit)


@pytest.mark.parametrize("f", [math.nan, math.inf, None, "90e6"])
def test_garbled_frequency_fails(f):
    with pytest.raises(ValueError):
        reading(f, RECORD, 0.0)


@pytest.mark.parametrize("fields", [
    dict(rtrim=8, itrim=0, f25=1e8, f85=8e7),
    dict(rtrim=0, itrim=16, f25=1e8, f85=8e7),
    dict(rtrim=0, itrim=0, f25=-1e8, f85=8e7),
    dict(rtrim=0, itrim=0, f25=1e8, f85=1e8),
    dict(rtrim=0, itrim=0, f25=None, f85=8e7),
    dict(rtrim=0, itrim=0, f25=1e8, f85=math.nan),
])
def test_bad_record_fails(fields):
    with pytest.raises(ValueError):
        TrimRecord(**fields)


def test_missing_record_field_fails():
    with pytest.raises(TypeError):
        TrimRecord(rtrim=0, itrim=0, f25=1e8)
