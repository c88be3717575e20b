# ----------------------------------------------------------------------------
# test_mixer_noise.py   held quad netlist and noise shares
# ----------------------------------------------------------------------------
import math
import os

import pytest

from gavlna import mixer_noise
from gavlna.mixer_noise import NoiseError, held_core, read_raw, shares

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(path):
    with open(path) as handle:
        return handle.read()


# ============================================================================
# Held quad
# ============================================================================
def test_lon_side_moves_to_the_global_net():
    core = held_core(read(os.path.join(ROOT, "spice", "mix_core.spice")))
    assert core.startswith(".global vgq_held_off\n")
    lob = next(line.split() for line in core.splitlines() if line.split()[:1] == ["xlob"])
    assert lob[5] != lob[6] and lob[6] == "vgq_held_off"


def test_separate_bias_nets_fail():
    text = read(os.path.join(ROOT, "spice", "mix_core.spice")).replace("vgq vgq", "vgqp vgqn")
    with pytest.raises(NoiseError, match="not joined"):
        held_core(text)


def test_core_without_lo_bias_fails():
    text = read(os.path.join(ROOT, "spice", "mix_core.spice")).replace("lo_bias", "other")
    with pytest.raises(NoiseError, match="found 0"):
        held_core(text)


# ============================================================================
# Shares
# ============================================================================
def test_shares_split_at_the_quad():
    input_side, output_side, gain = shares(read_raw(os.path.join(CASES, "noise_shares_ascii.txt")))
    assert input_side == pytest.approx(9e-18)
    assert output_side == pytest.approx(1e-18 + 4e-18)
    assert gain == pytest.approx(math.sqrt(14) / 2)


def test_missing_device_fails(tmp_path):
    text = read(os.path.join(CASES, "noise_shares_ascii.txt"))
    path = tmp_path / "short.raw"
    path.write_text(text.replace("\t8\tonoise_spectrum", "\t8\tonoise_other"))
    with pytest.raises(NoiseError):
        shares(read_raw(str(path)))


def test_shares_that_do_not_add_up_fail(tmp_path):
    text = read(os.path.join(CASES, "noise_shares_ascii.txt")).replace("3.741657386773941e-09", "8.5e-09")
    path = tmp_path / "wrong.raw"
    path.write_text(text)
    with pytest.raises(NoiseError, match="add to"):
        shares(read_raw(str(path)))


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(read(os.path.join(CASES, "noise_shares_ascii.txt")).replace("3.000000000000000e-09", "x", 1))
    with pytest.raises(NoiseError, match="unreadable"):
        read_raw(str(path))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such"):
        read_raw(str(tmp_path / "none.raw"))


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert mixer_noise.main(["mixer"]) == 1
    assert "is not set" in capsys.readouterr().err
