# ----------------------------------------------------------------------------
# test_sparams.py   S-parameter figures and noise figure
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from gavlna import post
from gavlna.noise import BOLTZMANN, noise_figure_db
from gavlna.sparams import input_resistance, load_sparams, mu, worst_in_band_db, worst_s11_db
from gavlna.spectrum import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
HEADER = " frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n"


def write(path, frequency, matrix):
    with open(path, "w") as handle:
        handle.write(HEADER)
        for point, s in zip(frequency, matrix):
            parts = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
            handle.write(" ".join([f"{point:.9e}"] + [f"{p.real:.9e} {p.imag:.9e}" for p in parts]) + "\n")


def constant(frequency, s11, s21, s12, s22):
    matrix = np.zeros((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = s11, s21, s12, s22
    return matrix


# ============================================================================
# Known two-ports
# ============================================================================
def test_matched_attenuator_has_mu_of_its_inverse_loss():
    # matched 6 dB pad: S11 = S22 = 0, S21 = S12 = 1/2, so mu = 1 / (1/4) = 4
    matrix = constant(np.array([1e9]), 0, 0.5, 0.5, 0)
    assert mu(matrix)[0] == pytest.approx(4.0)


def test_unilateral_amplifier_mu():
    # S12 = 0: mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|
    matrix = constant(np.array([1e9]), 0.3, 4.0, 0.0, 0.5j)
    assert mu(matrix)[0] == pytest.approx(2.0)


def test_negative_input_resistance_is_seen():
    # |S11| > 1 is a negative input resistance: Z = 50 (1 + S11) / (1 - S11)
    matrix = constant(np.array([1e9, 2e9]), np.array([0.2, -1.5]), 1, 0, 0)
    assert input_resistance(matrix) == pytest.approx([75.0, -10.0])


@pytest.mark.parametrize("in_band", [[0.1, 0.2, 0.4], [0.4, 0.2, 0.1]])
def test_worst_s11_in_band_either_order(in_band):
    # 0.9 lies outside 902 to 928 MHz and must not count
    frequency = np.array([0.90e9, 0.902e9, 0.915e9, 0.928e9, 0.95e9])
    matrix = constant(frequency, np.array([0.9] + in_band + [0.9]), 1, 0, 0)
    assert worst_s11_db(frequency, matrix, 902e6, 928e6) == pytest.approx(20 * math.log10(0.4))


@pytest.mark.parametrize("in_band", [[0.1, 0.2, 0.4], [0.4, 0.2, 0.1]])
def test_worst_s22_in_band_either_order(in_band):
    # S22 alone carries the values, so a swapped row and column would read 0.9
    frequency = np.array([0.90e9, 0.902e9, 0.915e9, 0.928e9, 0.95e9])
    matrix = constant(frequency, 0.9, 0.9, 0.9, np.array([0.9] + in_band + [0.9]))
    assert worst_in_band_db(frequency, matrix, 1, 1, 902e6, 928e6) == pytest.approx(20 * math.log10(0.4))


def test_grid_must_cover_the_band():
    frequency = np.array([0.91e9, 0.92e9])
    with pytest.raises(WaveformError, match="cover"):
        worst_s11_db(frequency, constant(frequency, 0.1, 1, 0, 0), 902e6, 928e6)


# ============================================================================
# Files
# ============================================================================
def test_round_trip_and_post(tmp_path, capsys):
    frequency = np.linspace(0.8e9, 1.0e9, 201)
    s11 = np.where((frequency >= 902e6) & (frequency <= 928e6), 0.25, 0.6)
    # S22 is 0.3 at 915 MHz, 0.45 at the band edge and 0.8 outside the band
    inside = (frequency >= 902e6) & (frequency <= 928e6)
    s22 = np.where(inside, np.where(np.isclose(frequency, 928e6), 0.45, 0.3), 0.8)
    write(tmp_path / "ac.dat", frequency, constant(frequency, s11, 5.0, 0.01, s22))
    read_frequency, matrix = load_sparams(str(tmp_path / "ac.dat"))
    assert read_frequency == pytest.approx(frequency)
    assert post.main(["ac", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"gain_db = {20 * math.log10(5.0):.4f}" in out
    assert f"s11_db = {20 * math.log10(0.25):.4f}" in out
    assert f"s12_db = {-40.0:.4f}" in out
    assert f"s22_db = {20 * math.log10(0.3):.4f}" in out
    assert f"s12_band_db = {-40.0:.4f}" in out
    assert f"s22_band_db = {20 * math.log10(0.45):.4f}" in out


def test_missing_sparams_fail(tmp_path, capsys):
    assert post.main(["stability", "--folder", str(tmp_path)]) == 1
    assert "no such S-parameter file" in capsys.readouterr().err


def test_garbled_sparams_fail():
    with pytest.raises(WaveformError, match="header"):
        load_sparams(os.path.join(CASES, "garbled_waveform.dat"))


# ============================================================================
# Noise figure at 290 K
# ============================================================================
def source_density(kelvin, ohm=50.0):
    return math.sqrt(4 * BOLTZMANN * kelvin * ohm)


def test_noiseless_amplifier_is_0_db():
    assert noise_figure_db(0.0) == 0.0


def test_equal_added_noise_is_3_db():
    assert noise_figure_db(source_density(290)) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_hot_corner_is_held_to_290_k():
    # added noise of 1.7 times a 358 K source is 4.91 dB against 290 K, not 4.31 dB
    added = math.sqrt(1.7) * source_density(358)
    assert noise_figure_db(added) == pytest.approx(10 * math.log10(1 + 1.7 * 358 / 290), abs=1e-6)
    assert noise_figure_db(added) > 4.5


def test_noise_file_must_hold_915_mhz(tmp_path, capsys):
    (tmp_path / "noise.dat").write_text(" frequency inoise_spectrum onoise_spectrum\n 9.0e8 1e-9 1e-8\n")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    assert "not 9.15e+08 Hz" in capsys.readouterr().err


def test_noise_post_reads_density(tmp_path, capsys):
    density = source_density(290)
    (tmp_path / "noise.dat").write_text(f" frequency inoise_spectrum onoise_spectrum\n 9.15e8 {density:.9e} 1e-8\n")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 0
    assert "nf_db = 3.0103" in capsys.readouterr().out
