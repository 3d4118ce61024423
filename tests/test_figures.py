import pytest

from ott_thermometer.figures import need, parse


def test_parse_known_lines():
    text = "Circuit: x\ncount = 642\nfreq_mhz = 100.31\nnote: done\n"
    assert parse(text) == {"count": 642.0, "freq_mhz": 100.31}


def test_non_finite_figure_fails():
    with pytest.raises(ValueError):
        parse("count = nan\n")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="f85_hz"):
        need(parse("f25_hz = 1e8\n"), "f25_hz", "f85_hz")
