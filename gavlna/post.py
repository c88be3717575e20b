# ----------------------------------------------------------------------------
# post.py   figures from the benches' written results
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from gavlna.compression import analyse, describe, load_record
from gavlna.turnon import NotSettled, Phase, settling
from gavlna.mixer import (conversion_gain_db, load_reflections, mixer_iip3, tone_dbm,
                          worst_return_db)
from gavlna.noise import noise_figure_db
from gavlna.sparams import (at, band, db, input_resistance, load_sparams, mu, worst_in_band_db,
                             worst_s11_db)
from gavlna.spectrum import WaveformError, load_waveform, tone_gain, two_tone_iip3

# Two-tone test, as in benches/twotone.sp and benches/mgtr.sp
TONE_LOW_HZ     = 900e6
TONE_HIGH_HZ    = 920e6
TONE_DBM        = -25.0
FFT_START_S     = 100e-9
FFT_STOP_S      = 300e-9

# Single tone after start-up, as in benches/transient.sp
TONE_HZ         = 915e6
TONE_SINGLE_DBM = -30.0
GAIN_START_S    = 1600e-9
GAIN_PERIODS    = 100

# Stepped tone, as in benches/compression.sp
COMPRESSION_WINDOW_PERIODS = 50
SETTLE_V                   = 2e-3

# Turn-on and code steps, as in benches/turnon.sp
TURNON_PIN_DBM = -40.0
TURNON_RAMP_S  = 100e-9
TURNON_OFF_S   = 2300e-9
TURNON_ON_S    = 3100e-9
TURNON_STOP_S  = 4300e-9
TURNON_LIMIT_S = 2e-6

# Mixer, as in benches/mixer_transient.sp and benches/mixer_twotone.sp
LO_HZ              = 870e6
MIXER_TONE_DBM     = -40.0
MIXER_WINDOW_S     = (2000e-9, 2200e-9)
MIXER_TONE_LOW_HZ  = 910e6
MIXER_TONE_HIGH_HZ = 920e6
MIXER_FFT_S        = (50e-9, 150e-9)
MIXER_TWOTONE_DBM  = -12.5
FRONTEND_FFT_S     = (100e-9, 200e-9)
LO_LOW_HZ          = 857e6
LO_HIGH_HZ         = 883e6

# Bands
BAND_LOW_HZ     = 902e6
BAND_HIGH_HZ    = 928e6
RIN_LOW_HZ      = 0.9e9
RIN_HIGH_HZ     = 2.0e9


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


# ============================================================================
# Benches
# ============================================================================
def iip3_of(path, pin_dbm=TONE_DBM):
    time, value = load_waveform(path)
    return two_tone_iip3(time, value, TONE_LOW_HZ, TONE_HIGH_HZ, pin_dbm, FFT_START_S, FFT_STOP_S)


