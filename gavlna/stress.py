# ----------------------------------------------------------------------------
# stress.py   largest terminal voltages of the mixer's devices
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from itertools import combinations

import numpy as np

from gavlna.compression import load_record
from gavlna.loopgain import LoopError, signoff_paths
from gavlna.model import ModelError, ahead_of_control, overrides, read, run_ngspice, without_includes
from gavlna.spectrum import WaveformError

DECK    = "benches/mixer_stress.sp"
PARENTS = ["spice/mix_core.spice", "spice/gavmix.spice", "benches/mixer_board.spice"]

# Ratings across any two terminals. The thick-oxide devices are held at
# their 5.5 V gate rating for every pair, as in the amplifier.
THIN_OXIDE_V  = 1.98
THICK_OXIDE_V = 5.5
RATINGS = {"01v8": THIN_OXIDE_V, "g5v0d10v5": THICK_OXIDE_V}
TERMINALS = ("drain", "gate", "source", "bulk")


class StressError(Exception):
    pass


# ============================================================================
# Devices from the expanded listing
# ============================================================================
def devices(path):
    """MOSFETs as (name, model, nodes of d g s b) and diodes as (name, model, nodes)."""
    mosfets, diodes = [], []
    with open(path) as handle:
        for line in handle:
            _, colon, rest = line.partition(":")
            fields = rest.split()
            if not colon or not fields:
                continue
            if fields[0].startswith("m."):
                if len(fields) < 5:
                    raise StressError(f"{path}: MOSFET line with fewer than four nodes: {line.strip()[:60]}")
                mosfets.append((fields[0], fields[0].rsplit(".", 1)[-1], tuple(fields[1:5])))
            elif fields[0].startswith("d."):
                if len(fields) < 3:
                    raise StressError(f"{path}: diode line with fewer than two nodes: {line.strip()[:60]}")
                diodes.append((fields[0], fields[0].rsplit(".", 1)[-1], tuple(fields[1:3])))
    if not mosfets:
        raise StressError(f"{path}: no MOSFET in the listing")
    return mosfets, diodes


def rating_of(model):
    for mark, volts in RATINGS.items():
        if mark in model:
            return volts
    raise StressError(f"no rating known for {model}")


def nodes_of(mosfets, diodes):
    return sorted({node for _, _, nodes in mosfets + diodes for node in nodes if node != "0"})


# ============================================================================
# Worst pair
# ============================================================================
def worst_pairs(columns, mosfets, diodes, start_s=0.0):
    """Largest |v(a) - v(b)| over the record for each device, worst first.

    columns maps a node to its voltage and holds 'time'; node 0 is ground.
    """
    time = columns["time"]
    window = time >= start_s
    if np.count_nonzero(window) < 16:
        raise WaveformError("fewer than 16 points in the stress window")

    def voltage(node):
        if node == "0":
            return np.zeros(np.count_nonzero(window))
        if node not in columns:
            raise WaveformError(f"the record lacks v({node})")
        return columns[node][window]

    found = []
    for name, model, nodes in mosfets:
        for (first, a), (second, b) in combinations(zip(TERMINALS, nodes), 2):
            volts = float(np.max(np.abs(voltage(a) - voltage(b))))
            found.append((volts, name, f"{first} to {second}", rating_of(model)))
    esd = [(float(np.max(np.abs(voltage(nodes[0]) - voltage(nodes[1])))), name, "anode to cathode", None)
           for name, model, nodes in diodes]
    return sorted(found, reverse=True), sorted(esd, reverse=True)


def record_columns(path):
    time, columns = load_record(path)
    named = {"time": time}
    for vector, values in columns.items():
        if not (vector.startswith("v(") and vector.endswith(")")):
            raise WaveformError(f"{path}: unexpected vector {vector}")
        named[vector[2:-1]] = values
    return named


# ============================================================================
# Bench
# ============================================================================
def circuit(header, netlist):
    title, body = without_includes(read(DECK))
    parents = "".join(read(path) for path in PARENTS)
    body = ahead_of_control(body, overrides(header, parents, body))
    head, _, control = body.partition("\n.control\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{parents}{head}\n", control


def main(argv=None):
    from gavlna.post import say
    parser = argparse.ArgumentParser(prog="python3 -m gavlna.stress")
    parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_paths()
        text, control = circuit(header, netlist)
        run_ngspice(folder, "stress_listing.sp", text + ".control\nop\nlisting e > stress_listing.txt\n.endc\n.end\n")
        mosfets, diodes = devices(os.path.join(folder, "stress_listing.txt"))
        nodes = nodes_of(mosfets, diodes)
        vectors = " ".join(f"v({node})" for node in nodes)
        run_ngspice(folder, "stress.sp", text + ".control\nrun\nset wr_vecnames\nlinearize\n"
                    f"wrdata stress.dat {vectors}\n.endc\n.end\n")
        pairs, esd = worst_pairs(record_columns(os.path.join(folder, "stress.dat")), mosfets, diodes)
        for figure, rating_v in (("stress_v", THIN_OXIDE_V), ("stress_hv_v", THICK_OXIDE_V)):
            rated = [pair for pair in pairs if pair[3] == rating_v]
            if not rated:
                raise StressError(f"no device rated {rating_v:g} V in the listing")
            volts, name, pair, _ = rated[0]
            say(figure, volts)
            count = len({device for _, device, _, _ in rated})
            print(f"{figure} is {name} {pair}, rated {rating_v:g} V, worst of {count} MOSFETs")
            shown = []
            for volts, name, pair, _ in rated:
                if name not in shown and len(shown) < 5:
                    shown.append(name)
                    print(f"  {name} {pair}: {volts:.4f} V")
        # Every diode of the listing counts: the ESD diodes on the pins and
        # the junctions inside the kit's poly resistors.
        if not esd:
            raise StressError("no diode in the listing")
        say("stress_diode_v", esd[0][0])
        for volts, name, _, _ in esd[:6]:
            print(f"{name}: {volts:.4f} V")
    except (OSError, StressError, LoopError, ModelError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
