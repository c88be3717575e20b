# ----------------------------------------------------------------------------
# test_mixer_gm.py   transconductor IIP3 against the code, known signals
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gavlna import mixer_gm
from gavlna.mixer_gm import code_figures, peak_code
from gavlna.spectrum import WaveformError

STEP = 10e-12
STOP = 150e-9
R = 50.0
PIN = -12.5
GM = 4e-3
CURVATURE = 0.04


def amplitude_of(pin_dbm):
    return math.sqrt(2 * R * 1e-3 * 10 ** (pin_dbm / 10))


def drive():
    time = np.arange(0, STOP + STEP / 2, STEP)
    amplitude = amplitude_of(PIN)
    return time, amplitude * (np.cos(2 * math.pi * 910e6 * time)
                              + np.cos(2 * math.pi * 920e6 * time + 0.3))


def a3_of(code, null):
    return GM * CURVATURE * (code - null)


def exact_iip3(a3):
    amplitude = amplitude_of(PIN)
    fundamental = abs(GM * amplitude + 2.25 * a3 * amplitude ** 3)
    im3 = abs(0.75 * a3 * amplitude ** 3)
    return PIN + 10 * math.log10(fundamental / im3)


def write_codes(folder, null, offset=0.0):
    """Differential node-A current of a cubic whose a3 crosses zero at code null."""
    time, x = drive()
    for code in mixer_gm.CODES:
        current = offset + GM * x + a3_of(code, null) * x ** 3
        np.savetxt(folder / f"mixer_gm_code{code}.dat", np.column_stack([time, current]))


def printed(capsys, folder):
    assert mixer_gm.main(["--folder", str(folder)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# ============================================================================
# Known cubic
# ============================================================================
def test_cubic_iip3_at_every_code(tmp_path, capsys):
    write_codes(tmp_path, null=9.4, offset=3e-4)
    figures = printed(capsys, tmp_path)

    for code in (0, 3, 12):
        a3 = a3_of(code, 9.4)
        closed_form = 10 * math.log10((4 / 3) * abs(GM / a3) / (2 * R) / 1e-3)
        assert figures[f"iip3_code{code}_dbm"] == pytest.approx(exact_iip3(a3), abs=0.02)
        assert figures[f"iip3_code{code}_dbm"] == pytest.approx(closed_form, abs=0.3)
    assert figures["peak_code"] == 9
    assert figures["iip3_peak_dbm"] == pytest.approx(exact_iip3(a3_of(9, 9.4)), abs=0.02)


def test_every_figure_is_printed_once(tmp_path, capsys):
    write_codes(tmp_path, null=8.3)
    assert mixer_gm.main(["--folder", str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    expected = [f"iip3_code{code}_dbm" for code in range(16)]
    assert names == expected + ["peak_code", "iip3_peak_dbm", "rf_peak_half_ma"]


@pytest.mark.parametrize("null, expected", [(9.4, 9), (9.6, 10), (0.6, 1), (14.8, 15)])
def test_peak_follows_the_null(tmp_path, capsys, null, expected):
    write_codes(tmp_path, null=null)
    assert printed(capsys, tmp_path)["peak_code"] == expected


def test_rf_peak_of_one_half(tmp_path, capsys):
    write_codes(tmp_path, null=8.3, offset=3e-4)
    _, x = drive()
    linear = GM * np.max(np.abs(x))
    # the cubic term at code 8 is under 0.1 % of the linear peak
    assert printed(capsys, tmp_path)["rf_peak_half_ma"] == pytest.approx(linear / 2 * 1e3, rel=2e-3)


# ============================================================================
# Peak and worse side
# ============================================================================
@pytest.mark.parametrize("values, expected", [({0: 15.0, 8: 30.0}, 8), ({0: 30.0, 8: 15.0}, 0),
                                              ({3: 20.0, 5: 20.0, 4: 19.0}, 3)])
def test_peak_code_picks_the_highest(values, expected):
    assert peak_code(values) == expected


def test_peak_code_of_nothing_fails():
    with pytest.raises(WaveformError, match="no codes"):
        peak_code({})


@pytest.mark.parametrize("low_im3, high_im3", [(4e-7, 1e-7), (1e-7, 4e-7)])
def test_worse_im3_side_is_taken(tmp_path, low_im3, high_im3):
    time, _ = drive()
    fundamental = 1e-3
    current = (fundamental * (np.cos(2 * math.pi * 910e6 * time) + np.cos(2 * math.pi * 920e6 * time))
               + low_im3 * np.cos(2 * math.pi * 900e6 * time + 0.5)
               + high_im3 * np.cos(2 * math.pi * 930e6 * time + 1.2))
    path = tmp_path / "mixer_gm_code8.dat"
    np.savetxt(path, np.column_stack([time, current]))

    result = code_figures(str(path))

    worse = PIN + 10 * math.log10(fundamental / max(low_im3, high_im3))
    assert result["iip3_dbm"] == pytest.approx(worse, abs=0.01)
    assert result["iip3_low_dbm"] == pytest.approx(PIN + 10 * math.log10(fundamental / low_im3), abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(PIN + 10 * math.log10(fundamental / high_im3), abs=0.01)


# ============================================================================
# Missing and garbled files
# ============================================================================
def test_missing_code_fails(tmp_path, capsys):
    write_codes(tmp_path, null=8.3)
    (tmp_path / "mixer_gm_code5.dat").unlink()
    assert mixer_gm.main(["--folder", str(tmp_path)]) == 1
    assert "mixer_gm_code5.dat: no such" in capsys.readouterr().err


def test_garbled_code_fails(tmp_path, capsys):
    write_codes(tmp_path, null=8.3)
    path = tmp_path / "mixer_gm_code11.dat"
    lines = path.read_text().splitlines()
    lines[40] = "4.0e-10 i(vap)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="unreadable"):
        code_figures(str(path))
    assert mixer_gm.main(["--folder", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_short_record_fails(tmp_path):
    time, x = drive()
    path = tmp_path / "mixer_gm_code0.dat"
    keep = time < 120e-9
    np.savetxt(path, np.column_stack([time[keep], GM * x[keep]]))
    with pytest.raises(WaveformError, match="outside"):
        code_figures(str(path))


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mixer_gm.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, null=8.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mixer_gm.main([]) == 0
    assert "peak_code = 8" in capsys.readouterr().out