def tone_power_dbm(path):
    """Tone power that the deck wrote as one line 'pin_dbm = value'."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such tone power file")
    name, _, value = lines[0].partition("=") if len(lines) == 1 else ("", "", "")
    try:
        if name.strip() != "pin_dbm":
            raise ValueError
        pin_dbm = float(value)
    except ValueError:
        raise WaveformError(f"{path}: expected one line 'pin_dbm = value'")
    if not -60 <= pin_dbm <= 10:
        raise WaveformError(f"{path}: tone power {pin_dbm:g} dBm is out of range")
    return pin_dbm


def twotone(folder):
    pin_dbm = tone_power_dbm(os.path.join(folder, "twotone_pin.txt"))
    result = iip3_of(os.path.join(folder, "twotone.dat"), pin_dbm)
    say("pin_dbm", pin_dbm)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pout_dbm", "im3_low_dbm",
                 "im3_high_dbm", "gain_db"):
        say(name, result[name])


def mgtr_figures(folder):
    default = iip3_of(os.path.join(folder, "mgtr_default.dat"))
    grounded = iip3_of(os.path.join(folder, "mgtr_code0.dat"))
    say("iip3_default_dbm", default["iip3_dbm"])
    say("iip3_code0_dbm", grounded["iip3_dbm"])
    say("gain_code0_db", grounded["gain_db"])
    say("iip3_delta_db", default["iip3_dbm"] - grounded["iip3_dbm"])


def transient(folder):
    time, value = load_waveform(os.path.join(folder, "transient.dat"))
    stop = GAIN_START_S + GAIN_PERIODS / TONE_HZ
    say("gain_db", tone_gain(time, value, TONE_HZ, TONE_SINGLE_DBM, GAIN_START_S, stop))


def ac(folder):
    frequency, matrix = load_sparams(os.path.join(folder, "ac.dat"))
    say("gain_db", at(frequency, db(matrix[:, 1, 0]), TONE_HZ))
    say("s11_db", worst_s11_db(frequency, matrix, BAND_LOW_HZ, BAND_HIGH_HZ))
    say("s12_db", at(frequency, db(matrix[:, 0, 1]), TONE_HZ))
    say("s22_db", at(frequency, db(matrix[:, 1, 1]), TONE_HZ))
    say("s12_band_db", worst_in_band_db(frequency, matrix, 0, 1, BAND_LOW_HZ, BAND_HIGH_HZ))
    say("s22_band_db", worst_in_band_db(frequency, matrix, 1, 1, BAND_LOW_HZ, BAND_HIGH_HZ))


def stability(folder):
    frequency, matrix = load_sparams(os.path.join(folder, "stability.dat"))
    factor = mu(matrix)
    worst = int(np.argmin(factor))
    # mu tends to 1 at the top of the band, where four places would round a
    # value just under 1 up to 1.0000
    say("mu_min", factor[worst], 6)
    say("mu_min_ghz", frequency[worst] / 1e9)
    say("rin_min_ohm", float(np.min(band(frequency, input_resistance(matrix), RIN_LOW_HZ,
                                         RIN_HIGH_HZ))))


def noise(folder):
    path = os.path.join(folder, "noise.dat")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such noise file")
    if header != ["frequency", "inoise_spectrum", "onoise_spectrum"] or len(rows) != 1:
        raise WaveformError(f"{path}: expected one point of inoise_spectrum and onoise_spectrum")
    try:
        frequency, inoise, onoise = (float(field) for field in rows[0])
    except ValueError:
        raise WaveformError(f"{path}: unreadable row {' '.join(rows[0])!r}")
    if abs(frequency - TONE_HZ) > 1:
        raise WaveformError(f"{path}: noise taken at {frequency:g} Hz, not {TONE_HZ:g} Hz")
    say("nf_db", noise_figure_db(inoise))
    say("onoise_nv", onoise * 1e9)


def compression(folder):
    result = analyse(os.path.join(folder, "compression.dat"), TONE_HZ,
                     COMPRESSION_WINDOW_PERIODS, SETTLE_V)
    for step, gain, drift in zip(result["steps"], result["gains"], result["drifts"]):
        print(f"{describe(step)}: gain {gain:.3f} dB, last window against the one before "
              f"{drift['rfin'] * 1e3:+.3f} mV at rfin, {drift['gst'] * 1e3:+.3f} mV at gst")
    say("p1db_dbm", result["p1db_dbm"])
    say("gain_ss_db", result["gain_ss_db"])
    for stress in result["stress"].values():
        say(stress.figure, stress.volts)
        print(f"{stress.figure} is {stress.device} {stress.pair}, rated {stress.rating_v:g} V")
    say("cas_min_v", result["cas_min_v"])
    if result["recovery"] is None:
        raise WaveformError("the record has no recovery step after the highest level")
    seconds, moved = result["recovery"]
    say("recovery_us", seconds * 1e6)
    print(f"at the end of the recovery step: gain {moved['gain']:+.3f} dB, rfin "
          f"{moved['rfin'] * 1e3:+.3f} mV, gst {moved['gst'] * 1e3:+.3f} mV from the first step")


def operating_point(path, names):
    """Values that a deck wrote as lines 'name = value', exactly the names given."""
    try:
        with open(path) as handle:
            pairs = [line.split(" = ") for line in handle if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file")
    try:
        found = {name.strip(): float(value) for name, value in pairs}
    except ValueError:
        raise WaveformError(f"{path}: a line is not 'name = value'")
    if sorted(found) != sorted(names):
        raise WaveformError(f"{path}: holds {', '.join(sorted(found)) or 'nothing'}, "
                            f"expected {', '.join(names)}")
    return found


def turnon(folder):
    time, columns = load_record(os.path.join(folder, "turnon.dat"))
    names = {"rfout": "v(rfout)", "rfin": "v(rfin)", "gst": "v(xdut.gst)",
             "supply": "i(vsup)"}
    missing = [vector for vector in names.values() if vector not in columns]
    if missing:
        raise WaveformError(f"turnon.dat lacks {', '.join(missing)}")
    rfout, rfin, gst = (columns[names[net]] for net in ("rfout", "rfin", "gst"))

    point = operating_point(os.path.join(folder, "turnon_op.txt"), ("op_rfin", "op_gst"))
    at_code8 = {"rfin": point["op_rfin"], "gst": point["op_gst"]}

    def settle(phase, held, gain_db=0.2, finals=None):
        gates = {"rfin": (rfin, "rfin" in held), "gst": (gst, "gst" in held)}
        return settling(time, rfout, gates, phase, TONE_HZ, TURNON_PIN_DBM, gain_db, finals=finals)

    ramp = Phase("turn-on", TURNON_RAMP_S, TURNON_OFF_S)
    off = Phase("code 8 to 0", TURNON_OFF_S, TURNON_ON_S)
    back = Phase("code 0 to 8", TURNON_ON_S, TURNON_STOP_S)
    # A turn-on that has not settled is printed as the phase's length, a
    # lower bound, and only where that bound lies above the row's limit.
    try:
        start = settle(ramp, ["gst"], finals=at_code8)
    except NotSettled as error:
        length = ramp.stop - ramp.start
        if length <= TURNON_LIMIT_S:
            raise WaveformError(f"turn-on phase of {length * 1e6:g} us is not longer than the "
                                f"{TURNON_LIMIT_S * 1e6:g} us limit, so its lower bound decides nothing")
        print(f"turn-on not settled in its record ({error})")
        say("turnon_us", length * 1e6)
        print(f"turnon_us is a lower bound, the length of the turn-on phase")
        return
    say("turnon_us", start.seconds * 1e6)
    say("turnon_mt_us", settle(ramp, ["rfin"], gain_db=float("inf"), finals=at_code8).seconds * 1e6)
    # No row holds the code steps, so a step that has not settled in the
    # record is printed as such, with no figure.
    for name, phase, held, finals in (("code_settle_us", back, ["gst"], at_code8),
                                      ("code_off_us", off, ["rfin"], None)):
        try:
            say(name, settle(phase, held, finals=finals).seconds * 1e6)
        except WaveformError as error:
            print(f"{name} not measured: {error}")
    stop = int(round((TURNON_OFF_S - time[0]) / (time[1] - time[0])))
    window = slice(stop - int(round(50 / (TONE_HZ * (time[1] - time[0])))), stop)
    say("gain_db", start.final_gain_db)
    say("supply_ma", -float(np.mean(columns[names["supply"]][window])) * 1e3)
    print(f"final gates after turn-on: MT {start.final_gates['rfin']:.4f} V, "
          f"ST {start.final_gates['gst']:.4f} V")


def mixer_transient(folder):
    start, stop = MIXER_WINDOW_S
    time, value = load_waveform(os.path.join(folder, "mixer_if.dat"))
    say("conversion_gain_db", conversion_gain_db(time, value, TONE_HZ, LO_HZ, MIXER_TONE_DBM,
                                                 start, stop))
    time, value = load_waveform(os.path.join(folder, "mixer_rf.dat"))
    say("lo_leak_dbm", tone_dbm(time, value, LO_HZ, start, stop))
    say("lo_leak_2lo_dbm", tone_dbm(time, value, 2 * LO_HZ, start, stop))


def mixer_twotone(folder):
    start, stop = MIXER_FFT_S
    results = {}
    for code in ("default", "code0"):
        for level, pin_dbm in (("high", MIXER_TWOTONE_DBM), ("low", TONE_DBM)):
            time, value = load_waveform(os.path.join(folder, f"mixer_twotone_{code}_{level}.dat"))
            results[code, level] = mixer_iip3(time, value, MIXER_TONE_LOW_HZ, MIXER_TONE_HIGH_HZ,
                                              LO_HZ, pin_dbm, start, stop)
    default, grounded = results["default", "high"], results["code0", "high"]
    say("iip3_dbm", default["iip3_dbm"])
    say("iip3_low_dbm", default["iip3_low_dbm"])
    say("iip3_high_dbm", default["iip3_high_dbm"])
    say("conversion_gain_db", default["conversion_gain_db"])
    say("iip3_code0_dbm", grounded["iip3_dbm"])
    say("iip3_delta_db", default["iip3_dbm"] - grounded["iip3_dbm"])
    say("iip3_25dbm_dbm", results["default", "low"]["iip3_dbm"])
    say("iip3_code0_25dbm_dbm", results["code0", "low"]["iip3_dbm"])
    say("iip3_delta_25dbm_db", results["default", "low"]["iip3_dbm"] - results["code0", "low"]["iip3_dbm"])
    ratio, peak, tail, swing = modulation_and_swing(os.path.join(folder, "mixer_twotone_inside.dat"),
                                                    start, stop)
    say("modulation", ratio)
    say("rf_peak_half_ma", peak * 1e3)
    say("tail_ma", tail * 1e3)
    say("drain_swing_mv", swing * 1e3, 2)


def modulation_and_swing(path, start, stop):
    """Peak RF current of the worse half over its tail DC, and the drains' peak swing."""
    time, columns = load_record(path)
    names = ("half_p", "half_n", "tail_p", "tail_n", "drains")
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 16:
        raise WaveformError(f"{path}: fewer than 16 points from {start:g} to {stop:g} s")
    ratios = {}
    for side in ("p", "n"):
        half = columns[f"half_{side}"][window]
        tail = float(np.mean(columns[f"tail_{side}"][window]))
        if not tail > 0:
            raise WaveformError(f"{path}: tail {side} carries {tail:g} A, not a positive current")
        ratios[side] = (float(np.max(np.abs(half - np.mean(half)))), tail)
    peak, tail = max(ratios.values(), key=lambda pair: pair[0] / pair[1])
    drains = columns["drains"][window]
    return peak / tail, peak, tail, float(np.max(np.abs(drains - np.mean(drains))))


