#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py   IIP3 against code and input power
# ----------------------------------------------------------------------------
# Reads the twotone and model sweeps that `make linearity` leaves under
# build/linearity and writes doc/linearity.png. The model's curve against
# input power is evaluated from the inputs of its code 8 run. A run that gave
# no figures is printed as a miss, left out of the plot and named in its
# title, and the script then exits 1.
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from gavlna import model

RUNS = "build/linearity"
FIGURES = ("pin_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db")


def figures(path):
    """The printed figures of one run, or None when the run gave none."""
    if not os.path.isfile(path):
        return None
    found = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition(" = ")
            if name in FIGURES:
                found[name] = float(value)
    if not found:
        return None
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


def model_sweep():
    """Model IIP3 against code, from each run's printed figures."""
    folders = glob.glob(os.path.join(RUNS, "model", "spec", "model", "tt_code_*"))
    if not folders:
        raise SystemExit(f"error: no model runs under {RUNS}/model; run make linearity")
    points = {}
    for folder in folders:
        code = float(re.search(r"_code_(-?[\d.]+)$", folder).group(1))
        with open(os.path.join(folder, "command.log")) as handle:
            found = dict(line.strip().split(" = ") for line in handle if " = " in line)
        if "model_iip3_dbm" not in found:
            raise SystemExit(f"error: {folder}/command.log has no model_iip3_dbm")
        points[code] = float(found["model_iip3_dbm"])
    return points


def model_against_power(powers):
    """Model IIP3 at each tone power, from the inputs of the code 8 run."""
    folder = os.path.join(RUNS, "model", "spec", "model", "tt_code_8.0")
    try:
        _, pair, network, _ = model.load_inputs(folder, os.path.join(folder, "cells.spice"))
    except model.ModelError as error:
        raise SystemExit(f"error: {error}")
    return [(pin, model.two_tone(pair, network, model.TONE_LOW_HZ, model.TONE_HIGH_HZ,
                                 pin)["iip3_dbm"]) for pin in powers]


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
    model_by_code = model_sweep()
    if sorted(model_by_code) != [code for code, _ in codes]:
        raise SystemExit("error: the model and twotone code sweeps differ")
    missed = [f"code {code:.0f}" for code, point in codes if point is None]
    missed += [f"{pin:.1f} dBm" for pin, point in powers if point is None]
    for label, points in (("code", codes), ("pin", powers)):
        for value, point in points:
            if point is None:
                print(f"miss: twotone at {label}={value:g} gave no figures; see its run.log")
    codes = [(code, point) for code, point in codes if point is not None]
    powers = [(pin, point) for pin, point in powers if point is not None]
    model_codes = [(code, model_by_code[code]) for code, _ in codes]
    model_powers = model_against_power([pin for pin, _ in powers])

    print(f"IIP3 against code at tt, -25 dBm per tone ({kind})")
    print(f"{'code':>5}{'IIP3':>8}{'low':>8}{'high':>8}{'gain':>8}{'model':>8}{'error':>8}")
    for (code, point), (_, predicted) in zip(codes, model_codes):
        print(f"{code:5.0f}{point['iip3_dbm']:8.2f}{point['iip3_low_dbm']:8.2f}"
              f"{point['iip3_high_dbm']:8.2f}{point['gain_db']:8.2f}{predicted:8.2f}"
              f"{predicted - point['iip3_dbm']:+8.2f}")
    print(f"\nIIP3 against input power at tt, default code ({netlist('pin')})")
    print(f"{'dBm':>7}{'IIP3':>8}{'low':>8}{'high':>8}{'gain':>8}{'model':>8}")
    for (pin, point), (_, predicted) in zip(powers, model_powers):
        print(f"{pin:7.1f}{point['iip3_dbm']:8.2f}{point['iip3_low_dbm']:8.2f}"
              f"{point['iip3_high_dbm']:8.2f}{point['gain_db']:8.2f}{predicted:8.2f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for axis, points, predicted, label in ((left, codes, model_codes, "secondary bias code"),
                                           (right, powers, model_powers,
                                            "input power per tone (dBm)")):
        x = [value for value, _ in points]
        for name, style in (("iip3_dbm", "o-"), ("iip3_low_dbm", "--"), ("iip3_high_dbm", ":")):
            axis.plot(x, [point[name] for _, point in points], style,
                      label=name.replace("_dbm", "") + ", transistors")
        axis.plot(x, [value for _, value in predicted], "s-", color="black", markersize=3,
                  label="iip3, model")
        axis.set_xlabel(label)
        axis.set_ylabel("IIP3 (dBm)")
        axis.grid(True, alpha=0.4)
    left.legend(fontsize=7)
    title = f"gavlna IIP3 at tt, transistors ({kind}) and model, make linearity"
    if missed:
        title += f"\nno transistor value at {', '.join(missed)}"
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/linearity.png")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
