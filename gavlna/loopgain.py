# ----------------------------------------------------------------------------
# loopgain.py   SR follower loop opened inside the simulated core
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

# The core that holds each bias_aux, where it is read, and the testbench
# that opens its loop. lna_core is a listed cell, so it comes with the
# netlist that signoff hands over (drawn or not); mix_core is a parent of
# listed cells and is read from its own file.
CORES = {"amplifier": ("lna_core", None, "benches/loopgain.sp"),
         "mixer":     ("mix_core", "spice/mix_core.spice", "benches/mixer_loopgain.sp")}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LoopError(Exception):
    pass


# ============================================================================
# Core with the loop opened
# ============================================================================
def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise LoopError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def open_core(text, cell="lna_core"):
    """The core as CELL_open, with srtop and srfol as two more ports.

    In the schematic the loop closes where xaux gets srtop twice. In an
    extracted core it closes at the gate of the follower, the one
    nfet_01v8_lvt with its drain on vdd and its gate on srtop.
    """
    lines = subcircuit(text, cell).splitlines()
    header = lines[0].split()
    if "srtop" in header or "srfol" in header:
        raise LoopError(f"{cell} already has a port named srtop or srfol")
    lines[0] = " ".join([".subckt", f"{cell}_open"] + header[2:-2] + ["srtop", "srfol"] + header[-2:])

    opened = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if (fields and fields[0].lower() == "xaux" and fields[-1] == "bias_aux"
                and fields[7:9] == ["srtop", "srtop"]):
            fields[8] = "srfol"
            lines[index] = " ".join(fields)
            opened += 1
        elif (len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8_lvt"
                and fields[1] == "vdd" and fields[2] == "srtop"):
            fields[2] = "srfol"
            lines[index] = " ".join(fields)
            opened += 1
    if opened != 1:
        raise LoopError(f"found {opened} places to open the SR loop in {cell}, not one")
    if not re.search(r"(?m)^\S+(\s+\S+)*\s+srtop\s", "\n".join(lines[1:])):
        raise LoopError(f"nothing in {cell} is left on srtop")
    return "\n".join(lines) + "\n"


# ============================================================================
# Testbench through signoff
# ============================================================================
def signoff_paths():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise LoopError(f"{missing} is not set; run this through signoff")


def run_deck(path, folder):
    """ngspice on one deck, its log beside it; the lines it printed, or an error."""
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.splitext(path)[0] + ".log", "w") as handle:
        handle.write(run.stdout + run.stderr)
    errors = [line for line in run.stdout.splitlines() if line.startswith("Error")]
    if run.returncode or errors:
        raise LoopError(f"ngspice failed on {path}: {errors[:3] or run.returncode}")
    return run.stdout.splitlines()


def run_opened(deck, header, netlist, folder, circuit):
    """The figures that ngspice prints for deck with circuit ahead of its body."""
    with open(deck) as handle:
        title, body = handle.read().split("\n", 1)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{circuit}{body}")
    figures = [line for line in run_deck(path, folder) if FIGURE.match(line)]
    if not figures:
        raise LoopError(f"ngspice printed no figures on {path}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    which = argv[0] if argv else "amplifier"
    if which not in CORES:
        print(f"error: no core named {which!r}; choose from {', '.join(CORES)}", file=sys.stderr)
        return 1
    cell, source, deck = CORES[which]
    try:
        header, netlist, folder = signoff_paths()
        with open(source or netlist) as handle:
            core = open_core(handle.read(), cell)
        figures = run_opened(deck, header, netlist, folder, core)
    except (OSError, LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
