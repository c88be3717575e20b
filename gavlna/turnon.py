# ----------------------------------------------------------------------------
# turnon.py   settling of gain and gate biases after turn-on and code steps
# ----------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

from gavlna.spectrum import WaveformError, dbm, tone_amplitude

# Windows: the gain and gate means are read over WINDOW_PERIODS, sliding one
# period at a time, against a final value taken over FINAL_PERIODS at the end
# of the phase.
WINDOW_PERIODS = 10
FINAL_PERIODS  = 50

Phase = namedtuple("Phase", "name start stop")


class NotSettled(WaveformError):
    """A phase whose gain or held gates have not settled within the record."""
Settling = namedtuple("Settling", "seconds final_gain_db final_gates worst")


def period_samples(time, frequency):
    samples = (1 / frequency) / (time[1] - time[0])
    if abs(samples - round(samples)) > 1e-3:
        raise WaveformError(f"the record step does not divide a period of {frequency:g} Hz")
    return int(round(samples))


def index_of(time, moment):
    index = int(round((moment - time[0]) / (time[1] - time[0])))
    if not 0 <= index < len(time):
        raise WaveformError(f"{moment:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return index


def settling(time, rfout, gates, phase, frequency, pin_dbm, gain_db=0.2, settle_v=2e-3,
             finals=None):
    """Time from the start of a phase until gain and gates stay within tolerance.

    gates maps a name to (voltage, held): only held gates count, the others
    are reported. A gate's final value is its mean over the final window,
    or the value given in finals, such as the operating point; a held gate
    whose final window is outside tolerance of a given final has not
    settled. The time is the end of the last window outside tolerance,
    or the end of the first window when none is. A phase whose last window
    outside tolerance reaches its final window has not settled in the
    record, which is an error.
    """
    period = period_samples(time, frequency)
    first, stop = index_of(time, phase.start), index_of(time, phase.stop)
    window, final_window = WINDOW_PERIODS * period, FINAL_PERIODS * period
    if stop - first < final_window + window:
        raise WaveformError(f"{phase.name}: shorter than one window and the final window")

    def gain(begin, end):
        return dbm(tone_amplitude(time, rfout, frequency, time[begin], time[end])) - pin_dbm

    final_start = stop - final_window
    final_gain = gain(final_start, stop)
    ends = {name: float(np.mean(voltage[final_start:stop])) for name, (voltage, _) in gates.items()}
    given = finals or {}
    for name, (_, counts) in gates.items():
        if counts and name in given and abs(ends[name] - given[name]) > settle_v:
            raise NotSettled(f"{phase.name}: {name} ends {(ends[name] - given[name]) * 1e3:+.2f} mV "
                                f"from its final value, so it has not settled in the record")
    finals = {name: given.get(name, ends[name]) for name in gates}
    last_bad, worst = None, {}
    for begin in range(first, final_start - window + 1, period):
        end = begin + window
        moved = {"gain": gain(begin, end) - final_gain}
        moved.update({name: float(np.mean(voltage[begin:end])) - finals[name]
                      for name, (voltage, _) in gates.items()})
        held = [name for name, (_, counts) in gates.items() if counts]
        if abs(moved["gain"]) > gain_db or any(abs(moved[name]) > settle_v for name in held):
            last_bad = end
            worst = moved
    if last_bad is not None and last_bad > final_start - period:
        raise NotSettled(f"{phase.name}: not settled before its final window "
                            f"(gain {worst['gain']:+.3f} dB, "
                            + ", ".join(f"{name} {worst[name] * 1e3:+.2f} mV" for name in gates)
                            + ")")
    end = last_bad if last_bad is not None else first + window
    return Settling(float(time[end] - time[first]), final_gain, finals, worst)
