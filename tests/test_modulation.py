# ----------------------------------------------------------------------------
# test_modulation.py   RF current over tail DC, drain swing, drain ports
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from gavlna.mixer_noise import NoiseError, with_drain_ports
from gavlna.post import modulation_and_swing
from gavlna.spectrum import WaveformError

ROOT = os.path.join(os.path.dirname(__file__), "..")
TIME = np.arange(2001) * 0.1e-9


def write(path, **vectors):
    names = list(vectors)
    with open(path, "w") as handle:
        handle.write(" ".join(f"time {name}" for name in names) + "\n")
        for index, moment in enumerate(TIME):
            handle.write(" ".join(f"{moment:.6e} {vectors[name][index]:.9e}" for name in names) + "\n")


def two_tone(peak):
    return peak / 2 * (np.sin(2 * np.pi * 910e6 * TIME) + np.sin(2 * np.pi * 920e6 * TIME))


@pytest.mark.parametrize("peak_p, peak_n", [(0.26e-3, 0.20e-3), (0.20e-3, 0.26e-3)])
def test_the_worse_half_over_its_tail(tmp_path, peak_p, peak_n):
    path = tmp_path / "inside.dat"
    write(path, half_p=0.4e-3 + two_tone(peak_p), half_n=0.4e-3 + two_tone(peak_n),
          tail_p=np.full_like(TIME, 0.65e-3), tail_n=np.full_like(TIME, 0.65e-3),
          drains=0.05 * np.sin(2 * np.pi * 45e6 * TIME))
    ratio, peak, tail, swing = modulation_and_swing(str(path), 50e-9, 150e-9)
    assert peak == pytest.approx(max(peak_p, peak_n), rel=0.02)
    assert tail == pytest.approx(0.65e-3)
    assert ratio == pytest.approx(max(peak_p, peak_n) / 0.65e-3, rel=0.02)
    assert swing == pytest.approx(0.05, rel=0.01)


def test_a_smaller_tail_makes_its_half_the_worse(tmp_path):
    path = tmp_path / "inside.dat"
    write(path, half_p=0.4e-3 + two_tone(0.25e-3), half_n=0.4e-3 + two_tone(0.22e-3),
          tail_p=np.full_like(TIME, 0.70e-3), tail_n=np.full_like(TIME, 0.50e-3),
          drains=np.zeros_like(TIME))
    ratio, peak, tail, _ = modulation_and_swing(str(path), 50e-9, 150e-9)
    assert tail == pytest.approx(0.50e-3) and ratio == pytest.approx(0.22 / 0.50, rel=0.02)


def test_a_missing_vector_fails(tmp_path):
    path = tmp_path / "inside.dat"
    write(path, half_p=np.zeros_like(TIME), half_n=np.zeros_like(TIME), tail_p=np.ones_like(TIME))
    with pytest.raises(WaveformError, match="lacks tail_n, drains"):
        modulation_and_swing(str(path), 50e-9, 150e-9)


def test_a_tail_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "inside.dat"
    ones = np.ones_like(TIME)
    write(path, half_p=ones, half_n=ones, tail_p=-ones, tail_n=ones, drains=ones)
    with pytest.raises(WaveformError, match="not a positive current"):
        modulation_and_swing(str(path), 50e-9, 150e-9)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such record"):
        modulation_and_swing(str(tmp_path / "none.dat"), 50e-9, 150e-9)


# ============================================================================
# Drain ports for the noise estimate
# ============================================================================
def test_the_drains_come_out_of_gavmix_and_onto_the_board():
    with open(os.path.join(ROOT, "spice", "gavmix.spice")) as handle:
        top = handle.read()
    with open(os.path.join(ROOT, "benches", "mixer_board.spice")) as handle:
        board = handle.read()
    header = next(line for line in top.splitlines() if line.startswith(".subckt"))
    opened, wired = with_drain_ports(header + "\n.ends gavmix\n", board)
    assert opened.splitlines()[0].split()[-2:] == ["dp", "dn"]
    line = next(line.split() for line in wired.splitlines() if line.split()[:1] == ["xmix"])
    assert line[-3:] == ["mixdp", "mixdn", "gavmix"]


def test_a_board_without_the_mixer_fails():
    with pytest.raises(NoiseError, match="found 0"):
        with_drain_ports(".subckt gavmix a b\n.ends\n", "r1 a b 1k\n")
