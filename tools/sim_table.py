#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sim_table.py   table of bench figures from signoff sim logs
# ----------------------------------------------------------------------------
import re
import sys

LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def figures(path):
    found = []
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if not match or "=" not in match.group(3):
                continue
            bench, corner, rest = match.groups()
            for pair in rest.split(", "):
                name, _, value = pair.partition("=")
                found.append((bench, corner, name, value))
    if not found:
        raise SystemExit(f"error: {path} holds no figures")
    return found


def main(paths):
    rows = [row for path in paths for row in figures(path)]
    print(f"{'bench':<11}{'corner':<9}{'figure':<20}{'value':>14}")
    for bench, corner, name, value in rows:
        print(f"{bench:<11}{corner:<9}{name:<20}{value:>14}")


if __name__ == "__main__":
    main(sys.argv[1:])
