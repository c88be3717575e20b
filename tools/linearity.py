#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py   IIP3 against code and input power
# ----------------------------------------------------------------------------
# Reads the two twotone sweeps that `make linearity` leaves under
# build/linearity and writes doc/linearity.png.
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = "build/linearity"
FIGURES = ("pin_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db")


def figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition(" = ")
            if name in FIGURES:
                found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"error: {path} lacks {', '.join(missing)}")
    return found


def sweep(name):
    """Points of one --at sweep, sorted by the swept value."""
    folders = glob.glob(os.path.join(RUNS, name, "spec", "twotone", f"tt_{name}_*"))
    if not folders:
        raise SystemExit(f"error: no twotone runs under {RUNS}/{name}; run make linearity")
    points = []
    for folder in folders:
        value = float(re.search(rf"_{name}_(-?[\d.]+)$", folder).group(1))
        points.append((value, figures(os.path.join(folder, "post.log"))))
    return sorted(points, key=lambda point: point[0])


def netlist(name):
    """Which netlist of the core the runs simulated, read from their cells.spice."""
    kinds = set()
    for path in glob.glob(os.path.join(RUNS, name, "spec", "twotone", "*", "cells.spice")):
        with open(path) as handle:
            kinds.add("extracted core" if "* lna_core, extracted by Magic" in handle.read()
                      else "schematic")
    if len(kinds) != 1:
        raise SystemExit(f"error: {RUNS}/{name} has runs of {sorted(kinds) or 'no netlist'}")
    return kinds.pop()


def main():
    codes, powers = sweep("code"), sweep("pin")
    kind = netlist("code")

    print(f"IIP3 against code at tt, -25 dBm per tone ({kind})")
    print(f"{'code':>5}{'IIP3':>8}{'low':>8}{'high':>8}{'gain':>8}")
    for code, point in codes:
        print(f"{code:5.0f}{point['iip3_dbm']:8.2f}{point['iip3_low_dbm']:8.2f}"
              f"{point['iip3_high_dbm']:8.2f}{point['gain_db']:8.2f}")
    print(f"\nIIP3 against input power at tt, default code ({netlist('pin')})")
    print(f"{'dBm':>7}{'IIP3':>8}{'low':>8}{'high':>8}{'gain':>8}")
    for pin, point in powers:
        print(f"{pin:7.1f}{point['iip3_dbm']:8.2f}{point['iip3_low_dbm']:8.2f}"
              f"{point['iip3_high_dbm']:8.2f}{point['gain_db']:8.2f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for axis, points, label in ((left, codes, "secondary bias code"),
                                (right, powers, "input power per tone (dBm)")):
        x = [value for value, _ in points]
        for name, style in (("iip3_dbm", "o-"), ("iip3_low_dbm", "--"), ("iip3_high_dbm", ":")):
            axis.plot(x, [point[name] for _, point in points], style, label=name.replace("_dbm", ""))
        axis.set_xlabel(label)
        axis.set_ylabel("IIP3 (dBm)")
        axis.grid(True, alpha=0.4)
    left.legend(fontsize=7)
    figure.suptitle(f"gavlna IIP3 at tt, {kind}, make linearity", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/linearity.png")


if __name__ == "__main__":
    sys.exit(main())
