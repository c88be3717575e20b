#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_table.py   Volterra model beside the transistors at each corner
# ----------------------------------------------------------------------------
import os
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLUMNS = [
    ("IIP3", "dBm", ("model", "model_iip3_dbm"), ("twotone", "iip3_dbm")),
    ("S21", "dB", ("model", "model_gain_db"), ("ac", "gain_db")),
    ("NF", "dB", ("model", "model_nf_db"), ("noise", "nf_db")),
]


def figures(path):
    try:
        with open(path) as handle:
            found = dict(match.groups() for match in map(FIGURE.match, handle.read().splitlines())
                         if match)
    except FileNotFoundError:
        raise SystemExit(f"error: {path} is missing; run make model")
    return {name: float(value) for name, value in found.items()}


def log_of(spec, bench, corner):
    name = "command.log" if bench == "model" else "post.log"
    return os.path.join(spec, bench, corner, name)


def main(spec, corners):
    print("Model and transistors on the extracted core at each corner, from one run of")
    print(f"make model ({spec}).")
    header = f"{'corner':<10}"
    for label, unit, _, _ in COLUMNS:
        header += f"{label + ' model':>14}{label + ' transistors':>18}{'difference':>12}"
    print(header)
    for corner in corners:
        line = f"{corner:<10}"
        for label, unit, (model_bench, model_name), (bench, name) in COLUMNS:
            model = figures(log_of(spec, model_bench, corner))
            transistors = figures(log_of(spec, bench, corner))
            for source, key in ((model, model_name), (transistors, name)):
                if key not in source:
                    raise SystemExit(f"error: {corner}: no figure {key}")
            difference = model[model_name] - transistors[name]
            line += (f"{model[model_name]:>10.2f} {unit:<3}{transistors[name]:>14.2f} {unit:<3}"
                     f"{difference:>+8.2f} dB ")
        print(line)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2].split(","))
