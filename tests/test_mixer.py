# ----------------------------------------------------------------------------
# test_mixer.py   mixer IIP3, gain and noise against known signals
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gavlna.mixer import (conversion_gain_db, dsb_noise_figure_db, estimated_conversion_gain_v,
                          intermediate, load_reflections, mixer_iip3, ssb_noise_figure_db, tone_dbm,
                          worst_return_db)
from gavlna.noise import BOLTZMANN, T0
from gavlna.spectrum import WaveformError, load_waveform

STEP = 10e-12
R = 50.0
LO = 870e6
START = 25e-9
STOP = 125e-9
PIN = -30.0
SOURCE = 4 * BOLTZMANN * T0 * R


def record(signal, stop=130e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, signal(time)


def cosine(time, frequency, phase=0.0):
    return np.cos(2 * math.pi * frequency * time + phase)


def amplitude_of(pin_dbm):
    return math.sqrt(2 * R * 1e-3 * 10 ** (pin_dbm / 10))


def if_record(fundamental, im3_low, im3_high, extra=()):
    time, _ = record(lambda t: t)
    value = (fundamental * cosine(time, 40e6) + fundamental * cosine(time, 50e6, 0.7)
             + im3_low * cosine(time, 30e6, 0.2) + im3_high * cosine(time, 60e6, 1.1))
    for amplitude, frequency in extra:
        value = value + amplitude * cosine(time, frequency, 0.4)
    return time, value


# ============================================================================
# Frequency plan
# ============================================================================
def test_intermediate_is_rf_less_lo():
    assert intermediate(915e6, LO) == pytest.approx(45e6)


@pytest.mark.parametrize("rf", [870e6, 825e6])
def test_rf_at_or_below_the_lo_fails(rf):
    with pytest.raises(WaveformError, match="not above"):
        intermediate(rf, LO)


# ============================================================================
# Known cubic through an ideal multiplier
# ============================================================================
@pytest.mark.parametrize("first, second", [(910e6, 920e6), (920e6, 910e6)])
@pytest.mark.parametrize("a3", [-40.0, 25.0])
def test_cubic_matches_closed_form(first, second, a3):
    a1, gain = 3.0, 1.6
    amplitude = amplitude_of(PIN)
    time, x = record(lambda t: amplitude * (cosine(t, 910e6) + cosine(t, 920e6, 0.3)))
    y = gain * (a1 * x + a3 * x ** 3) * cosine(time, LO)

    result = mixer_iip3(time, y, first, second, LO, PIN, START, STOP)

    fundamental = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    im3 = abs(0.75 * a3 * amplitude ** 3)
    exact = PIN + 10 * math.log10(fundamental / im3)
    closed_form = 10 * math.log10((4 / 3) * abs(a1 / a3) / (2 * R) / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(closed_form, abs=0.1)
    assert result["iip3_dbm"] == pytest.approx(exact, abs=0.01)
    assert result["iip3_low_dbm"] == pytest.approx(result["iip3_high_dbm"], abs=0.01)
    assert result["conversion_gain_db"] == pytest.approx(
        20 * math.log10(gain * fundamental / 2 / amplitude), abs=0.01)
    assert result["pout_dbm"] - result["gain_db"] == pytest.approx(PIN)


def test_iip3_does_not_depend_on_the_load():
    amplitude = amplitude_of(PIN)
    time, x = record(lambda t: amplitude * (cosine(t, 910e6) + cosine(t, 920e6)))
    y = (3 * x - 40 * x ** 3) * cosine(time, LO)
    at_50 = mixer_iip3(time, y, 910e6, 920e6, LO, PIN, START, STOP)
    at_200 = mixer_iip3(time, y, 910e6, 920e6, LO, PIN, START, STOP, load_ohm=200.0)
    assert at_200["iip3_dbm"] == pytest.approx(at_50["iip3_dbm"], abs=1e-9)
    assert at_200["conversion_gain_db"] == pytest.approx(at_50["conversion_gain_db"], abs=1e-9)
    assert at_50["gain_db"] - at_200["gain_db"] == pytest.approx(10 * math.log10(4), abs=1e-9)


# ============================================================================
# IM3 sides
# ============================================================================
@pytest.mark.parametrize("first, second", [(910e6, 920e6), (920e6, 910e6)])
@pytest.mark.parametrize("low_im3, high_im3", [(2e-4, 0.0), (0.0, 2e-4), (2e-4, 5e-5)])
def test_sides_land_on_30_and_60_mhz(first, second, low_im3, high_im3):
    fundamental = 0.1
    time, value = if_record(fundamental, low_im3, high_im3)

    result = mixer_iip3(time, value, first, second, LO, PIN, START, STOP)

    def side(im3):
        return PIN + 10 * math.log10(fundamental / im3) if im3 else math.inf

    assert result["iip3_dbm"] == pytest.approx(side(max(low_im3, high_im3)), abs=0.01)
    if low_im3:
        assert result["iip3_low_dbm"] == pytest.approx(side(low_im3), abs=0.01)
    else:
        assert result["iip3_low_dbm"] > PIN + 100
    if high_im3:
        assert result["iip3_high_dbm"] == pytest.approx(side(high_im3), abs=0.01)
    else:
        assert result["iip3_high_dbm"] > PIN + 100


def test_products_off_the_im3_bins_are_ignored():
    # IM3 put at 20 and 70 MHz, at the RF (900, 930 MHz) and at the sum (1770, 1800 MHz)
    strays = [(1e-2, frequency) for frequency in (20e6, 70e6, 900e6, 930e6, 1770e6, 1800e6)]
    time, value = if_record(0.1, 0.0, 0.0, strays)
    result = mixer_iip3(time, value, 910e6, 920e6, LO, PIN, START, STOP)
    assert result["iip3_dbm"] > PIN + 100


def test_im3_below_the_lo_fails():
    time, value = if_record(0.1, 1e-4, 1e-4)
    with pytest.raises(WaveformError, match="not above"):
        mixer_iip3(time, value, 880e6, 920e6, LO, PIN, START, STOP)


def test_window_outside_the_record_fails():
    time, value = if_record(0.1, 1e-4, 1e-4)
    with pytest.raises(WaveformError, match="outside"):
        mixer_iip3(time, value, 910e6, 920e6, LO, PIN, 50e-9, 150e-9)


# ============================================================================
# Single tone
# ============================================================================
def test_conversion_gain_is_against_the_available_amplitude():
    time, _ = record(lambda t: t, stop=250e-9)
    amplitude = amplitude_of(PIN)
    value = (3.0 * amplitude * cosine(time, 45e6, 0.5) + 0.05 * cosine(time, LO)
             + 0.02 * cosine(time, 915e6) + 0.02 * cosine(time, 1785e6) + 0.3)
    gain = conversion_gain_db(time, value, 915e6, LO, PIN, 40e-9, 240e-9)
    assert gain == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_tone_dbm_into_50_ohm():
    time, _ = record(lambda t: t, stop=250e-9)
    value = 0.2 * np.sin(2 * math.pi * LO * time + 1.0) + 0.01 * cosine(time, 45e6)
    assert tone_dbm(time, value, LO, 40e-9, 240e-9) == pytest.approx(
        10 * math.log10(0.2 ** 2 / (2 * R) / 1e-3), abs=0.01)
    assert tone_dbm(time, value, LO, 40e-9, 240e-9, load_ohm=100.0) == pytest.approx(
        10 * math.log10(0.2 ** 2 / (2 * 100.0) / 1e-3), abs=0.01)


# ============================================================================
# Noise estimate
# ============================================================================
def test_ssb_and_dsb_noise_figures():
    input_side, output_side, gain = 0.6 * SOURCE, 9.0 * SOURCE, 2.0
    # 2 (1 + 0.6) + 9 / 4 = 5.45 against the source
    assert ssb_noise_figure_db(SOURCE, input_side, output_side, gain) == pytest.approx(
        10 * math.log10(5.45), abs=1e-9)
    assert dsb_noise_figure_db(SOURCE, input_side, output_side, gain) == pytest.approx(
        10 * math.log10(2.725), abs=1e-9)


def test_noiseless_mixer_is_3_db_ssb():
    assert ssb_noise_figure_db(SOURCE, 0.0, 0.0, 5.0) == pytest.approx(10 * math.log10(2))
    assert dsb_noise_figure_db(SOURCE, 0.0, 0.0, 5.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("figure", [ssb_noise_figure_db, dsb_noise_figure_db])
@pytest.mark.parametrize("arguments", [(0.0, 1e-18, 1e-18, 2.0), (-SOURCE, 1e-18, 1e-18, 2.0),
                                       (SOURCE, -1e-18, 1e-18, 2.0), (SOURCE, 1e-18, -1e-18, 2.0),
                                       (SOURCE, math.nan, 1e-18, 2.0), (SOURCE, 1e-18, math.inf, 2.0),
                                       (SOURCE, 1e-18, 1e-18, 0.0), (SOURCE, 1e-18, 1e-18, -2.0),
                                       (math.inf, 1e-18, 1e-18, 2.0), (SOURCE, 1e-18, 1e-18, math.nan)])
def test_noise_figure_rejects_bad_input(figure, arguments):
    with pytest.raises(ValueError):
        figure(*arguments)


def test_estimated_conversion_gain():
    gain = estimated_conversion_gain_v(3 - 4j, 400 + 300j, 100j)
    assert gain == pytest.approx((2 / math.pi) * 5.0 * 500.0 / 100.0)


@pytest.mark.parametrize("arguments", [(1.0, 100.0, 0.0), (complex(math.nan, 0), 100.0, 50.0),
                                       (1.0, math.inf, 50.0)])
def test_estimated_conversion_gain_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        estimated_conversion_gain_v(*arguments)


# ============================================================================
# Waveform files
# ============================================================================
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        load_waveform(str(tmp_path / "mixer_twotone.dat"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "mixer_twotone.dat"
    path.write_text("time v(ifp)-v(ifn)\n0.0 1.0e-3\n1.0e-11 2.0e-3\n2.0e-11 ifp\n")
    with pytest.raises(WaveformError, match="unreadable"):
        load_waveform(str(path))


def test_file_round_trip(tmp_path):
    time, value = if_record(0.1, 2e-4, 2e-4)
    path = tmp_path / "mixer_twotone.dat"
    np.savetxt(path, np.column_stack([time, value]))
    result = mixer_iip3(*load_waveform(str(path)), 910e6, 920e6, LO, PIN, START, STOP)
    assert result["iip3_dbm"] == pytest.approx(PIN + 10 * math.log10(0.1 / 2e-4), abs=0.01)


# ============================================================================
# Port match
# ============================================================================
def write_reflections(path, frequencies, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    lines = [f"frequency {names}"]
    for index, frequency in enumerate(frequencies):
        parts = " ".join(f"{value[index].real:.6e} {value[index].imag:.6e}" for value in columns.values())
        lines.append(f"{frequency:.6e} {parts}")
    path.write_text("\n".join(lines) + "\n")


def test_worst_return_in_band(tmp_path):
    frequencies = [850e6, 902e6, 915e6, 928e6, 980e6]
    reflection = [0.9, 0.1, 0.05j, -0.2, 0.9]
    path = tmp_path / "rf.dat"
    write_reflections(path, frequencies, {"s11_rf": reflection})
    frequency, ports = load_reflections(str(path), ["s11_rf"])
    assert worst_return_db(frequency, ports["s11_rf"], 902e6, 928e6) == pytest.approx(20 * math.log10(0.2))


def test_two_ports_keep_their_columns(tmp_path):
    frequencies = [857e6, 870e6, 883e6]
    path = tmp_path / "lo.dat"
    write_reflections(path, frequencies, {"s11_lop": [0.1, 0.1, 0.1], "s11_lon": [0.3, 0.01, 0.01]})
    frequency, ports = load_reflections(str(path), ["s11_lop", "s11_lon"])
    assert worst_return_db(frequency, ports["s11_lop"], 857e6, 883e6) == pytest.approx(-20)
    assert worst_return_db(frequency, ports["s11_lon"], 857e6, 883e6) == pytest.approx(20 * math.log10(0.3))


def test_band_without_points_fails(tmp_path):
    path = tmp_path / "rf.dat"
    write_reflections(path, [850e6, 980e6], {"s11_rf": [0.1, 0.1]})
    frequency, ports = load_reflections(str(path), ["s11_rf"])
    with pytest.raises(WaveformError, match="fewer than two"):
        worst_return_db(frequency, ports["s11_rf"], 902e6, 928e6)


@pytest.mark.parametrize("text, match", [
    ("frequency s11_rf\n9e8 0.1\n9.1e8 0.1\n", "header"),
    ("frequency s11_rf s11_rf\n9e8 0.1 x\n9.1e8 0.1 0\n", "unreadable"),
    ("frequency s11_rf s11_rf\n9.1e8 0.1 0\n9e8 0.1 0\n", "do not rise"),
])
def test_garbled_reflections_fail(tmp_path, text, match):
    path = tmp_path / "rf.dat"
    path.write_text(text)
    with pytest.raises(WaveformError, match=match):
        load_reflections(str(path), ["s11_rf"])


def test_missing_reflections_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        load_reflections(str(tmp_path / "none.dat"), ["s11_rf"])
