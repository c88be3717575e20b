#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sim_table.py   bench figures beside their limits
# ----------------------------------------------------------------------------
import csv
import glob
import os
import re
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


def core_netlist(values, bench):
    """Which netlist of the amplifier's core one bench's runs simulated.

    A bench of the mixer alone holds no amplifier core; its blocks are all
    schematics, which the table says.
    """
    kinds = set()
    for folder in glob.glob(os.path.join(os.path.dirname(values), bench, "*")):
        text = ""
        for name in ("cells.spice", "run.sp"):
            if os.path.isfile(os.path.join(folder, name)):
                with open(os.path.join(folder, name)) as handle:
                    text += handle.read()
        if "* lna_core, extracted by Magic" in text:
            kinds.add("extracted")
        elif re.search(r"(?im)^\.subckt (lna_core|mgtr_pair)\b", text):
            kinds.add("schematic")
        elif re.search(r"(?im)^\.subckt mix_gm\b", text):
            kinds.add("mixer only")
    if len(kinds) != 1:
        raise SystemExit(f"error: the runs of {bench} beside {values} hold {sorted(kinds) or 'no core'}")
    return kinds.pop()


def main(config, values):
    rows = rows_of(config)
    with open(values) as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise SystemExit(f"error: {values} holds no figures")
    print("The core is the amplifier's extracted layout or schematic as each bench ran it;")
    print("every other block is a schematic, and \"mixer only\" marks a bench without the amplifier.")
    print(f"{'row':<28}{'where':<16}{'value':>10}  {'unit':<5}{'limit':<18}core")
    for entry in found:
        row = rows.get(entry["row"])
        if row is None:
            raise SystemExit(f"error: row {entry['row']} is not in {config}")
        print(f"{entry['row']:<28}{entry['where']:<16}{float(entry['value']):>10.5g}  "
              f"{entry['unit']:<5}{limit(row):<18}{core_netlist(values, row['figure'].split('.')[0])}")


if __name__ == "__main__":
    main(*sys.argv[1:])
