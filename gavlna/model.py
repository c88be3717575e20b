# ----------------------------------------------------------------------------
# model.py   Volterra model of the degenerated MGTR stage
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from gavlna.spectrum import WaveformError, load_waveform, two_tone_iip3

DECK         = "benches/model.sp"
TWOTONE_DECK = "benches/twotone.sp"
PAIR_DECK    = "benches/mgtr.sp"
AMPLIFIER    = "spice/gavlna.spice"
BOARD        = "benches/board.spice"
FIGURE       = re.compile(r"^(\w+) = (\S+)$")

SOURCE_OHM   = 50.0
BOLTZMANN    = 1.380649e-23
T0           = 290.0

# Two-tone test
TONE_LOW_HZ  = 900e6
TONE_HIGH_HZ = 920e6
TONE_DBM     = -25.0
CENTRE_HZ    = 915e6

# Polynomials of the swept pair
FIT_DEGREE   = 6
MAX_ORDER    = 5
GRID_ROWS    = 11 * 7 * 7
CV_ROWS      = 21
MC_ROWS      = 7 * 7

# Channel noise factor of MT and ST, the long-channel value
GAMMA        = 2 / 3

# The model's IIP3 bar for a mismatch sample
MISMATCH_BAR_DBM = -8.0

# Node voltages of the nonlinear branches besides the gates: the cascode
# node, the common source and the drain of MC
NODES        = ("cas", "src", "drn")
VOLTAGES     = ("mt", "st") + NODES


class ModelError(Exception):
    pass


# ============================================================================
# Pair nonlinearity
# ============================================================================
class Pair:
    """Pair current about its bias, and the gate charges of MT and ST.

        i = sum of  mt[m, p, q] v_mt^m v_cas^p v_src^q
                  + st[m, p, q] v_st^m v_cas^p v_src^q

    with v_mt and v_st gate to source. mt[m, 0, 0] and st[m, 0, 0] are the
    gates' own Taylor coefficients a_m. The terms in v_cas are the drain
    dependence against the swing that MC leaves on the cascode node, and
    those in v_src the body effect of the common source's swing. Terms with
    no gate power are kept in mt only.

    charge_mt and charge_st are the gate charges q_m v^m, whose time
    derivative flows from each gate into the common source. mc[p, r] is the
    current of the cascode MC in v_cas^p v_drn^r, with v_drn its drain.
    """

    def __init__(self, mt=None, st=None, charge_mt=None, charge_st=None, mc=None):
        size = MAX_ORDER + 1
        self.mt = np.zeros((size, size, size))
        self.st = np.zeros((size, size, size))
        for target, source in ((self.mt, mt), (self.st, st)):
            if source is not None:
                source = np.asarray(source, dtype=float)
                source = source.reshape(source.shape + (1,) * (3 - source.ndim))
                cut = tuple(slice(0, min(length, size)) for length in source.shape)
                target[cut] = source[cut]
        self.st[0] = 0.0
        self.mc = np.zeros((size, size))
        if mc is not None:
            mc = np.asarray(mc, dtype=float)
            rows, columns = min(mc.shape[0], size), min(mc.shape[1], size)
            self.mc[:rows, :columns] = mc[:rows, :columns]
        self.charge_mt = np.zeros(size)
        self.charge_st = np.zeros(size)
        for target, source in ((self.charge_mt, charge_mt), (self.charge_st, charge_st)):
            if source is not None:
                count = min(len(source), size)
                target[:count] = source[:count]

    @classmethod
    def gates(cls, a_mt, a_st):
        """A pair with gate terms only, a_mt and a_st listed from a0."""
        return cls(a_mt, a_st)

    @property
    def a_mt(self):
        return self.mt[:, 0, 0]

    @property
    def a_st(self):
        return self.st[:, 0, 0]

    def terms(self):
        """(array, m, p, q, value) of every term of second order or more."""
        for name, table in (("mt", self.mt), ("st", self.st)):
            for (m, p, q), value in np.ndenumerate(table):
                if value and 2 <= m + p + q <= MAX_ORDER:
                    yield name, m, p, q, value


def combined(pair, k):
    """gn = gn(MT) + k^n gn(ST), the pair seen from the MT gate."""
    return np.array([pair.a_mt[n] + k ** n * pair.a_st[n] for n in range(MAX_ORDER + 1)])


def along_signal(pair, k, cascode, source, order=3):
    """a_n of the pair with ST at k v, the cascode node at cascode v and the
    common source at source v, all in phase with the tone."""
    total = 0.0
    for name, m, p, q, value in pair.terms():
        if m + p + q == order:
            total += value * (k ** m if name == "st" else 1) * cascode ** p * source ** q
    return total


