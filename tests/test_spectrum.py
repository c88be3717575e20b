# ----------------------------------------------------------------------------
# test_spectrum.py   two-tone IIP3 extraction against known signals
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from gavlna import post
from gavlna.spectrum import WaveformError, load_waveform, tone_gain, two_tone_iip3

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 10e-12
R = 50.0


def record(signal, stop=300e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, signal(time)


def tones(time, amplitude, first, second):
    return amplitude * (np.cos(2 * math.pi * first * time) + np.cos(2 * math.pi * second * time + 0.3))


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def amplitude_of(pin_dbm):
    return math.sqrt(2 * R * 1e-3 * 10 ** (pin_dbm / 10))


# ============================================================================
# Known cubic
# ============================================================================
@pytest.mark.parametrize("first, second", [(900e6, 920e6), (920e6, 900e6)])
@pytest.mark.parametrize("a3", [-40.0, 25.0])
def test_cubic_matches_closed_form(first, second, a3):
    a1, pin = 3.0, -25.0
    amplitude = amplitude_of(pin)
    time, x = record(lambda t: tones(t, amplitude, first, second))
    y = a1 * x + a3 * x ** 3

    result = two_tone_iip3(time, y, first, second, pin, 100e-9, 300e-9)

    # IM3 is (3/4) a3 A^3 and the fundamental a1 A + (9/4) a3 A^3, exactly
    fundamental = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    im3 = abs(0.75 * a3 * amplitude ** 3)
    expected = pin + 10 * math.log10(fundamental / im3)
    closed_form = 10 * math.log10((4 / 3) * abs(a1 / a3) / (2 * R) / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(closed_form, abs=0.3)
    assert result["iip3_low_dbm"] == pytest.approx(result["iip3_high_dbm"], abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * math.log10(fundamental / amplitude), abs=0.02)


def test_factor_two_in_a3_moves_iip3_by_3_db():
    pin = -25.0
    amplitude = amplitude_of(pin)
    time, x = record(lambda t: tones(t, amplitude, 900e6, 920e6))
    one = two_tone_iip3(time, 3 * x - 20 * x ** 3, 900e6, 920e6, pin, 100e-9, 300e-9)
    two = two_tone_iip3(time, 3 * x - 40 * x ** 3, 900e6, 920e6, pin, 100e-9, 300e-9)
    assert one["iip3_dbm"] - two["iip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.05)


def test_input_power_enters_with_its_sign():
    amplitude = amplitude_of(-25.0)
    time, x = record(lambda t: tones(t, amplitude, 900e6, 920e6))
    y = 3 * x - 40 * x ** 3
    at_25 = two_tone_iip3(time, y, 900e6, 920e6, -25.0, 100e-9, 300e-9)["iip3_dbm"]
    at_35 = two_tone_iip3(time, y, 900e6, 920e6, -35.0, 100e-9, 300e-9)["iip3_dbm"]
    assert at_25 - at_35 == pytest.approx(10.0, abs=1e-6)


# ============================================================================
# Unequal sidebands
# ============================================================================
@pytest.mark.parametrize("first, second", [(900e6, 920e6), (920e6, 900e6)])
@pytest.mark.parametrize("low_im3, high_im3", [(2e-4, 5e-5), (5e-5, 2e-4)])
def test_worse_side_is_picked(first, second, low_im3, high_im3):
    pin, fundamental = -25.0, 0.1
    time, _ = record(lambda t: t)
    y = (fundamental * np.cos(2 * math.pi * 900e6 * time)
         + fundamental * np.cos(2 * math.pi * 920e6 * time)
         + low_im3 * np.cos(2 * math.pi * 880e6 * time)
         + high_im3 * np.cos(2 * math.pi * 940e6 * time))

    result = two_tone_iip3(time, y, first, second, pin, 100e-9, 300e-9)

    worse = pin + 10 * math.log10(fundamental / max(low_im3, high_im3))
    assert result["iip3_dbm"] == pytest.approx(worse, abs=0.01)
    assert result["iip3_low_dbm"] == pytest.approx(pin + 10 * math.log10(fundamental / low_im3), abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(pin + 10 * math.log10(fundamental / high_im3), abs=0.01)


# ============================================================================
# Windows and single tones
# ============================================================================
def test_window_must_hold_whole_beats():
    time, x = record(lambda t: tones(t, 0.01, 900e6, 920e6))
    with pytest.raises(WaveformError, match="beat"):
        two_tone_iip3(time, x, 900e6, 920e6, -25.0, 100e-9, 290e-9)


def test_window_must_lie_inside_the_record():
    time, x = record(lambda t: tones(t, 0.01, 900e6, 920e6), stop=200e-9)
    with pytest.raises(WaveformError, match="outside"):
        two_tone_iip3(time, x, 900e6, 920e6, -25.0, 100e-9, 300e-9)


def test_single_tone_gain():
    step = 1 / (915e6 * 100)
    time = np.arange(0, 400e-9, step)
    amplitude = amplitude_of(-30.0)
    value = 4.0 * amplitude * np.sin(2 * math.pi * 915e6 * time + 1.0) + 0.2
    gain = tone_gain(time, value, 915e6, -30.0, 200e-9, 200e-9 + 100 / 915e6)
    assert gain == pytest.approx(20 * math.log10(4.0), abs=0.01)


# ============================================================================
# Bad input
# ============================================================================
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        load_waveform(str(tmp_path / "absent.dat"))


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="unreadable"):
        load_waveform(os.path.join(CASES, "garbled_waveform.dat"))


def test_wrong_columns_fail():
    with pytest.raises(WaveformError, match="2 columns"):
        load_waveform(os.path.join(CASES, "three_column_waveform.dat"))


def test_uneven_steps_fail(tmp_path):
    time = np.cumsum(np.r_[0, np.full(50, 1e-11), np.full(50, 2e-11)])
    write(tmp_path / "uneven.dat", time, np.zeros_like(time))
    with pytest.raises(WaveformError, match="uniform"):
        load_waveform(str(tmp_path / "uneven.dat"))


def test_post_reads_the_run_folder(tmp_path, capsys):
    amplitude = amplitude_of(-25.0)
    time, x = record(lambda t: tones(t, amplitude, 900e6, 920e6))
    write(tmp_path / "twotone.dat", time, 3 * x - 40 * x ** 3)
    (tmp_path / "twotone_pin.txt").write_text("pin_dbm = -2.50000e+01\n")
    assert post.main(["twotone", "--folder", str(tmp_path)]) == 0
    assert "iip3_dbm = " in capsys.readouterr().out


@pytest.mark.parametrize("pin", [-35.0, -20.0])
def test_post_takes_the_swept_tone_power(tmp_path, capsys, pin):
    a1, a3 = 3.0, -40.0
    amplitude = amplitude_of(pin)
    time, x = record(lambda t: tones(t, amplitude, 900e6, 920e6))
    write(tmp_path / "twotone.dat", time, a1 * x + a3 * x ** 3)
    (tmp_path / "twotone_pin.txt").write_text(f"pin_dbm = {pin}\n")
    assert post.main(["twotone", "--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    fundamental = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    expected = pin + 10 * math.log10(fundamental / abs(0.75 * a3 * amplitude ** 3))
    assert float(figures["pin_dbm"]) == pytest.approx(pin)
    assert float(figures["iip3_dbm"]) == pytest.approx(expected, abs=0.02)
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(fundamental / amplitude), abs=0.02)


@pytest.mark.parametrize("text, message", [(None, "no such tone power"),
                                           ("pin_dbm = loud\n", "expected one line"),
                                           ("pout_dbm = -25\n", "expected one line"),
                                           ("pin_dbm = -25\npin_dbm = -20\n", "expected one line"),
                                           ("pin_dbm = 25\n", "out of range")])
def test_post_fails_on_a_bad_tone_power(tmp_path, capsys, text, message):
    time, x = record(lambda t: tones(t, amplitude_of(-25.0), 900e6, 920e6))
    write(tmp_path / "twotone.dat", time, 3 * x)
    if text is not None:
        (tmp_path / "twotone_pin.txt").write_text(text)
    assert post.main(["twotone", "--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_post_fails_without_its_waveform(tmp_path, capsys):
    assert post.main(["mgtr", "--folder", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
