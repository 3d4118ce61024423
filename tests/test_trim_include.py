from pathlib import Path

import pytest

from ott_thermometer import TrimRecord, curvature
from ott_thermometer.write_curvature import trim_include

ROOT = Path(__file__).resolve().parent.parent


def levels(text):
    """Source level of each trim pin in an include."""
    result = {}
    for line in text.splitlines():
        if line.startswith("v"):
            name, _, _, level = line.split()
            result[name[1:]] = float(level)
    return result


def test_committed_include_matches_record():
    committed = (ROOT / "benches" / "typical_trim.sp").read_text()
    assert committed == trim_include(TrimRecord(**curvature.TYPICAL_RECORD))


def test_codes_known_answer():
    # rtrim 4 is bit 2 alone, itrim 6 is bits 1 and 2
    pins = levels(trim_include(TrimRecord(rtrim=4, itrim=6, f25=60e6, f85=50e6)))
    assert pins == {"rtrim0": 0, "rtrim1": 0, "rtrim2": 1.2, "itrim0": 0, "itrim1": 1.2, "itrim2": 1.2, "itrim3": 0}


def test_codes_in_both_orders():
    low = levels(trim_include(TrimRecord(rtrim=1, itrim=8, f25=60e6, f85=50e6)))
    high = levels(trim_include(TrimRecord(rtrim=4, itrim=1, f25=60e6, f85=50e6)))
    assert (low["rtrim0"], low["rtrim2"], low["itrim0"], low["itrim3"]) == (1.2, 0, 0, 1.2)
    assert (high["rtrim0"], high["rtrim2"], high["itrim0"], high["itrim3"]) == (0, 1.2, 1.2, 0)


def test_every_pin_has_a_source_resistance():
    text = trim_include(TrimRecord(rtrim=7, itrim=15, f25=60e6, f85=50e6))
    for pin in ("rtrim0", "rtrim1", "rtrim2", "itrim0", "itrim1", "itrim2", "itrim3"):
        assert f"r{pin} {pin}_source {pin} 1k" in text


@pytest.mark.parametrize("record", [None, {"rtrim": 4, "itrim": 6}, (4, 6)])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        trim_include(record)
