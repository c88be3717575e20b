# ----------------------------------------------------------------------------
# compression.py   stepped-tone compression, bias settling, device stress
# ----------------------------------------------------------------------------
import itertools
import os
from collections import namedtuple

import numpy as np

from gavlna.spectrum import WaveformError, dbm, tone_amplitude

SOURCE_OHM = 50.0

# ============================================================================
# Devices on the signal path
# ============================================================================
# Every pair of terminals is rated at rating_v, except that drain_rating_v,
# where given, applies from the drain to the source and to the bulk. MC is
# rated as the thick-oxide nfet_g5v0d10v5 chosen for the cascode. The gates
# of MT and ST sit behind their gate resistance, on rfin_gate and gst_gate.
Device = namedtuple("Device", "name figure terminals rating_v drain_rating_v")

DEVICES = (
    Device("MT",         "stress_v",     (("drain", "cas"), ("gate", "rfin_gate"), ("source", "src"), ("bulk", "vss")), 1.98, None),
    Device("ST",         "stress_v",     (("drain", "cas"), ("gate", "gst_gate"),  ("source", "src"), ("bulk", "vss")), 1.98, None),
    Device("MC",         "stress_hv_v",  (("drain", "out"), ("gate", "vdd"),  ("source", "cas"), ("bulk", "vss")), 5.5,  10.5),
    Device("xdesd_low",  "stress_esd_v", (("anode", "vss"),  ("cathode", "rfin")),                                 5.5,  None),
    Device("xdesd_high", "stress_esd_v", (("anode", "rfin"), ("cathode", "vdd")),                                  5.5,  None),
)

# Recorded vectors of benches/compression.sp. The cascode node has its
# schematic name or its extracted name, and exactly one must be present.
RECORDED = {
    "env":   ("env",),
    "rfout": ("rfout",),
    "rfin":  ("rfin",),
    "gst":   ("xdut.gst",),
    "src":   ("xdut.src",),
    "out":   ("xdut.out",),
    "vdd":   ("vdd",),
    "cas":   ("xdut.xcore.xpair.cas", "xdut.xcore.xpair_cas"),
    "rfin_gate": ("xdut.rfin_gate",),
    "gst_gate":  ("xdut.gst_gate",),
}

Step = namedtuple("Step", "number first stop emf pin_dbm")

# Gate biases held during the steps and after them, and the window over
# which the recovery is read
GATES                   = ("rfin", "gst")
RECOVERY_WINDOW_PERIODS = 10
Stress = namedtuple("Stress", "figure volts device pair rating_v")


def rating(device, pair):
    if device.drain_rating_v and "drain" in pair and "gate" not in pair:
        return device.drain_rating_v
    return device.rating_v


