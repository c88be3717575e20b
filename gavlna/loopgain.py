# ----------------------------------------------------------------------------
# loopgain.py   SR follower loop opened inside the simulated core
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

DECK = "benches/loopgain.sp"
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


def open_core(text):
    """lna_core as lna_core_open, with srtop and srfol as two more ports.

    In the schematic the loop closes where xaux gets srtop twice. In an
    extracted core it closes at the gate of the follower, the one
    nfet_01v8_lvt with its drain on vdd and its gate on srtop.
    """
    lines = subcircuit(text, "lna_core").splitlines()
    header = lines[0].split()
    if "srtop" in header or "srfol" in header:
        raise LoopError("lna_core already has a port named srtop or srfol")
    lines[0] = " ".join([".subckt", "lna_core_open"] + header[2:-2] + ["srtop", "srfol"] + header[-2:])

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
        raise LoopError(f"found {opened} places to open the SR loop in lna_core, not one")
    if not re.search(r"(?m)^\S+(\s+\S+)*\s+srtop\s", "\n".join(lines[1:])):
        raise LoopError("nothing in lna_core is left on srtop")
    return "\n".join(lines) + "\n"


# ============================================================================
# Bench
# ============================================================================
def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1
    try:
        with open(netlist) as handle:
            core = open_core(handle.read())
    except (OSError, LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    path = os.path.join(folder, "loopgain.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{core}{body}")

    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loopgain.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    errors = [line for line in run.stdout.splitlines() if line.startswith("Error")]
    figures = [line for line in run.stdout.splitlines() if FIGURE.match(line)]
    if run.returncode or errors or not figures:
        print(f"error: ngspice failed on {path}: {errors[:3] or run.returncode}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
