#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sim_table.py   bench figures beside their limits
# ----------------------------------------------------------------------------
import csv
import glob
import os
import sys
import tomllib


def rows_of(config):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    rows = {}
    for path in [settings["include"]] if "include" in settings else []:
        rows |= rows_of(path)
    for row in settings.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def core_netlist(values):
    """Which netlist of the core the runs beside values.csv simulated."""
    kinds = set()
    for path in glob.glob(os.path.join(os.path.dirname(values), "*", "*", "cells.spice")):
        with open(path) as handle:
            kinds.add("extracted" if "* lna_core, extracted by Magic" in handle.read() else "schematic")
    if len(kinds) != 1:
        raise SystemExit(f"error: the runs beside {values} mix netlists of the core {sorted(kinds)}")
    return kinds.pop()


def main(config, values):
    rows = rows_of(config)
    print(f"lna_core: {core_netlist(values)}; the other blocks are schematics")
    with open(values) as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise SystemExit(f"error: {values} holds no figures")
    print(f"{'row':<24}{'where':<16}{'value':>10}  {'unit':<5}limit")
    for entry in found:
        row = rows.get(entry["row"])
        if row is None:
            raise SystemExit(f"error: row {entry['row']} is not in {config}")
        print(f"{entry['row']:<24}{entry['where']:<16}{float(entry['value']):>10.5g}  "
              f"{entry['unit']:<5}{limit(row)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