# ============================================================================
# Record
# ============================================================================
def load_record(path):
    """Vectors of a wrdata file written with 'all' and wr_vecnames.

    Each vector comes as a pair of columns, its own time scale first. A
    column named time beside a scale is the scale itself and is dropped.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty record")
    header, rows = lines[0], lines[1:]
    if len(header) % 2 or header[0::2] != ["time"] * (len(header) // 2):
        raise WaveformError(f"{path}: header is not pairs of time and a vector name")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise WaveformError(f"{path}: unreadable line in the record")
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 16:
        raise WaveformError(f"{path}: rows of unequal length, or fewer than 16")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise WaveformError(f"{path}: vectors on different time scales")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise WaveformError(f"{path}: time steps are not uniform; linearize before wrdata")
    names = header[1::2]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name appears twice")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(names) if name != "time"}
    return time, columns


def nets(columns, path="record"):
    """Net voltages by their names in DEVICES, with vss at zero."""
    found = {}
    for net, names in RECORDED.items():
        present = [name for name in names if name in columns]
        if len(present) != 1:
            raise WaveformError(f"{path}: expected one vector of {' or '.join(names)}, "
                                f"found {len(present)}")
        found[net] = columns[present[0]]
    found["vss"] = np.zeros_like(found["env"])
    return found


# ============================================================================
# Steps
# ============================================================================
def find_steps(time, envelope, window_samples):
    """Plateaus of the source EMF amplitude, each at least two windows long.

    The levels rise from plateau to plateau, except that a last plateau may
    fall back to the first level, for the recovery after the highest step.
    Windows end at stop, the last sample of the plateau, so that a window
    over the last step still ends inside the record.
    """
    flat = np.abs(np.diff(envelope)) <= 1e-9 * max(np.max(np.abs(envelope)), 1e-12)
    steps, first = [], None
    for index, same in enumerate(np.append(flat, False)):
        if same and first is None:
            first = index
        elif not same and first is not None:
            steps.append((first, index))
            first = None
    if len(steps) < 2:
        raise WaveformError(f"the source steps through {len(steps)} levels, not two or more")
    found = []
    for number, (first, stop) in enumerate(steps, 1):
        emf = envelope[first]
        if emf <= 0:
            raise WaveformError(f"step {number}: source amplitude {emf:g} V is not positive")
        if stop - first < 2 * window_samples:
            raise WaveformError(f"step {number}: {stop - first} samples, fewer than two windows "
                                f"of {window_samples}")
        last = number == len(steps)
        if found and emf <= found[-1].emf and not (last and len(found) > 1
                                                   and abs(emf - found[0].emf) <= 1e-6 * emf):
            raise WaveformError(f"step {number}: the source does not rise from the step before")
        found.append(Step(number, first, stop, emf, dbm(emf / 2, SOURCE_OHM)))
    return found


def split_recovery(steps):
    """The rising steps, and the recovery plateau at the first level or None."""
    if len(steps) > 2 and steps[-1].emf < steps[-2].emf:
        return steps[:-1], steps[-1]
    return steps, None


def describe(step):
    # rounded first, so that 0 dBm is not printed as -0.0
    return f"step {step.number} ({round(step.pin_dbm, 1) + 0.0:.1f} dBm)"


def bias_drift(step, voltage, window_samples):
    """Mean over the last window less the mean over the window before."""
    last = voltage[step.stop - window_samples:step.stop]
    before = voltage[step.stop - 2 * window_samples:step.stop - window_samples]
    return float(np.mean(last) - np.mean(before))


def check_settled(steps, gates, window_samples, limit_v):
    """Drift of each gate bias at each step; the first step over limit_v fails."""
    drifts = []
    for step in steps:
        drift = {gate: bias_drift(step, voltage, window_samples) for gate, voltage in gates.items()}
        for gate, moved in drift.items():
            if abs(moved) > limit_v:
                raise WaveformError(f"{describe(step)}: the {gate} bias still moves "
                                    f"{moved * 1e3:+.2f} mV between its last two windows, "
                                    f"more than {limit_v * 1e3:g} mV")
        drifts.append(drift)
    return drifts


# ============================================================================
# Compression
# ============================================================================
def step_gains(time, rfout, steps, frequency, window_samples):
    """Output tone power in 50 ohm less available power, last window of each step."""
    gains = []
    for step in steps:
        start, stop = time[step.stop - window_samples], time[step.stop]
        amplitude = tone_amplitude(time, rfout, frequency, start, stop)
        gains.append(dbm(amplitude) - step.pin_dbm)
    return gains


def compression_point(powers, gains, drop_db=1.0):
    """Input power where the gain first falls drop_db below the first step's."""
    target = gains[0] - drop_db
    for index in range(1, len(gains)):
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            share = (low - target) / (low - high)
            return powers[index - 1] + share * (powers[index] - powers[index - 1])
    worst = int(np.argmin(gains))
    raise WaveformError(f"the gain never falls {drop_db:g} dB below the first step; it is at most "
                        f"{gains[0] - gains[worst]:.2f} dB lower, at {powers[worst]:.1f} dBm")