def mixer_ac(folder):
    frequency, ports = load_reflections(os.path.join(folder, "mixer_ac_rf.dat"), ["s11_rf"])
    say("s11_db", worst_return_db(frequency, ports["s11_rf"], BAND_LOW_HZ, BAND_HIGH_HZ))
    frequency, ports = load_reflections(os.path.join(folder, "mixer_ac_lo.dat"), ["s11_lop", "s11_lon"])
    say("lo_return_db", max(worst_return_db(frequency, ports[name], LO_LOW_HZ, LO_HIGH_HZ)
                            for name in ("s11_lop", "s11_lon")))


def frontend(folder):
    time, value = load_waveform(os.path.join(folder, "frontend.dat"))
    result = mixer_iip3(time, value, MIXER_TONE_LOW_HZ, MIXER_TONE_HIGH_HZ, LO_HZ, TONE_DBM,
                        *FRONTEND_FFT_S)
    say("gain_db", result["conversion_gain_db"])
    say("iip3_dbm", result["iip3_dbm"])
    say("iip3_low_dbm", result["iip3_low_dbm"])
    say("iip3_high_dbm", result["iip3_high_dbm"])


def transconductor(folder):
    from gavlna.mixer_gm import mixer_gm
    mixer_gm(folder)


BENCHES = {"twotone": twotone, "mgtr": mgtr_figures, "transient": transient, "turnon": turnon, "ac": ac,
           "stability": stability, "noise": noise, "compression": compression,
           "mixer_transient": mixer_transient, "mixer_twotone": mixer_twotone,
           "mixer_ac": mixer_ac, "mixer_gm": transconductor, "frontend": frontend}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavlna.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise WaveformError("no run folder: give --folder or set SIGNOFF_DIR")
        BENCHES[arguments.bench](folder)
    except (WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
