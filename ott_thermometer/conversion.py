"""Count to frequency, frequency to degrees."""

import dataclasses
import math

TRIM_LOW_C = 25.0
TRIM_HIGH_C = 85.0
GATE_CYCLES = {0: 64, 1: 1024}
CLOCK_HZ = 10e6


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class TrimRecord:
    rtrim: int
    itrim: int
    f25: float
    f85: float

    def __post_init__(self):
        if not (isinstance(self.rtrim, int) and 0 <= self.rtrim <= 7):
            raise ValueError(f"rtrim must be an integer 0 to 7, not {self.rtrim!r}")
        if not (isinstance(self.itrim, int) and 0 <= self.itrim <= 15):
            raise ValueError(f"itrim must be an integer 0 to 15, not {self.itrim!r}")
        for name in ("f25", "f85"):
            if _finite(name, getattr(self, name)) <= 0:
                raise ValueError(f"{name} must be positive")
        if self.f85 == self.f25:
            raise ValueError("f25 and f85 are equal, so the record gives no slope")


def frequency(count, range_bit):
    """Oscillator frequency from a count over the gate that range selects."""
    if range_bit not in GATE_CYCLES:
        raise ValueError(f"range must be 0 or 1, not {range_bit!r}")
    if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count < 2**15:
        raise ValueError(f"count must be an integer 0 to 32767, not {count!r}")
    if count == 2**15 - 1:
        raise ValueError("count saturated")
    return count * CLOCK_HZ / GATE_CYCLES[range_bit]


def reading(f, record, k):
    """Temperature from frequency, through both trim points and the shared curvature k."""
    f, k = _finite("f", f), _finite("k", k)
    x = (f - record.f25) / (record.f85 - record.f25)
    return TRIM_LOW_C + (TRIM_HIGH_C - TRIM_LOW_C) * (x + k * x * (x - 1))
