#!/usr/bin/env python3
"""Largest node moves between Newton iterations, from an ngspice log taken with osdi_probe's dump."""
import argparse
import math
import re


def listing_names(text):
    """Node names by index, from ngspice's initial transient solution (its order is the matrix order)."""
    names = {}
    block = re.search(r"^Node\s+Voltage\s*\n-+\s+-+\s*\n(.*?)\n\s*\n", text, re.S | re.M)
    if block:
        for index, line in enumerate(block[1].splitlines(), start=1):
            names[index] = line.split()[0]
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--time", help="the attempted time point, as printed in the DUMP lines")
    parser.add_argument("--count", type=int, default=6, help="moves shown for each iteration")
    arguments = parser.parse_args()

    text = open(arguments.log).read()
    names = listing_names(text)
    dumps = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("probe NAMES"):
            for index, name in enumerate(words[2:], start=1):
                names.setdefault(index, name)
        elif line.startswith("probe DUMP"):
            time, number = words[2][2:], int(words[3][2:])
            if arguments.time is None or time == arguments.time:
                dumps.append((time, number, [float(value) for value in words[4:]]))

    # several libraries dump the same iterate, and the longest vector covers the most nodes
    longest = max(len(values) for _, _, values in dumps)
    dumps = [dump for dump in dumps if len(dump[2]) == longest]
    for (_, _, before), (time, number, after) in zip(dumps, dumps[1:]):
        if number == 1:
            print(f"t={time} starts from the previous iterate")
        moves = []
        for index, (old, new) in enumerate(zip(before, after), start=1):
            move = abs(new - old) if math.isfinite(new) and math.isfinite(old) else math.inf
            moves.append((move, index, old, new))
        moves.sort(key=lambda item: item[0], reverse=True)
        shown = "; ".join(f"{names.get(index, index)} {old:.4g} -> {new:.4g}"
                          for _, index, old, new in moves[:arguments.count])
        print(f"t={time} iteration {number}: {shown}")


if __name__ == "__main__":
    main()
