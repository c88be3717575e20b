# ----------------------------------------------------------------------------
# mixer_noise.py   SSB noise estimate of the mixer with its quad held
# ----------------------------------------------------------------------------
import math
import os
import re
import sys

from gavlna.loopgain import LoopError, run_deck, signoff_paths, subcircuit
from gavlna.mixer import estimated_conversion_gain_v, ssb_noise_figure_db
from gavlna.noise import BOLTZMANN, T0

SOURCE_OHM = 50.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Shares that reach the IF without passing the quad's sources: the switches,
# the LO terminations and gate bias, and the IF stage with its sinks.
OUTPUT_SIDE = re.compile(r"\.xquad\.xq\d|\.xlob\.|\.xif\.")

# testbench, and whether the image band is simulated or the RF band doubled
BENCHES = {"mixer":    ("benches/mixer_noise.sp", False),
           "frontend": ("benches/frontend_noise.sp", True)}


class NoiseError(Exception):
    pass


# ============================================================================
# Netlist with the quad held
# ============================================================================
def held_core(text):
    """mix_core with its lon-side gate bias on the global net vgq_held_off."""
    lines = subcircuit(text, "mix_core").splitlines()
    held = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == "xlob" and fields[-1] == "lo_bias":
            if fields[5] != fields[6]:
                raise NoiseError("the lop-side and lon-side gate bias are not joined in mix_core")
            fields[6] = "vgq_held_off"
            lines[index] = " ".join(fields)
            held += 1
    if held != 1:
        raise NoiseError(f"found {held} lo_bias instances in mix_core, not one")
    return ".global vgq_held_off\n" + "\n".join(lines) + "\n"


def with_drain_ports(top, board):
    """gavmix and the board with the quad drains brought out as mixdp and mixdn.

    The IF stage's transimpedance from the drains, at the IF and at the RF,
    rescales the held quad's gain, so a probe current is put between them.
    """
    lines = top.splitlines()
    lines[0] = lines[0] + " dp dn"
    found = 0
    rows = board.splitlines()
    for index, line in enumerate(rows):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "gavmix":
            rows[index] = " ".join(fields[:-1] + ["mixdp", "mixdn", "gavmix"])
            found += 1
    if found != 1:
        raise NoiseError(f"found {found} gavmix instances on the board, not one")
    return "\n".join(lines) + "\n", "\n".join(rows) + "\n"


# ============================================================================
# ASCII rawfiles
# ============================================================================
def read_raw(path):
    """Vectors of a one-point ASCII rawfile, complex where the file is."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such rawfile")
    match = re.search(r"(?ms)^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text)
    if not match:
        raise NoiseError(f"{path}: no Variables and Values sections")
    names = [line.split()[1] for line in match.group(1).splitlines() if line.strip()]
    fields = match.group(2).split()
    if not fields or len(fields) != len(names) + 1:
        raise NoiseError(f"{path}: expected one point of {len(names)} vectors")
    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            parts = [float(part) for part in field.split(",")]
        except ValueError:
            raise NoiseError(f"{path}: unreadable value {field!r} of {name}")
        values[name.lower()] = complex(*parts) if len(parts) == 2 else parts[0]
    return values


def shares(values):
    """Input-side and output-side output noise (V^2/Hz) and |gain| from the EMF."""
    try:
        onoise, inoise = values["onoise_spectrum"], values["inoise_spectrum"]
    except KeyError:
        raise NoiseError("the rawfile holds no onoise_spectrum or inoise_spectrum")
    if not onoise > 0 or not inoise > 0:
        raise NoiseError("zero noise at the output")
    # A device's total stands beside its generators, which carry one more
    # suffix after a dot or an underscore (m.x1.m1 and m.x1.m1.id).
    names = {name for name in values if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum"}
    generators = {name for name in names if re.sub(r"[._][^._]+$", "", name) in names}
    devices = {name[len("onoise."):]: values[name] for name in names - generators}
    if not devices:
        raise NoiseError("the rawfile holds no noise of single devices")
    input_side = sum(value ** 2 for name, value in devices.items() if not OUTPUT_SIDE.search(name))
    output_side = sum(value ** 2 for name, value in devices.items() if OUTPUT_SIDE.search(name))
    total = input_side + output_side
    if abs(total - onoise ** 2) > 0.02 * onoise ** 2:
        raise NoiseError(f"device shares add to {total:.3e} V^2/Hz, not {onoise ** 2:.3e}")
    return input_side, output_side, onoise / inoise


# ============================================================================
# Estimate
# ============================================================================
def estimate(folder, image_simulated):
    rf_in, _, rf_gain = shares(read_raw(os.path.join(folder, "mixer_noise_rf.raw")))
    image_in, _, image_gain = shares(read_raw(os.path.join(folder, "mixer_noise_image.raw")))
    _, if_out, _ = shares(read_raw(os.path.join(folder, "mixer_noise_if.raw")))
    z_if, z_image, z_rf = (read_raw(os.path.join(folder, f"mixer_zif_{band}.raw"))["zif"]
                           for band in ("if", "image", "rf"))

    source = 4 * BOLTZMANN * T0 * SOURCE_OHM
    gain_rf = estimated_conversion_gain_v(rf_gain, z_if, z_rf)
    gain_image = estimated_conversion_gain_v(image_gain, z_if, z_image)
    figures = {"conversion_gain_estimate_db": 20 * math.log10(2 * gain_rf),
               "input_share_rf_nv": math.sqrt(rf_in) / rf_gain * 1e9,
               "output_share_if_nv": math.sqrt(if_out) * 1e9}

    # the plan's doubling of every input-side share
    figures["nf_db"] = ssb_noise_figure_db(source, rf_in / rf_gain ** 2, if_out, gain_rf)

    # the image band as simulated, through its own gain
    image_output = (source * image_gain ** 2 + image_in) * (gain_image / image_gain) ** 2
    signal_output = (source * rf_gain ** 2 + rf_in) * (gain_rf / rf_gain) ** 2
    factor = (signal_output + image_output + if_out) / (source * gain_rf ** 2)
    figures["nf_image_band_db"] = 10 * math.log10(factor)
    figures["image_gain_db"] = 20 * math.log10(gain_image / gain_rf)
    return figures["nf_image_band_db" if image_simulated else "nf_db"], figures


# ============================================================================
# Testbench
# ============================================================================
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    which = argv[0] if argv else "mixer"
    if which not in BENCHES:
        print(f"error: no noise testbench named {which!r}", file=sys.stderr)
        return 1
    deck, image_simulated = BENCHES[which]
    try:
        header, netlist, folder = signoff_paths()
        with open("spice/mix_core.spice") as handle:
            core = held_core(handle.read())
        with open("spice/gavmix.spice") as handle:
            top = subcircuit(handle.read(), "gavmix") + "\n"
        with open("benches/mixer_board.spice") as handle:
            top, board = with_drain_ports(top, handle.read())
        with open(deck) as handle:
            title, body = handle.read().split("\n", 1)
        path = os.path.join(folder, os.path.basename(deck))
        if ".include mixer_board.spice\n" not in body:
            raise NoiseError(f"{deck} does not include mixer_board.spice")
        body = body.replace(".include mixer_board.spice\n", board)
        body = body.replace(".include ", f".include {os.path.abspath('benches')}/")
        with open(path, "w") as handle:
            handle.write(f"{title}\n.include {header}\n.include {netlist}\n{core}{top}{body}")
        run_deck(path, folder)
        nf_db, figures = estimate(folder, image_simulated)
    except (OSError, LoopError, NoiseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf_db:.4f}")
    for name, value in figures.items():
        if name != "nf_db":
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
