# ----------------------------------------------------------------------------
# ifloops.py   IF stage loops opened inside the whole mixer
# ----------------------------------------------------------------------------
import re
import sys

from gavlna.loopgain import LoopError, run_opened, signoff_paths, subcircuit

DECK   = "benches/mixer_if_loops.sp"
FILES  = {"mix_if": "spice/mix_if.spice", "mix_core": "spice/mix_core.spice",
          "gavmix": "spice/gavmix.spice", "board": "benches/mixer_board.spice"}
OPENED = ["fbp", "fbn", "cmfb", "cmfbl", "trim", "triml"]


# ============================================================================
# Opening the loops
# ============================================================================
def renamed(header, ports):
    """A .subckt line as NAME_open with the opened nets added after its ports."""
    fields = header.split()
    if any(port in fields[2:] for port in ports):
        raise LoopError(f"{fields[1]} already has a port named like {', '.join(ports)}")
    return " ".join([".subckt", f"{fields[1]}_open"] + fields[2:] + ports)


def open_stage(text):
    """mix_if as mix_if_open, each loop broken at one net.

    The differential loop opens where Rf and Cf meet the outputs (fbp, fbn),
    the output common-mode loop between cmfb and the gates of the first-stage
    loads (cmfbl), and the drain loop between trim and the sink gates (triml).
    """
    lines = subcircuit(text, "mix_if").splitlines()
    lines[0] = renamed(lines[0], OPENED)
    counts = {"fbp": 0, "fbn": 0, "cmfbl": 0, "triml": 0}
    for index, line in enumerate(lines[1:], 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        if re.search(r"__(res|cap)_", model):
            for output, drain, opened in (("ifp", "dp", "fbp"), ("ifn", "dn", "fbn")):
                if sorted(fields[1:3]) == sorted([output, drain]):
                    fields[fields.index(output)] = opened
                    counts[opened] += 1
        elif "fet" in model and len(fields) > 4:
            if fields[2] == "cmfb" and fields[1] != "cmfb":
                fields[2] = "cmfbl"
                counts["cmfbl"] += 1
            elif fields[2] == "trim":
                fields[2] = "triml"
                counts["triml"] += 1
        lines[index] = " ".join(fields)
    missing = [net for net, count in counts.items() if count == 0]
    if missing:
        raise LoopError(f"mix_if has nothing to open at {', '.join(missing)}")
    return "\n".join(lines) + "\n", counts


def open_parent(text, name, child):
    """NAME as NAME_open, passing the opened nets on to its one CHILD instance."""
    lines = subcircuit(text, name).splitlines()
    lines[0] = renamed(lines[0], OPENED)
    found = 0
    for index, line in enumerate(lines[1:], 1):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and child in fields:
            at = fields.index(child)
            fields = fields[:at] + OPENED + [f"{child}_open"] + fields[at + 1:]
            lines[index] = " ".join(fields)
            found += 1
    if found != 1:
        raise LoopError(f"found {found} instances of {child} in {name}, not one")
    return "\n".join(lines) + "\n"


def open_board(text):
    """The board with its gavmix instance opened."""
    lines = text.splitlines()
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "gavmix":
            lines[index] = " ".join(fields[:-1] + OPENED + ["gavmix_open"])
            found += 1
    if found != 1:
        raise LoopError(f"found {found} gavmix instances on the board, not one")
    return "\n".join(lines) + "\n"


# ============================================================================
# Testbench through signoff
# ============================================================================
def main(argv=None):
    try:
        header, netlist, folder = signoff_paths()
        texts = {}
        for name, path in FILES.items():
            with open(path) as handle:
                texts[name] = handle.read()
        stage, counts = open_stage(texts["mix_if"])
        core = open_parent(texts["mix_core"], "mix_core", "mix_if")
        top = open_parent(texts["gavmix"], "gavmix", "mix_core")
        board = open_board(texts["board"])
        figures = run_opened(DECK, header, netlist, folder, f"{stage}{core}{top}{board}")
    except (OSError, LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("opened: " + ", ".join(f"{count} at {net}" for net, count in counts.items()))
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
