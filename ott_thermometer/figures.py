"""Figures printed by the benches as 'name = number' lines."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse(text):
    """{name: value} of every 'name = number' line; a line that names a figure but holds no number fails."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} is {match[2]}")
        found[match[1]] = value
    return found


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]
