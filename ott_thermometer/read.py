"""Read the count of a system-bench log as a temperature, with the typical part's trim record."""

import sys

from .conversion import TrimRecord, frequency, reading
from .figures import need, parse


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m ott_thermometer.read SYSTEM_LOG")
    from . import curvature

    with open(argv[1]) as log:
        (count,) = need(parse(log.read()), "count")
    if count != int(count):
        raise SystemExit(f"count {count} is not a whole number")
    f = frequency(int(count), 0)
    record = TrimRecord(**curvature.TYPICAL_RECORD)
    print(f"count = {int(count)}")
    print(f"frequency_mhz = {f / 1e6:.3f}")
    print(f"temperature_c = {reading(f, record, curvature.K):.2f}")


if __name__ == "__main__":
    main(sys.argv)
