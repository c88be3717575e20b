# ----------------------------------------------------------------------------
# test_model.py   Volterra model against closed forms
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from gavlna import model
from gavlna.model import ModelError, Network, Pair, dbm, emf_amplitude, two_tone

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
BINS = 257
SPACING = 20e6
LOW, HIGH = 900e6, 920e6
ORDERS = [(LOW, HIGH), (HIGH, LOW)]


def flat(value):
    return np.full(BINS, value, dtype=complex)


def memoryless(a1, feedback=0.0, k=0.0, out=None):
    """v_mt = e (no input network), v_st = k e, output = a1 e + the nonlinear current."""
    drive = {"mt": flat(1.0), "st": flat(k), "out": flat(a1)}
    inject = {"mt": flat(-feedback), "st": flat(-k * feedback),
              "out": flat(1.0) if out is None else out}
    return Network(SPACING, drive, inject)


def closed_iip3_dbm(a1, a3):
    """A_IIP3^2 = 4/3 |a1/a3| for EMF amplitude A, available power A^2 / 8 R."""
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


# ============================================================================
# Known cubic, no feedback
# ============================================================================
@pytest.mark.parametrize("tones", ORDERS)
def test_cubic_matches_the_closed_form_in_both_tone_orders(tones):
    a1, a3 = 0.025, -0.04
    result = two_tone(Pair.gates([0, a1, 0, a3], [0]), memoryless(a1), *tones, -25)
    expected = closed_iip3_dbm(a1, a3)
    assert result["iip3_small_low_dbm"] == pytest.approx(expected, abs=1e-6)
    assert result["iip3_small_high_dbm"] == pytest.approx(expected, abs=1e-6)
    assert result["im3_low_dbm"] == pytest.approx(result["im3_high_dbm"], abs=1e-6)


def test_cubic_im3_grows_three_times_as_fast_as_the_tones():
    a1, a3 = 0.025, -0.04
    pair, network = Pair.gates([0, a1, 0, a3], [0]), memoryless(a1)
    low, high = (two_tone(pair, network, LOW, HIGH, pin, order=3) for pin in (-40, -30))
    assert high["im3_low_dbm"] - low["im3_low_dbm"] == pytest.approx(30, abs=1e-6)


