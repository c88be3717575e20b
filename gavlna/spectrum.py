# ----------------------------------------------------------------------------
# spectrum.py   tone amplitudes and IIP3 from transient waveforms
# ----------------------------------------------------------------------------
import math
import os

import numpy as np

LOAD_OHM = 50.0


class WaveformError(Exception):
    pass


# ============================================================================
# Waveform files
# ============================================================================
def load_waveform(path):
    """Two columns (time, value) as written by ngspice wrdata after linearize."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if not rows and number == 1:
                    continue
                raise WaveformError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
            if len(values) != 2:
                raise WaveformError(f"{path}:{number}: expected 2 columns, found {len(values)}")
            rows.append(values)
    if len(rows) < 16:
        raise WaveformError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: samples that are not finite")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise WaveformError(f"{path}: time steps are not uniform; linearize before wrdata")
    return time, value


# ============================================================================
# Tones
# ============================================================================
def window(time, start, stop):
    """Sample indices of [start, stop), which must lie inside the record."""
    step = time[1] - time[0]
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise WaveformError(f"window {start:g} to {stop:g} s is outside the record "
                            f"{time[0]:g} to {time[-1]:g} s")
    first = int(round((start - time[0]) / step))
    count = int(round((stop - start) / step))
    return first, count


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of one tone by a single-bin DFT over whole periods."""
    first, count = window(time, start, stop)
    span = count * (time[1] - time[0])
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise WaveformError(f"{frequency:g} Hz does not fit {span:g} s in whole periods")
    segment = value[first:first + count]
    phase = 2 * math.pi * frequency * (time[first:first + count] - time[first])
    return 2 * abs(np.sum(segment * np.exp(-1j * phase))) / count


def dbm(amplitude, load_ohm=LOAD_OHM):
    power = amplitude ** 2 / (2 * load_ohm)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


# ============================================================================
# Two-tone IIP3
# ============================================================================
def two_tone_iip3(time, value, tone_a, tone_b, pin_dbm, start, stop, load_ohm=LOAD_OHM):
    """IIP3 of each IM3 side and the worse of the two, per tone input power pin_dbm."""
    low, high = sorted((tone_a, tone_b))
    if low == high:
        raise WaveformError("the two tones are equal")
    beat = 1 / (high - low)
    if abs((stop - start) / beat - round((stop - start) / beat)) > 1e-3:
        raise WaveformError(f"window of {stop - start:g} s is not whole beat periods of {beat:g} s")

    def level(frequency):
        return dbm(tone_amplitude(time, value, frequency, start, stop), load_ohm)

    fund_low, fund_high = level(low), level(high)
    im3_low, im3_high = level(2 * low - high), level(2 * high - low)
    iip3_low = pin_dbm + (fund_low - im3_low) / 2
    iip3_high = pin_dbm + (fund_high - im3_high) / 2
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "pout_dbm": (fund_low + fund_high) / 2,
        "im3_low_dbm": im3_low,
        "im3_high_dbm": im3_high,
        "gain_db": (fund_low + fund_high) / 2 - pin_dbm,
    }


def tone_gain(time, value, frequency, pin_dbm, start, stop, load_ohm=LOAD_OHM):
    """Transducer gain of one tone into the load, in dB."""
    return dbm(tone_amplitude(time, value, frequency, start, stop), load_ohm) - pin_dbm