def fit_pair(grid_mt, grid_st, centre, degree=FIT_DEGREE):
    """Least-squares polynomial of both swept grids about the operating point.

    Each grid steps one gate, the held cascode node and the held common
    source. Every row is fitted at the voltages that it actually has, so the
    gate-source voltages include the source steps.
    """
    rows = np.vstack([grid_mt, grid_st])
    gate = {"mt": rows[:, 0] - centre["vgs_mt"], "st": rows[:, 1] - centre["vgs_st"]}
    x_cas = rows[:, 3] - centre["cas_v"]
    x_src = rows[:, 4] - centre["src_v"]
    terms = [(name, m, p, q) for name in ("mt", "st")
             for m in range(0 if name == "mt" else 1, degree + 1)
             for p in range(degree + 1 - m) for q in range(degree + 1 - m - p) if m + p + q]
    matrix = np.column_stack([np.ones(len(rows))]
                             + [gate[name] ** m * x_cas ** p * x_src ** q
                                for name, m, p, q in terms])
    scale = np.max(np.abs(matrix), axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, rows[:, 2], rcond=None)
    solution = solution / scale
    tables = {"mt": np.zeros((degree + 1,) * 3), "st": np.zeros((degree + 1,) * 3)}
    for (name, m, p, q), value in zip(terms, solution[1:]):
        tables[name][m, p, q] = value
    return tables["mt"], tables["st"]


def fit_cascode(grid, centre, degree=FIT_DEGREE):
    """Least-squares polynomial of MC's current in its source and drain voltages."""
    x_cas = grid[:, 0] - centre["cas_v"]
    x_drn = grid[:, 1] - centre["out_v"]
    terms = [(p, r) for p in range(degree + 1) for r in range(degree + 1 - p)]
    matrix = np.column_stack([x_cas ** p * x_drn ** r for p, r in terms])
    scale = np.max(np.abs(matrix), axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, grid[:, 2], rcond=None)
    table = np.zeros((degree + 1, degree + 1))
    for (p, r), value in zip(terms, solution / scale):
        table[p, r] = value
    return table


def fit_charge(sweep, centre, units, degree=FIT_DEGREE - 2):
    """Gate charge q_m of a whole array from C(v) of one unit, q_m = c_(m-1) / m."""
    x = sweep[:, 0] - centre
    capacitance = np.polynomial.polynomial.polyfit(x, sweep[:, 1] * units, degree)
    charge = np.zeros(degree + 2)
    charge[1:] = capacitance / np.arange(1, degree + 2)
    return charge


# ============================================================================
# Linear network on the tone grid
# ============================================================================
class Network:
    """Transfers of the linearised amplifier on bins of the tone spacing.

    drive[name] is per volt of source EMF, inject[name] per ampere injected
    from the cascode node into the common source, the way the pair's
    nonlinear drain current flows, cascode[name] per ampere from the drain of
    MC into the cascode node, and gate[mt or st][name] per ampere from that
    gate into the source. The names are the voltages mt and st (gate to
    source), cas, src and drn (the cascode node, the common source and the
    drain of MC) and out (the load).
    """

    def __init__(self, spacing_hz, drive, inject, cascode=None, gate=None):
        self.spacing_hz = spacing_hz
        self.bins = len(drive["mt"])
        self.drive = self._complete(drive, "drive")
        self.inject = self._complete(inject, "inject")
        self.cascode = self._complete(cascode or {}, "cascode")
        self.gate = {name: self._complete(value, f"gate {name}")
                     for name, value in (gate or {}).items()}

    def _complete(self, transfers, label):
        unknown = set(transfers) - set(VOLTAGES + ("out",))
        if unknown:
            raise ModelError(f"{label}: unknown transfers {', '.join(sorted(unknown))}")
        result = {}
        for name in VOLTAGES + ("out",):
            value = np.asarray(transfers.get(name, np.zeros(self.bins)), dtype=complex)
            if value.shape != (self.bins,):
                raise ModelError(f"{label}: transfer {name} is not {self.bins} bins long")
            result[name] = value
        return result

    def bin(self, frequency_hz):
        index = frequency_hz / self.spacing_hz
        if abs(index - round(index)) > 1e-6:
            raise ModelError(f"{frequency_hz:g} Hz is not on the {self.spacing_hz:g} Hz grid")
        if not 0 <= round(index) < self.bins:
            raise ModelError(f"{frequency_hz:g} Hz is beyond the grid")
        return int(round(index))

    def ratio(self, name, frequency_hz):
        """v_name / v_mt at one frequency, for a drive at the input (k for st)."""
        index = self.bin(frequency_hz)
        return self.drive[name][index] / self.drive["mt"][index]

    def feedback(self, frequency_hz):
        """G = -v_mt per ampere of nonlinear drain current."""
        return -self.inject["mt"][self.bin(frequency_hz)]


