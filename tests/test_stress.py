# ----------------------------------------------------------------------------
# test_stress.py   largest terminal voltages of the mixer's devices
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from gavlna.spectrum import WaveformError
from gavlna.stress import StressError, THICK_OXIDE_V, THIN_OXIDE_V, devices, nodes_of, worst_pairs

CASES = os.path.join(os.path.dirname(__file__), "cases")
LISTING = os.path.join(CASES, "stress_listing.txt")
TIME = np.linspace(0, 10e-9, 1001)


def columns(**nets):
    found = {"time": TIME}
    found.update({name: np.full_like(TIME, value) if np.isscalar(value) else value
                  for name, value in nets.items()})
    return found


# ============================================================================
# Listing
# ============================================================================
def test_listing_gives_each_mosfet_and_diode_with_its_nodes():
    mosfets, diodes = devices(LISTING)
    assert [model for _, model, _ in mosfets] == ["msky130_fd_pr__nfet_01v8",
                                                 "msky130_fd_pr__nfet_g5v0d10v5",
                                                 "msky130_fd_pr__pfet_01v8_lvt"]
    assert mosfets[0][2] == ("xmix.xcore.xgm.casp", "xmix.gp", "0", "0")
    assert [nodes for _, _, nodes in diodes] == [("0", "mixrfp"), ("mixrfp", "mixvdd")]
    assert "0" not in nodes_of(mosfets, diodes)


def test_listing_without_mosfets_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("  3793 : d.xmix.xinput.xd.dsky130_fd_pr__diode_pw2nd_05v5 0 mixrfp x:nd area=30\n")
    with pytest.raises(StressError, match="no MOSFET"):
        devices(str(path))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(OSError):
        devices(str(tmp_path / "none.txt"))


def test_short_mosfet_line_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("  2492 : m.xmix.xm1.msky130_fd_pr__nfet_01v8 a b\n")
    with pytest.raises(StressError, match="fewer than four"):
        devices(str(path))


# ============================================================================
# Worst pair
# ============================================================================
def test_the_worst_pair_is_found_over_time_and_ground():
    mosfets, diodes = devices(LISTING)
    swing = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * TIME)
    nets = columns(**{"xmix.xcore.xgm.casp": 0.8, "xmix.gp": 0.7, "xmix.ap": swing + 0.9,
                      "mixvdd": 1.8, "xmix.dp": 0.45, "xmix.xcore.glp": 0.6,
                      "xmix.xcore.xquad.qsp": 1.2, "mixrfp": 0.0})
    pairs, esd = worst_pairs(nets, mosfets, diodes)
    volts, name, pair, rating = pairs[0]
    assert volts == pytest.approx(2.3, abs=1e-3)
    assert "xmcp01" in name and pair == "drain to bulk" and rating == THICK_OXIDE_V
    thin = [entry for entry in pairs if entry[3] == THIN_OXIDE_V]
    assert thin[0][0] == pytest.approx(0.8) and thin[0][2] in ("drain to source", "drain to bulk")
    assert esd[0][0] == pytest.approx(1.8)


@pytest.mark.parametrize("first, second", [(1.2, 0.3), (0.3, 1.2)])
def test_the_worst_of_two_devices_is_found_in_either_order(first, second):
    mosfets = [("m.a", "msky130_fd_pr__nfet_01v8", ("a", "0", "0", "0")),
               ("m.b", "msky130_fd_pr__nfet_01v8", ("b", "0", "0", "0"))]
    pairs, _ = worst_pairs(columns(a=first, b=second), mosfets, [])
    assert pairs[0][0] == pytest.approx(max(first, second))
    assert pairs[0][1] == ("m.a" if first > second else "m.b")


def test_a_net_missing_from_the_record_fails():
    mosfets = [("m.a", "msky130_fd_pr__nfet_01v8", ("a", "g", "0", "0"))]
    with pytest.raises(WaveformError, match=r"lacks v\(g\)"):
        worst_pairs(columns(a=1.0), mosfets, [])


def test_an_unrated_device_fails():
    mosfets = [("m.a", "msky130_fd_pr__nfet_20v0", ("a", "0", "0", "0"))]
    with pytest.raises(StressError, match="no rating"):
        worst_pairs(columns(a=1.0), mosfets, [])
