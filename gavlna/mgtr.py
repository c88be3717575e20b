# ----------------------------------------------------------------------------
# mgtr.py   two-tone improvement over code 0, ST to SR ratio
# ----------------------------------------------------------------------------
import os
import sys

from gavlna.loopgain import LoopError, signoff_paths
from gavlna.model import (AMPLIFIER, BOARD, ModelError, ahead_of_control, overrides, read,
                          run_ngspice, without_includes)
from gavlna.spectrum import WaveformError

DECK = "benches/mgtr.sp"


class BenchError(Exception):
    pass


# ============================================================================
# Replica devices
# ============================================================================
ST_UNITS = 36




def mosfets(path):
    """Expanded MOSFET lines of 'listing e' as (name, drain, gate, source)."""
    found = []
    with open(path) as handle:
        for line in handle:
            _, colon, rest = line.partition(":")
            fields = rest.split()
            if colon and fields and fields[0].startswith("m."):
                if len(fields) < 5:
                    raise BenchError(f"{path}: MOSFET line with fewer than four nodes: {line.strip()[:60]}")
                found.append(tuple(fields[:4]))
    if not found:
        raise BenchError(f"{path}: no MOSFET in the listing")
    return found


def replica_devices(devices):
    """ST units by their gate net, and the one SR device by its gate and drain nets."""
    st = [device for device in devices if device[2].endswith("gst_gate")]
    sr = [device for device in devices
          if device[2].endswith("srgate") and any(net.endswith("srdrain") for net in (device[1], device[3]))]
    if len(st) != ST_UNITS:
        raise BenchError(f"found {len(st)} ST units on gst_gate, expected {ST_UNITS}")
    if len(sr) != 1:
        raise BenchError(f"found {len(sr)} SR devices on srgate and srdrain, expected 1")
    drains = {net for device in st for net in (device[1], device[3]) if not net.endswith("src")}
    if len(drains) != 1:
        raise BenchError(f"ST units share no single drain net: {sorted(drains)}")
    sr_drain = next(net for net in (sr[0][1], sr[0][3]) if net.endswith("srdrain"))
    return st, sr[0], drains.pop(), sr_drain


def control_lines(st, sr, st_drain, sr_drain):
    """ngspice control lines that print the ST to SR ratio and both drains."""
    total = " + ".join(f"abs(@{device[0]}[id])" for device in st)
    return "\n".join([
        f"let st_id = {total}",
        f"let sr_id = abs(@{sr[0]}[id])",
        f"let st_ratio = st_id/({len(st)}*sr_id)",
        "let st_id_ua = st_id*1e6",
        "let sr_id_ua = sr_id*1e6",
        f"let st_drain_v = v({st_drain})",
        f"let sr_drain_v = v({sr_drain})",
        'echo "st_ratio = $&st_ratio"',
        'echo "st_id_ua = $&st_id_ua"',
        'echo "sr_id_ua = $&sr_id_ua"',
        'echo "st_drain_v = $&st_drain_v"',
        'echo "sr_drain_v = $&sr_drain_v"',
        ""])



# ============================================================================
# Bench
# ============================================================================
def decks(header, netlist):
    """The listing deck and the bench deck, each complete but for its control lines."""
    title, body = without_includes(read(DECK))
    board = read(BOARD)
    body = ahead_of_control(body, overrides(header, board, body))
    head, _, control = body.partition("\n.control\n")
    circuit = f"{title}\n.include {header}\n.include {netlist}\n{read(AMPLIFIER)}{board}{head}\n"
    return circuit, control


def main(argv=None):
    from gavlna.post import mgtr_figures, say
    argv = sys.argv[1:] if argv is None else argv
    replica = argv[:1] == ["replica"]
    try:
        if argv and not replica:
            raise BenchError(f"unknown mode {argv[0]!r}; give replica or nothing")
        header, netlist, folder = signoff_paths()
        circuit, control = decks(header, netlist)

        # ST to SR ratio from an operating point, every corner
        if replica:
            run_ngspice(folder, "mgtr_listing.sp",
                        circuit + ".control\nop\nlisting e > mgtr_listing.txt\n.endc\n.end\n")
            found = replica_devices(mosfets(os.path.join(folder, "mgtr_listing.txt")))
            printed = run_ngspice(folder, "mgtr_replica.sp",
                                  circuit + ".control\nop\n" + control_lines(*found) + ".endc\n.end\n")
            for name in ("st_ratio", "st_id_ua", "sr_id_ua", "st_drain_v", "sr_drain_v"):
                if name not in printed:
                    raise BenchError(f"mgtr_replica.sp printed no {name}")
                say(name, printed[name])
            return 0

        # two-tone improvement over code 0
        run_ngspice(folder, "mgtr.sp", circuit + ".control\n" + control)
        mgtr_figures(folder)
    except (OSError, BenchError, LoopError, ModelError, WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