# ============================================================================
# Recovery
# ============================================================================
def recovery_time(time, voltages, reference, highest, plateau, frequency, window_periods,
                  gain_db=0.2, settle_v=2e-3):
    """Seconds from the end of the highest step until the gain and both gates stay settled.

    Windows of window_periods slide one period at a time over the recovery
    plateau. Each gives the tone gain and the mean of each gate, which are
    compared with the last window of the first step, the level before the
    blocker. The time is the end of the last window that is outside, or the
    end of the first window when none is. A plateau that ends outside is
    an error, since its recovery cannot be told.
    """
    period = int(round(1 / (frequency * (time[1] - time[0]))))
    samples = window_periods * period
    start = reference.stop - samples
    ref_gain = dbm(tone_amplitude(time, voltages["rfout"], frequency, time[start],
                                  time[reference.stop])) - reference.pin_dbm
    ref_gate = {gate: float(np.mean(voltages[gate][start:reference.stop])) for gate in GATES}
    begin = plateau.first
    worst = {"gain": 0.0, **{gate: 0.0 for gate in GATES}}
    last_bad, offsets = None, range(0, plateau.stop - begin - samples + 1, period)
    for offset in offsets:
        first, stop = begin + offset, begin + offset + samples
        gain = dbm(tone_amplitude(time, voltages["rfout"], frequency, time[first],
                                  time[stop])) - plateau.pin_dbm
        moved = {"gain": gain - ref_gain}
        moved.update({gate: float(np.mean(voltages[gate][first:stop])) - ref_gate[gate]
                      for gate in GATES})
        outside = abs(moved["gain"]) > gain_db or any(abs(moved[gate]) > settle_v for gate in GATES)
        if outside:
            last_bad = stop
        if offset == offsets[-1]:
            worst = moved
    if last_bad is not None and last_bad >= plateau.stop - period:
        raise WaveformError(f"{describe(plateau)}: not recovered at the end of the record "
                            f"(gain {worst['gain']:+.3f} dB, rfin {worst['rfin'] * 1e3:+.2f} mV, "
                            f"gst {worst['gst'] * 1e3:+.2f} mV)")
    end = last_bad if last_bad is not None else begin + samples
    return float(time[end] - time[highest.stop]), worst


# ============================================================================
# Stress
# ============================================================================
def peak(values):
    """Largest magnitude, with a parabola through the largest sample and its neighbours.

    The record holds about 36 samples a period, so the sampled maximum of a
    sine alone can sit 0.4 % below its crest.
    """
    magnitude = np.abs(values)
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(values) - 1:
        return float(magnitude[index])
    before, here, after = magnitude[index - 1:index + 2]
    bend = before - 2 * here + after
    if bend >= 0:
        return float(here)
    return float(here - (after - before) ** 2 / (8 * bend))


def device_stress(voltages, first, stop, devices=DEVICES):
    """Largest voltage across any two terminals, by figure, over [first, stop)."""
    worst = {}
    for device in devices:
        for (name_a, net_a), (name_b, net_b) in itertools.combinations(device.terminals, 2):
            across = voltages[net_a][first:stop] - voltages[net_b][first:stop]
            volts = peak(across)
            pair = f"{name_a}-{name_b}"
            if device.figure not in worst or volts > worst[device.figure].volts:
                worst[device.figure] = Stress(device.figure, volts, device.name, pair,
                                              rating(device, pair))
    return worst


# ============================================================================
# Bench
# ============================================================================
def figures(time, voltages, frequency, window_periods, settle_v):
    """Figures of a stepped-tone record, voltages by net as from nets()."""
    window_samples = int(round(window_periods / (frequency * (time[1] - time[0]))))
    steps, plateau = split_recovery(find_steps(time, voltages["env"], window_samples))
    drifts = check_settled(steps, {gate: voltages[gate] for gate in GATES}, window_samples, settle_v)
    gains = step_gains(time, voltages["rfout"], steps, frequency, window_samples)
    top = steps[-1]
    first = top.stop - window_samples
    return {
        "steps": steps,
        "gains": gains,
        "drifts": drifts,
        "p1db_dbm": compression_point([step.pin_dbm for step in steps], gains),
        "gain_ss_db": gains[0],
        "stress": device_stress(voltages, first, top.stop),
        "cas_min_v": float(np.min(voltages["cas"][first:top.stop])),
        "recovery": (None if plateau is None else
                     recovery_time(time, voltages, steps[0], top, plateau, frequency,
                                   RECOVERY_WINDOW_PERIODS, settle_v=settle_v)),
    }


def analyse(path, frequency, window_periods, settle_v):
    time, columns = load_record(path)
    return figures(time, nets(columns, path), frequency, window_periods, settle_v)
