#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wiring_pairs.py   wiring capacitance of the core by net pair
# ----------------------------------------------------------------------------
import collections
import sys

PAIRS = [("out", "cas"), ("src", "cas"), ("rfin", "cas"), ("rfin", "out"), ("rfin", "src"),
         ("cas", "vss"), ("src", "vss"), ("out", "vss"), ("rfin", "vss")]
TOTALS = ["cas", "src", "out", "rfin"]


def wiring(path):
    pairs = collections.Counter()
    totals = collections.Counter()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("Cw"):
                continue
            # the cascode node is flattened as xpair_cas
            first, second = (name.removeprefix("xpair_") for name in fields[1:3])
            value = float(fields[3]) * 1e15
            pairs[frozenset((first, second))] += value
            totals[first] += value
            totals[second] += value
    return pairs, totals


def main(path="build/extracted/lna_core.spice"):
    pairs, totals = wiring(path)
    for first, second in PAIRS:
        print(f"{first + '-' + second:10s} {pairs[frozenset((first, second))]:7.2f} fF")
    for net in TOTALS:
        print(f"{net + ' total':10s} {totals[net]:7.2f} fF")


if __name__ == "__main__":
    main(*sys.argv[1:2])