# ============================================================================
# Known quintic at the test amplitude
# ============================================================================
@pytest.mark.parametrize("tones", ORDERS)
def test_quintic_at_the_test_amplitude(tones):
    a1, a3, a5 = 0.025, -0.04, 0.3
    amplitude = emf_amplitude(-25)
    im3 = 3 / 4 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5
    fund = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3 + 25 / 4 * a5 * amplitude ** 5
    result = two_tone(Pair.gates([0, a1, 0, a3, 0, a5], [0]), memoryless(a1), *tones, -25)
    assert result["im3_low_dbm"] == pytest.approx(dbm(abs(im3)), abs=1e-6)
    assert result["fund_high_dbm"] == pytest.approx(dbm(abs(fund)), abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(-25 + (dbm(abs(fund)) - dbm(abs(im3))) / 2, abs=1e-6)


def test_fifth_order_is_dropped_at_third_order():
    a1, a3, a5 = 0.025, -0.04, 0.3
    pair = Pair.gates([0, a1, 0, a3, 0, a5], [0])
    result = two_tone(pair, memoryless(a1), LOW, HIGH, -25, order=3)
    assert result["im3_low_dbm"] == pytest.approx(dbm(3 / 4 * 0.04 * emf_amplitude(-25) ** 3))


# ============================================================================
# Coupling divider at the ST gate
# ============================================================================
def test_divider_moves_the_cubic_term_by_k_cubed():
    a1, a3 = 0.004, 0.2
    whole = two_tone(Pair.gates([0], [0, a1, 0, a3]), memoryless(a1, k=1.0), LOW, HIGH, -40, order=3)
    divided = two_tone(Pair.gates([0], [0, a1, 0, a3]), memoryless(a1, k=0.8), LOW, HIGH, -40, order=3)
    assert divided["im3_low_dbm"] - whole["im3_low_dbm"] == pytest.approx(20 * math.log10(0.8 ** 3))


def test_combined_coefficients_follow_k_to_the_n():
    pair = Pair.gates([0, 0.02, 0.05, -0.04], [0, 0.004, 0.03, 0.2])
    combined = model.combined(pair, 0.8)
    assert combined[3] == pytest.approx(-0.04 + 0.512 * 0.2)
    assert combined[2] == pytest.approx(0.05 + 0.64 * 0.03)


# ============================================================================
# gm2 feedback through a resistive source impedance
# ============================================================================
def test_resistive_source_gives_the_closed_form_gm2_term():
    a1, a2, resistance = 0.025, 0.05, 10.0
    # epsilon = a3 - (2/3) a2^2 (2 R + R) = -2 a2^2 R with no a3
    feedback = two_tone(Pair.gates([0, a1, a2], [0]), memoryless(a1, resistance), LOW, HIGH, -40,
                        order=3)
    cubic = two_tone(Pair.gates([0, a1, 0, -2 * a2 ** 2 * resistance], [0]), memoryless(a1),
                     LOW, HIGH, -40, order=3)
    assert feedback["im3_low_dbm"] == pytest.approx(cubic["im3_low_dbm"], abs=1e-6)


def test_gm2_term_has_the_sign_of_a_negative_a3():
    a1, a2, resistance = 0.025, 0.05, 10.0
    network = memoryless(a1, resistance)
    cancelled = two_tone(Pair.gates([0, a1, a2, 2 * a2 ** 2 * resistance], [0]), network,
                         LOW, HIGH, -40, order=3)
    doubled = two_tone(Pair.gates([0, a1, a2, -2 * a2 ** 2 * resistance], [0]), network,
                       LOW, HIGH, -40, order=3)
    alone = two_tone(Pair.gates([0, a1, a2], [0]), network, LOW, HIGH, -40, order=3)
    assert cancelled["im3_low_dbm"] < alone["im3_low_dbm"] - 100
    assert doubled["im3_low_dbm"] - alone["im3_low_dbm"] == pytest.approx(20 * math.log10(2))


def test_third_order_closed_form_prints_the_residual():
    a1, a2, resistance = 0.025, 0.05, 10.0
    closed = model.third_order(Pair.gates([0, a1, a2, 0.01], [0]), memoryless(a1, resistance))
    assert closed["residual"].real == pytest.approx(2 * a2 ** 2 * resistance)
    assert closed["epsilon"].real == pytest.approx(0.01 - 2 * a2 ** 2 * resistance)


# ============================================================================
# Unequal IM3 sides
# ============================================================================
@pytest.mark.parametrize("tones", ORDERS)
@pytest.mark.parametrize("quiet_side", ["low", "high"])
def test_the_worse_side_is_picked(tones, quiet_side):
    # half the output at one IM3 frequency (880 or 940 MHz) lifts that side's IIP3 by 3 dB
    a1, a3 = 0.025, -0.04
    out = flat(1.0)
    out[44 if quiet_side == "low" else 47] = 0.5
    result = two_tone(Pair.gates([0, a1, 0, a3], [0]), memoryless(a1, out=out), *tones, -25)
    worse = "high" if quiet_side == "low" else "low"
    assert result[f"iip3_{quiet_side}_dbm"] - result[f"iip3_{worse}_dbm"] == pytest.approx(
        -20 * math.log10(0.5) / 2, abs=1e-6)
    assert result["iip3_dbm"] == result[f"iip3_{worse}_dbm"]


# ============================================================================
# Grid and result files
# ============================================================================
def test_a_missing_grid_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.load_grid(str(tmp_path / "grid_mt.dat"))


def test_a_garbled_grid_fails():
    with pytest.raises(ModelError, match="unreadable"):
        model.load_grid(os.path.join(CASES, "garbled_grid.dat"), rows=3)


def test_a_grid_without_the_source_column_fails():
    with pytest.raises(ModelError, match="columns"):
        model.load_grid(os.path.join(CASES, "grid_wrong_columns.dat"), rows=2)


def test_a_short_grid_fails(tmp_path):
    path = tmp_path / "grid_mt.dat"
    lines = open(os.path.join(CASES, "garbled_grid.dat")).read().splitlines()[:3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="rows"):
        model.load_grid(str(path))


def test_the_fit_recovers_a_known_polynomial():
    grid = np.random.default_rng(1).uniform(-0.1, 0.1, size=(400, 4))
    centre = {"vgs_mt": 0.8, "vgs_st": 0.57, "cas_v": 0.85, "src_v": 0.005}
    x_mt, x_st, x_cas, x_src = grid.T
    current = (3e-3 + 0.023 * x_mt + 0.045 * x_mt ** 2 - 0.04 * x_mt ** 3 + 0.2 * x_st ** 3
               + 0.003 * x_st * x_cas + 0.001 * x_src ** 2)
    rows = np.column_stack([x_mt + 0.8, x_st + 0.57, current, x_cas + 0.85, x_src + 0.005])
    mt, st = model.fit_pair(rows[:200], rows[200:], centre)
    assert mt[3, 0, 0] == pytest.approx(-0.04, abs=1e-8)
    assert st[3, 0, 0] == pytest.approx(0.2, abs=1e-8)
    assert st[1, 1, 0] == pytest.approx(0.003, abs=1e-8)
    assert mt[0, 0, 2] == pytest.approx(0.001, abs=1e-8)


# ============================================================================
# Netlists
# ============================================================================
def read(path):
    with open(path) as handle:
        return handle.read()


def test_schematic_core_gets_its_cascode_node_as_a_port():
    text = read(os.path.join(ROOT, "spice", "lna_core.spice")) + read(
        os.path.join(ROOT, "spice", "mgtr_pair.spice"))
    core = model.probe_core(text)
    assert ".subckt lna_core_probe" in core and core.count(".subckt mgtr_pair_probe") == 1
    (mt, mt_units), (st, st_units) = model.unit_devices(core)
    assert (mt, mt_units) == ("m.xcore.xpair.xmt01.msky130_fd_pr__nfet_01v8", 30)
    assert (st, st_units) == ("m.xcore.xpair.xst01.msky130_fd_pr__nfet_01v8", 36)


def test_extracted_core_exposes_xpair_cas():
    core = model.probe_core(read(os.path.join(CASES, "core_extracted.spice")))
    assert core.splitlines()[0].split()[-1] == "xpair_cas"
    (mt, mt_units), _ = model.unit_devices(core + ".subckt x\nX9 xpair_cas gst src vss "
                                           "sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert mt == "m.xcore.x1.msky130_fd_pr__nfet_01v8" and mt_units == 1


def test_amplifier_gets_the_probe_sources():
    body = model.probe_amplifier(read(os.path.join(ROOT, "spice", "gavlna.spice")))
    fields = {line.split()[0]: line.split() for line in body.splitlines() if line.strip()}
    assert fields["xcore"][-2:] == ["cas", "lna_core_probe"]
    assert fields["xmatch"][4:6] == ["vbmtfeed", "vbstfeed"]
    assert fields["xtank"][3] == "vddtank"
    assert fields["iinj"][1:3] == ["cas", "src"]
    assert not any("vss" in line.split() for line in body.splitlines())


def test_a_board_with_two_amplifiers_fails():
    board = read(os.path.join(ROOT, "benches", "board.spice"))
    with pytest.raises(ModelError):
        model.board_without_amplifier(board + "xdut2 a b c d e f g h 0 gavlna\n".replace("xdut2", "xdut"))
