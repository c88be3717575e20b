# ----------------------------------------------------------------------------
# mixer.py   mixer IIP3, conversion gain and noise estimates
# ----------------------------------------------------------------------------
import cmath
import math

from gavlna.spectrum import LOAD_OHM, WaveformError, dbm, tone_amplitude, two_tone_iip3

SOURCE_OHM = 50.0


# ============================================================================
# Frequency plan
# ============================================================================
def intermediate(rf_hz, lo_hz):
    """IF of an RF frequency for the low-side LO."""
    if not rf_hz > lo_hz:
        raise WaveformError(f"RF {rf_hz:g} Hz is not above the LO at {lo_hz:g} Hz")
    return rf_hz - lo_hz


def available_amplitude(pin_dbm, source_ohm=SOURCE_OHM):
    """Peak voltage that the source delivers into a matched load, half its EMF."""
    return math.sqrt(2 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def available_gain_db(amplitude, pin_dbm):
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(amplitude / available_amplitude(pin_dbm))


# ============================================================================
# Tones at the IF
# ============================================================================
def tone_dbm(time, value, frequency, start, stop, load_ohm=LOAD_OHM):
    """Power of one tone of a node voltage into load_ohm, in dBm."""
    return dbm(tone_amplitude(time, value, frequency, start, stop), load_ohm)


def conversion_gain_db(time, value, rf_hz, lo_hz, pin_dbm, start, stop):
    """IF amplitude at rf - lo over the available RF amplitude, in dB."""
    amplitude = tone_amplitude(time, value, intermediate(rf_hz, lo_hz), start, stop)
    return available_gain_db(amplitude, pin_dbm)


def mixer_iip3(time, value, tone_a, tone_b, lo_hz, pin_dbm, start, stop, load_ohm=LOAD_OHM):
    """Two-tone IIP3 at the IF, per RF tone power pin_dbm."""
    low, high = sorted((tone_a, tone_b))

    # Check the IM3 products too, because one below the LO folds onto another IF bin
    for rf_hz in (low, high, 2 * low - high, 2 * high - low):
        intermediate(rf_hz, lo_hz)

    # low-side LO keeps the order of the tones, so the IF sides are the RF sides
    if_low, if_high = intermediate(low, lo_hz), intermediate(high, lo_hz)
    result = two_tone_iip3(time, value, if_low, if_high, pin_dbm, start, stop, load_ohm)

    gains = [available_gain_db(tone_amplitude(time, value, frequency, start, stop), pin_dbm)
             for frequency in (if_low, if_high)]
    result["conversion_gain_db"] = sum(gains) / 2
    return result


# ============================================================================
# Noise figure from .noise shares
# ============================================================================
def check_density(name, density, positive=False):
    if not math.isfinite(density) or density < 0 or (positive and density == 0):
        raise ValueError(f"{name} {density!r} V^2/Hz is not a usable noise density")


def ssb_noise_factor(source_density, input_side_density, output_side_density, conversion_gain_v):
    check_density("source density", source_density, positive=True)
    check_density("input-side density", input_side_density)
    check_density("output-side density", output_side_density)
    if not math.isfinite(conversion_gain_v) or conversion_gain_v <= 0:
        raise ValueError(f"conversion gain {conversion_gain_v!r} V/V is not a usable gain")
    referred = output_side_density / conversion_gain_v ** 2
    return (2 * (source_density + input_side_density) + referred) / source_density


def ssb_noise_figure_db(source_density, input_side_density, output_side_density,
                        conversion_gain_v):
    """SSB NF with every input-side share, the source's too, in the image band as well.

    The image band is taken at the gain of the signal band, which makes the
    figure an upper bound when the input network attenuates the image.
    """
    factor = ssb_noise_factor(source_density, input_side_density, output_side_density,
                              conversion_gain_v)
    return 10 * math.log10(factor)


def dsb_noise_figure_db(source_density, input_side_density, output_side_density,
                        conversion_gain_v):
    """DSB NF, with the signal carried in both sidebands.

    The signal then converts from both bands, so the IF output shares are held
    against twice the converted source noise and the figure is 3 dB below SSB.
    """
    factor = ssb_noise_factor(source_density, input_side_density, output_side_density,
                              conversion_gain_v)
    return 10 * math.log10(factor / 2)


def estimated_conversion_gain_v(held_gain_rf, if_impedance_if, if_impedance_rf):
    """EMF-to-IF conversion gain from an AC run with the switching quad held.

    The held quad's drain current meets the IF stage's transimpedance at the
    RF, so the gain is rescaled to the transimpedance at the IF. Hard
    switching passes 2/pi of the held gain to the IF.
    """
    for name, number in (("held gain", held_gain_rf), ("IF impedance at the IF", if_impedance_if),
                         ("IF impedance at the RF", if_impedance_rf)):
        if not cmath.isfinite(number):
            raise ValueError(f"{name} {number!r} is not finite")
    if if_impedance_rf == 0:
        raise ValueError("IF impedance at the RF is zero")
    return (2 / math.pi) * abs(held_gain_rf) * abs(if_impedance_if) / abs(if_impedance_rf)


# ============================================================================
# Port match
# ============================================================================
def load_reflections(path, names):
    """Frequencies and complex reflection coefficients written by wrdata of an ac run."""
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such reflection file")
    if header != expected:
        raise WaveformError(f"{path}: header {' '.join(header)!r} is not {' '.join(expected)!r}")
    try:
        data = [[float(field) for field in row] for row in rows]
    except ValueError:
        raise WaveformError(f"{path}: unreadable rows")
    if len(data) < 2 or any(len(row) != len(expected) for row in data):
        raise WaveformError(f"{path}: expected {len(expected)} columns and two rows or more")
    if not all(math.isfinite(value) for row in data for value in row):
        raise WaveformError(f"{path}: values that are not finite")
    frequency = [row[0] for row in data]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise WaveformError(f"{path}: frequencies do not rise")
    return frequency, {name: [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in data]
                       for index, name in enumerate(names)}


def worst_return_db(frequency, reflection, low_hz, high_hz):
    """Highest |S11| in dB over [low_hz, high_hz], which must hold two points or more."""
    inside = [abs(value) for f, value in zip(frequency, reflection) if low_hz <= f <= high_hz]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two points from {low_hz:g} to {high_hz:g} Hz")
    worst = max(inside)
    return 20 * math.log10(worst) if worst > 0 else -math.inf