def emf_amplitude(pin_dbm, source_ohm=SOURCE_OHM):
    """Peak EMF of one tone of pin_dbm available from the source."""
    return 2 * math.sqrt(2 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def dbm(amplitude, load_ohm=SOURCE_OHM):
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


# ============================================================================
# Two-tone response, order by order
# ============================================================================
def two_tone(pair, network, tone_a, tone_b, pin_dbm, order=MAX_ORDER):
    """IM3 of both sides from the Volterra series of the stage.

    Nonlinear-current method: the first-order voltages come from the drive,
    and each higher order n is the response of the linear network to the
    nonlinear currents of order n, which are made from lower orders only,

        i_n = sum of  mt[m, p, q] [v_mt^m v_cas^p v_src^q]_n  + (same for st)
        i_mc,n = sum of mc[p, r] [v_cas^p v_drn^r]_n
        v_n = inject i_n + cascode i_mc,n
              + gate_mt j w [q_mt(v_mt)]_n + gate_st j w [q_st(v_st)]_n

    for each of v_mt, v_st, v_cas, v_src and v_drn, where [.]_n is the part
    of total order n. The products are taken sample by sample over one beat
    period, so every mixing product is kept, with k and the node swings at
    its own frequency. The small-signal IIP3 sets the IM3 of the given order
    against the linear tones.
    """
    low, high = sorted((tone_a, tone_b))
    if low == high:
        raise ModelError("the two tones are equal")
    if abs((high - low) - network.spacing_hz) > 1e-3 * network.spacing_hz:
        raise ModelError(f"tone spacing {high - low:g} Hz differs from the grid "
                         f"of {network.spacing_hz:g} Hz")
    if not 1 <= order <= MAX_ORDER:
        raise ModelError(f"order {order} is outside 1 to {MAX_ORDER}")
    bin_low, bin_high = network.bin(low), network.bin(high)
    samples = 2 * (network.bins - 1)
    if order * bin_high >= network.bins:
        raise ModelError(f"order {order} products reach past the grid")

    amplitude = emf_amplitude(pin_dbm)
    phase = 2 * math.pi * np.arange(samples) / samples
    emf = np.fft.rfft(amplitude * (np.cos(bin_low * phase) + np.cos(bin_high * phase)))
    omega = 2 * math.pi * network.spacing_hz * np.arange(network.bins)

    voltage = {name: {1: np.fft.irfft(network.drive[name] * emf, samples)} for name in VOLTAGES}
    powers = {name: {} for name in VOLTAGES}
    nonlinear_out = np.zeros(network.bins, dtype=complex)
    for n in range(2, order + 1):
        drain = np.zeros(samples)
        for name, m, p, q, value in pair.terms():
            if m + p + q <= n:
                factors = [(name, m), ("cas", p), ("src", q)]
                drain = drain + value * product(voltage, powers, factors, n)
        flows = [(network.inject, np.fft.rfft(drain))]
        if np.any(pair.mc):
            cascode = np.zeros(samples)
            for (p, r), value in np.ndenumerate(pair.mc):
                if value and 2 <= p + r <= n:
                    factors = [("cas", p), ("drn", r)]
                    cascode = cascode + value * product(voltage, powers, factors, n)
            flows.append((network.cascode, np.fft.rfft(cascode)))
        for gate, charge in (("mt", pair.charge_mt), ("st", pair.charge_st)):
            if gate in network.gate and np.any(charge[2:]):
                stored = sum(charge[m] * power(voltage[gate], powers[gate], m, n)
                             for m in range(2, min(n, MAX_ORDER) + 1))
                stored = stored + np.zeros(samples)
                flows.append((network.gate[gate], 1j * omega * np.fft.rfft(stored)))
        for name in VOLTAGES:
            voltage[name][n] = np.fft.irfft(sum(transfer[name] * flow for transfer, flow in flows),
                                            samples)
        nonlinear_out = nonlinear_out + sum(transfer["out"] * flow for transfer, flow in flows)

    linear = network.drive["out"] * emf
    total = linear + nonlinear_out

    def level(spectrum, index):
        return dbm(2 * abs(spectrum[index]) / samples)

    fund_low, fund_high = level(total, bin_low), level(total, bin_high)
    im3_low = level(total, 2 * bin_low - bin_high)
    im3_high = level(total, 2 * bin_high - bin_low)
    result = {
        "iip3_low_dbm": pin_dbm + (fund_low - im3_low) / 2,
        "iip3_high_dbm": pin_dbm + (fund_high - im3_high) / 2,
        "iip3_small_low_dbm": pin_dbm + (level(linear, bin_low) - im3_low) / 2,
        "iip3_small_high_dbm": pin_dbm + (level(linear, bin_high) - im3_high) / 2,
        "im3_low_dbm": im3_low,
        "im3_high_dbm": im3_high,
        "fund_low_dbm": fund_low,
        "fund_high_dbm": fund_high,
    }
    result["iip3_dbm"] = min(result["iip3_low_dbm"], result["iip3_high_dbm"])
    return result


def power(v, table, m, n):
    """[v^m]_n, the part of order n of v^m, from the orders of v below n."""
    if m == 0:
        return 1.0 if n == 0 else 0.0
    if n < m:
        return 0.0
    if m == 1:
        return v[n]
    if (m, n) not in table:
        total = 0.0
        for j in range(1, n - m + 2):
            total = total + v[j] * power(v, table, m - 1, n - j)
        table[(m, n)] = total
    return table[(m, n)]


def product(voltage, powers, factors, n):
    """[prod of v_name^m]_n over the (name, m) factors."""
    (name, m), rest = factors[0], factors[1:]
    if not rest:
        return power(voltage[name], powers[name], m, n)
    total = 0.0
    for j in range(m, n - sum(exponent for _, exponent in rest) + 1):
        left = power(voltage[name], powers[name], m, j)
        if np.isscalar(left) and left == 0:
            continue
        right = product(voltage, powers, rest, n - j)
        if np.isscalar(right) and right == 0:
            continue
        total = total + left * right
    return total


# ============================================================================
# Third order in closed form
# ============================================================================
def third_order(pair, network, frequency_hz=TONE_LOW_HZ):
    """epsilon = a3 - (2/3) a2^2 (2 G(dw) + G(2w)) of the combined gates.

    The form of the MGTR paper, Section II, eqs. (2) to (5), with its g(w)
    taken as G, the common-source feedback of the pair's own drain current,
    from the AC run. k is taken at the tone for both a2 and a3, and the node
    terms and gate charges are left out.
    """
    k = network.ratio("st", frequency_hz)
    a = combined(pair, k)
    feedback = 2 * network.feedback(network.spacing_hz) + network.feedback(2 * frequency_hz)
    residual = (2 / 3) * a[2] ** 2 * feedback
    return {"k": k, "a": a, "residual": residual, "epsilon": a[3] - residual}


# ============================================================================
# Gain and noise
# ============================================================================
def linear_terms(pair):
    return {"mt": pair.mt[1, 0, 0], "st": pair.st[1, 0, 0], "cas": pair.mt[0, 1, 0],
            "src": pair.mt[0, 0, 1]}


def open_output(pair, network, index):
    """Output per ampere of drain current, the pair's own response taken out.

    An injected current i also moves the gates and the nodes, so the drain
    carries i (1 + sum of g_x inject_x) with g_x the pair's linear terms.
    """
    loop = 1 + sum(value * network.inject[name][index]
                   for name, value in linear_terms(pair).items())
    return network.inject["out"][index] / loop


def drain_per_emf(pair, network, index):
    return sum(value * network.drive[name][index] for name, value in linear_terms(pair).items())


def gain_db(pair, network, index=0):
    """S21 = 2 v_out / e, the pair's linear current through the output transfer."""
    return 20 * math.log10(abs(2 * open_output(pair, network, index)
                               * drain_per_emf(pair, network, index)))


def noise_figure_db(pair, network, series_ohm, temperature_c, index=0, gamma=GAMMA):
    """NF from the losses in series with the input loop and the channel noise.

    The losses in series with the source (the gate coil, the source network)
    are referred straight to the source. The channel noise 4 k T gamma gm of
    MT and ST flows where the nonlinear current does. The tank coil and the
    gate feeds are left out.
    """
    if gain_db(pair, network, index) < -60:
        raise ModelError("the stage has no gain, so its NF is undefined")
    kelvin = temperature_c + 273.15
    gain = abs(open_output(pair, network, index) * drain_per_emf(pair, network, index)) ** 2
    losses = kelvin * series_ohm / (T0 * SOURCE_OHM)
    channel = (kelvin * gamma * (abs(pair.mt[1, 0, 0]) + abs(pair.st[1, 0, 0]))
               * abs(network.inject["out"][index]) ** 2 / (T0 * SOURCE_OHM * gain))
    return 10 * math.log10(1 + losses + channel)


# Netlists for the model's deck
# ============================================================================
def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ModelError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def probe_core(text):
    """lna_core as lna_core_probe, with its cascode node as the last port.

    The schematic reaches the node through mgtr_pair; an extracted core is
    flat and names it xpair_cas.
    """
    core = subcircuit(text, "lna_core").splitlines()
    header = core[0].split()
    if "cas" in header[2:]:
        raise ModelError("lna_core already has a port named cas")
    body = "\n".join(core[1:])
    pairs = [line for line in core[1:] if line.split()[-1:] == ["mgtr_pair"]]
    if re.search(r"(?m)\sxpair_cas(\s|$)", body) and not pairs:
        core[0] = " ".join([".subckt", "lna_core_probe"] + header[2:] + ["xpair_cas"])
        return "\n".join(core) + "\n"
    if len(pairs) != 1:
        raise ModelError(f"found {len(pairs)} mgtr_pair instances in lna_core, not one")
    pair = subcircuit(text, "mgtr_pair").splitlines()
    pair_header = pair[0].split()
    if not re.search(r"(?m)^\S+\s+cas\s", "\n".join(pair[1:])):
        raise ModelError("mgtr_pair has no net named cas")
    pair[0] = " ".join([".subckt", "mgtr_pair_probe"] + pair_header[2:] + ["cas"])
    core[0] = " ".join([".subckt", "lna_core_probe"] + header[2:] + ["cas"])
    for index, line in enumerate(core):
        if line in pairs:
            core[index] = " ".join(line.split()[:-1] + ["cas", "mgtr_pair_probe"])
    return "\n".join(pair) + "\n" + "\n".join(core) + "\n"


def unit_devices(core):
    """Path of one MT and one ST unit in lna_core_probe, and the unit counts.

    A unit is an nfet_01v8 from the cascode node to the common source, with
    its gate on rfin (MT) or gst (ST).
    """
    found = {"rfin": [], "gst": []}
    names = {}
    for block in re.findall(r"(?ims)^\.subckt .*?^\.ends\b", core):
        lines = block.splitlines()
        names[lines[0].split()[1]] = lines
    for name, lines in names.items():
        for line in lines[1:]:
            fields = line.split()
            if len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8" and fields[2] in found:
                found[fields[2]].append((name, fields[0].lower()))
    paths = {}
    for gate, units in found.items():
        if not units:
            raise ModelError(f"no nfet_01v8 with its gate on {gate} in lna_core_probe")
        cell, device = units[0]
        path = ("xcore.xpair." if cell == "mgtr_pair_probe" else "xcore.") + device
        paths[gate] = (f"m.{path}.msky130_fd_pr__nfet_01v8", len(units))
    return paths["rfin"], paths["gst"]


def replace_line(lines, name, edit):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ModelError(f"expected one line {name} in the amplifier, found {len(found)}")
    fields = lines[found[0]].split()
    lines[found[0]] = " ".join(edit(fields))


def probe_amplifier(text):
    """The body of gavlna at the top level, with the model's four sources.

    vdmt and vdst sit between the core's bias outputs and the gate feeds, so
    a DC sweep offsets one gate about its own bias. vpair carries the drain
    current, and iinj injects from the cascode node into the common source.
    """
    lines = subcircuit(text, "gavlna").splitlines()
    header = lines[0].split()
    expected = ["rfin", "rfout", "iref", "code3", "code2", "code1", "code0", "vdd", "vss"]
    if header[2:] != expected:
        raise ModelError(f"gavlna ports {' '.join(header[2:])} are not {' '.join(expected)}")
    body = [line for line in lines[1:-1]]

    def core(fields):
        if fields[-1] != "lna_core" or len(fields) != 16:
            raise ModelError("the core instance is not 14 nets and lna_core")
        return fields[:-1] + ["cas", "lna_core_probe"]

    def match(fields):
        if fields[-1] != "input_match" or fields[4:6] != ["vbmt", "vbst"]:
            raise ModelError("input_match does not take vbmt and vbst as its fourth and fifth nets")
        return fields[:4] + ["vbmtfeed", "vbstfeed"] + fields[6:]

    def tank(fields):
        if fields[-1] != "tank" or fields[3] != "vdd":
            raise ModelError("the tank does not take vdd as its third net")
        return fields[:3] + ["vddtank"] + fields[4:]

    replace_line(body, "xcore", core)
    replace_line(body, "xmatch", match)
    replace_line(body, "xtank", tank)
    body = [re.sub(r"\bvss\b", "0", line) for line in body if not line.startswith("*")]
    body += ["vdmt  vbmtfeed  vbmt  dc 0",
             "vdst  vbstfeed  vbst  dc 0",
             "vpair vdd       vddtank dc 0",
             "iinj  cas       src   dc 0 ac 0",
             "igmt  rfin      src   dc 0 ac 0",
             "igst  gst       src   dc 0 ac 0",
             "rhold cas       casheld 1e12",
             "vhold casheld   0     dc 0",
             "rholdsrc src    srcheld 1e12",
             "vholdsrc srcheld 0    dc 0",
             "rholdout out    outheld 1e12",
             "vholdout outheld 0    dc 0",
             "imc   out       cas   dc 0 ac 0"]
    return "\n".join(body) + "\n"


def board_without_amplifier(text):
    lines = text.splitlines()
    found = [line for line in lines if line.split()[:1] == ["xdut"]]
    if len(found) != 1 or found[0].split()[-1] != "gavlna":
        raise ModelError("board.spice must hold exactly one xdut of gavlna")
    return "\n".join(line for line in lines if line not in found) + "\n"


def gate_coil_ohm(board, frequency_hz=CENTRE_HZ):
    """Loss of the board's gate coil, from its L and Q as coil.spice takes them."""
    value = re.search(r"(?m)^\.param\s+lg\s*=\s*([0-9.eE+-]+)n\s*$", board)
    coil = re.search(r"(?m)^xlg\s+\S+\s+\S+\s+coil\s+l=\{lg\}\s+q=([0-9.]+)\s*$", board)
    if not value or not coil:
        raise ModelError("board.spice has no gate coil of the form l={lg} q=Q")
    return 2 * math.pi * frequency_hz * float(value.group(1)) * 1e-9 / float(coil.group(1))


# ============================================================================
# Result files
# ============================================================================
def load_table(path, names, rows=None):
    """Columns of a wrdata file with vector names, complex pairs joined.

    A file written in blocks repeats its header line ahead of each block.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file")
    if not lines:
        raise ModelError(f"{path}: empty")
    header, data = lines[0], [line for line in lines[1:] if line != lines[0]]
    complex_pairs = len(header) == 1 + 2 * len(names)
    wanted = [header[0]] + [name for name in names for _ in range(2 if complex_pairs else 1)]
    if header != wanted:
        raise ModelError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    try:
        table = np.array([[float(field) for field in row] for row in data])
    except ValueError:
        raise ModelError(f"{path}: unreadable line")
    if table.ndim != 2 or table.shape[1] != len(header) or not len(table):
        raise ModelError(f"{path}: rows of unequal length or none")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: values that are not finite")
    if rows is not None and len(table) != rows:
        raise ModelError(f"{path}: {len(table)} rows, expected {rows}")
    if complex_pairs:
        return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], table[:, 1:]


RECORDED = ["vmt", "vst", "vcas", "vsrc", "vdrn", "vout"]


def load_grid(path, rows=GRID_ROWS):
    """Grid of one gate, the held cascode node and the held common source.

    Columns: v_mt, v_st, pair current, v_cas and v_src.
    """
    _, values = load_table(path, ["vmt", "vst", "ipair", "vcas", "vsrc"], rows=rows)
    for column, name in ((3, "cascode node"), (4, "common source")):
        if np.ptp(values[:, column]) < 0.05:
            raise ModelError(f"{path}: the {name} moves {np.ptp(values[:, column]):.3g} V, "
                             "so this is not the model's grid")
    return values


def load_transfers(folder, name, spacing_hz, bins, with_dc=True):
    """Transfers of one excitation on the grid, DC first (zero without a DC run)."""
    scale, grid = load_table(os.path.join(folder, f"{name}.dat"), RECORDED, rows=bins)
    expected = spacing_hz * np.arange(1, bins + 1)
    if np.max(np.abs(scale - expected)) > 1e-6 * spacing_hz:
        raise ModelError(f"{name}.dat: frequencies are not the {spacing_hz:g} Hz grid")
    if with_dc:
        scale, dc = load_table(os.path.join(folder, f"{name}_dc.dat"), RECORDED, rows=1)
        if scale[0] > 1e4:
            raise ModelError(f"{name}_dc.dat: taken at {scale[0]:g} Hz, not near DC")
    else:
        dc = np.zeros((1, len(RECORDED)))
    table = np.vstack([dc, grid])
    return {"mt": table[:, 0], "st": table[:, 1], "cas": table[:, 2], "src": table[:, 3],
            "drn": table[:, 4], "out": table[:, 5]}


def load_centre(folder, name):
    scale, row = load_table(os.path.join(folder, f"{name}_915.dat"), RECORDED, rows=1)
    if abs(scale[0] - CENTRE_HZ) > 1:
        raise ModelError(f"{name}_915.dat: taken at {scale[0]:g} Hz")
    return dict(zip(("mt", "st", "cas", "src", "drn", "out"), ([value] for value in row[0])))


def load_network(folder, spacing_hz=TONE_HIGH_HZ - TONE_LOW_HZ, bins=256):
    network = Network(spacing_hz, load_transfers(folder, "drive", spacing_hz, bins),
                      load_transfers(folder, "inject", spacing_hz, bins),
                      load_transfers(folder, "mc", spacing_hz, bins),
                      {gate: load_transfers(folder, f"gate_{gate}", spacing_hz, bins, False)
                       for gate in ("mt", "st")})
    network.centre = Network(1.0, load_centre(folder, "drive"), load_centre(folder, "inject"))
    _, zsrc = load_table(os.path.join(folder, "zsrc.dat"), ["zsrc"], rows=bins)
    network.source = np.concatenate([[np.nan], zsrc[:, 0]])
    return network


# ============================================================================
# Runs
# ============================================================================
def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}")


def without_includes(deck):
    title, body = deck.split("\n", 1)
    return title, "\n".join(line for line in body.splitlines()
                            if not line.lower().startswith(".include")) + "\n"


def overrides(header, *texts):
    """The run's own values of parameters that the decks set, from its header.

    signoff puts a swept parameter (code=0) in the header, ahead of the
    board's default, so it is repeated after the deck's text.
    """
    names = {name.lower() for text in texts
             for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", text)}
    lines = [line for line in read(header).splitlines()
             if re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
             and re.match(r"(?i)^\.param\s+(\w+)", line).group(1).lower() in names]
    return "\n".join(lines) + "\n"


def ahead_of_control(body, lines):
    head, mark, tail = body.partition("\n.control")
    if not mark:
        raise ModelError("the deck has no .control section")
    return f"{head}\n{lines}{mark}{tail}"


def run_ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = path[:-3] + ".log"
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.startswith("Error") or "Warning from checkvalid" in line
              or "Timestep too small" in line or "simulation(s) aborted" in line]
    if run.returncode or errors:
        raise ModelError(f"ngspice failed on {path}: {errors[:3] or run.returncode}")
    return dict((match.group(1), float(match.group(2))) for match in
                (FIGURE.match(line) for line in run.stdout.splitlines()) if match)


OPERATING_POINT = ("vgs_mt", "vgs_st", "pair_ma", "cas_v", "src_v", "out_v")


def model_run(header, netlist, folder):
    """Simulate the model's inputs in folder, then build the model from them."""
    board = read(BOARD)
    core = probe_core(read(netlist))
    (unit_mt, _), (unit_st, _) = unit_devices(core)
    title, body = read(DECK).split("\n", 1)
    body = body.replace("MT_UNIT", unit_mt).replace("ST_UNIT", unit_st)
    text = (f"{title}\n.include {header}\n.include {netlist}\n{core}"
            f"{board_without_amplifier(board)}{probe_amplifier(read(AMPLIFIER))}"
            f"{ahead_of_control(body, overrides(header, board, body))}")
    run_ngspice(folder, "model.sp", text)
    return load_inputs(folder, netlist)


def load_inputs(folder, netlist):
    """Operating point, pair and network of a finished model.sp run in folder."""
    point = {}
    for line in read(os.path.join(folder, "model.log")).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            point[match.group(1)] = float(match.group(2))
    for name in OPERATING_POINT:
        if name not in point:
            raise ModelError(f"model.sp printed no {name}")
    (_, count_mt), (_, count_st) = unit_devices(probe_core(read(netlist)))
    mt, st = fit_pair(load_grid(os.path.join(folder, "grid_mt.dat")),
                      load_grid(os.path.join(folder, "grid_st.dat")), point)
    _, cgg_mt = load_table(os.path.join(folder, "cgg_mt.dat"), ["vmt", "cgg"], rows=CV_ROWS)
    _, cgg_st = load_table(os.path.join(folder, "cgg_st.dat"), ["vst", "cgg"], rows=CV_ROWS)
    _, grid_mc = load_table(os.path.join(folder, "grid_mc.dat"), ["vcas", "vdrn", "imc"],
                            rows=MC_ROWS)
    pair = Pair(mt, st, fit_charge(cgg_mt, point["vgs_mt"], count_mt),
                fit_charge(cgg_st, point["vgs_st"], count_st), fit_cascode(grid_mc, point))
    return point, pair, load_network(folder), gate_coil_ohm(read(BOARD))


def transistor_deck(header, netlist, deck):
    title, body = without_includes(read(deck))
    board = read(BOARD)
    return (f"{title}\n.include {header}\n.include {netlist}\n{read(AMPLIFIER)}"
            f"{board}{ahead_of_control(body, overrides(header, board, body))}")


def transistor_iip3(folder, name):
    from gavlna.post import FFT_START_S, FFT_STOP_S
    time, value = load_waveform(os.path.join(folder, name))
    return two_tone_iip3(time, value, TONE_LOW_HZ, TONE_HIGH_HZ, TONE_DBM, FFT_START_S,
                         FFT_STOP_S)


def transistor_run(header, netlist, folder):
    run_ngspice(folder, "twotone.sp", transistor_deck(header, netlist, TWOTONE_DECK))
    return transistor_iip3(folder, "twotone.dat")


def transistor_pair_run(header, netlist, folder):
    """Two-tone IIP3 at the default code and at code 0, from one deck."""
    run_ngspice(folder, "mgtr.sp", transistor_deck(header, netlist, PAIR_DECK))
    return transistor_iip3(folder, "mgtr_default.dat"), transistor_iip3(folder, "mgtr_code0.dat")


# ============================================================================
# Figures
# ============================================================================
def figures(point, pair, network, gate_ohm, temperature_c):
    """The model's figures at one corner, as name and value pairs."""
    result = two_tone(pair, network, TONE_LOW_HZ, TONE_HIGH_HZ, TONE_DBM)
    closed = third_order(pair, network)
    tone, spacing = TONE_LOW_HZ, network.spacing_hz
    source = network.source[network.bin(tone)]
    k_f, k_2f, k_df = (network.ratio("st", f) for f in (tone, 2 * tone, spacing))
    cascode, source_swing = network.ratio("cas", tone), network.ratio("src", tone)
    a3_gates = along_signal(pair, k_f, 0, 0)
    a3_nodes = along_signal(pair, k_f, cascode, source_swing) - a3_gates
    cubic = two_tone(pair, network, TONE_LOW_HZ, TONE_HIGH_HZ, TONE_DBM, order=3)
    small = min(cubic["iip3_small_low_dbm"], cubic["iip3_small_high_dbm"])
    return [
        ("vgs_mt", point["vgs_mt"]), ("vgs_st", point["vgs_st"]), ("pair_ma", point["pair_ma"]),
        ("cas_v", point["cas_v"]),
        ("mt_a1", pair.a_mt[1]), ("mt_a2", pair.a_mt[2]), ("mt_a3", pair.a_mt[3]),
        ("st_a1", pair.a_st[1]), ("st_a2", pair.a_st[2]), ("st_a3", pair.a_st[3]),
        ("k", abs(k_f)), ("k_phase_deg", math.degrees(np.angle(k_f))),
        ("k_2f", abs(k_2f)), ("k_df", abs(k_df)),
        ("cas_swing", abs(cascode)), ("src_swing", abs(source_swing)),
        ("a2_sum", closed["a"][2].real), ("a3_sum", closed["a"][3].real),
        ("a3_nodes", abs(a3_nodes)),
        ("a3_nodes_phase_deg", math.degrees(np.angle(a3_nodes))),
        ("zsrc_2f_ohm", abs(network.source[network.bin(2 * tone)])),
        ("zsrc_df_ohm", abs(network.source[network.bin(spacing)])),
        ("g_2f_ohm", abs(network.feedback(2 * tone))),
        ("g_df_ohm", abs(network.feedback(spacing))),
        ("residual", abs(closed["residual"])),
        ("model_gain_db", gain_db(pair, network.centre)),
        ("model_nf_db", noise_figure_db(pair, network.centre, gate_ohm + source.real,
                                        temperature_c)),
        ("model_iip3_small_dbm", small),
        ("model_iip3_low_dbm", result["iip3_low_dbm"]),
        ("model_iip3_high_dbm", result["iip3_high_dbm"]),
        ("model_iip3_dbm", result["iip3_dbm"]),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavlna.model")
    parser.add_argument("mode", nargs="?", default="model",
                        choices=["model", "agreement", "mismatch"])
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1
    try:
        point, pair, network, gate_ohm = model_run(header, netlist, folder)
        values = figures(point, pair, network, gate_ohm, temperature_c)
        model_iip3 = dict(values)["model_iip3_dbm"]
        # A mismatch sample whose model already fails the yield bar is not
        # compared with the transistors, and its error row reads no value.
        compare = arguments.mode == "agreement" or (arguments.mode == "mismatch"
                                                    and model_iip3 >= MISMATCH_BAR_DBM)
        if arguments.mode == "mismatch" and not compare:
            print(f"two-tone transient not run: the model's {model_iip3:.2f} dBm is below "
                  f"the {MISMATCH_BAR_DBM:g} dBm bar")
        # A mismatch sample runs its default-code transient once, beside code
        # 0, so the transistor rows of the sample come from the same runs.
        if compare and arguments.mode == "mismatch":
            transistors, grounded = transistor_pair_run(header, netlist, folder)
            values += [("iip3_code0_dbm", grounded["iip3_dbm"]),
                       ("iip3_delta_db", transistors["iip3_dbm"] - grounded["iip3_dbm"])]
        elif compare:
            transistors = transistor_run(header, netlist, folder)
        if compare:
            values += [("iip3_dbm", transistors["iip3_dbm"]),
                       ("iip3_low_dbm", transistors["iip3_low_dbm"]),
                       ("iip3_high_dbm", transistors["iip3_high_dbm"]),
                       ("iip3_error_db", abs(model_iip3 - transistors["iip3_dbm"]))]
        if arguments.mode == "mismatch":
            values += [("model_pass", 1 if model_iip3 >= MISMATCH_BAR_DBM else 0)]
    except (ModelError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
