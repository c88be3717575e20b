# ----------------------------------------------------------------------------
# test_turnon.py   settling of gain and gate biases
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gavlna import post
from gavlna.spectrum import WaveformError
from gavlna.turnon import FINAL_PERIODS, WINDOW_PERIODS, Phase, settling

TONE = 915e6
SAMPLES = 15
STEP = 1 / (TONE * SAMPLES)
PIN = -40.0
AMPLITUDE = 4 * math.sqrt(2 * 50 * 1e-3 * 10 ** (PIN / 10)) / 2


def record(tau_s, offset_v, gain_tau_s=None, length_s=1.5e-6):
    """Output tone and two gates that approach 0.83 and 0.58 V from below."""
    time = np.arange(int(round(length_s / STEP)) + 1) * STEP
    gate_st = 0.58 - offset_v * np.exp(-time / tau_s)
    gate_mt = np.full_like(time, 0.83)
    envelope = np.ones_like(time) if gain_tau_s is None else 1 - 0.5 * np.exp(-time / gain_tau_s)
    rfout = AMPLITUDE * envelope * np.sin(2 * math.pi * TONE * time)
    return time, rfout, {"rfin": (gate_mt, False), "gst": (gate_st, True)}


def test_a_gate_settles_where_its_exponential_comes_within_2_mv():
    tau = 100e-9
    time, rfout, gates = record(tau, 0.5)
    result = settling(time, rfout, gates, Phase("turn-on", 0, time[-1]), TONE, PIN)
    lone = tau * math.log(0.5 / 2e-3)
    assert lone - WINDOW_PERIODS / TONE <= result.seconds <= lone + WINDOW_PERIODS / TONE + 2 / TONE
    assert result.final_gain_db == pytest.approx(20 * math.log10(2), abs=0.01)


def test_the_gain_settles_too():
    tau = 80e-9
    time, rfout, gates = record(1e-12, 0.0, gain_tau_s=tau)
    result = settling(time, rfout, gates, Phase("turn-on", 0, time[-1]), TONE, PIN)
    drop = 1 - 10 ** (-0.2 / 20)
    lone = tau * math.log(0.5 / drop)
    assert lone - WINDOW_PERIODS / TONE <= result.seconds <= lone + WINDOW_PERIODS / TONE + 2 / TONE


def test_a_gate_that_ends_away_from_its_operating_point_fails():
    time, rfout, gates = record(1e-6, 0.05)
    with pytest.raises(WaveformError, match="gst ends .* from its final value"):
        settling(time, rfout, gates, Phase("turn-on", 0, time[-1]), TONE, PIN,
                 finals={"gst": 0.58})


def test_a_gate_still_out_before_its_final_window_fails():
    time, rfout, gates = record(0.5e-6, 1.0)
    with pytest.raises(WaveformError, match="not settled before its final window"):
        settling(time, rfout, gates, Phase("turn-on", 0, time[-1]), TONE, PIN)


def test_a_gate_that_is_not_held_does_not_count():
    time, rfout, gates = record(0.6e-6, 0.3)
    gates = {"rfin": gates["rfin"], "gst": (gates["gst"][0], False)}
    result = settling(time, rfout, gates, Phase("turn-on", 0, time[-1]), TONE, PIN)
    assert result.seconds == pytest.approx(WINDOW_PERIODS / TONE, abs=STEP)


def test_a_phase_shorter_than_its_windows_fails():
    time, rfout, gates = record(1e-9, 0.0)
    short = (WINDOW_PERIODS + FINAL_PERIODS - 1) / TONE
    with pytest.raises(WaveformError, match="shorter than one window"):
        settling(time, rfout, gates, Phase("turn-on", 0, short), TONE, PIN)


@pytest.mark.parametrize("text, message", [(None, "no such file"),
                                           ("op_rfin = 0.83\n", "expected op_rfin, op_gst"),
                                           ("op_rfin = 0.83\nop_gst = x\n", "not 'name = value'")])
def test_a_bad_operating_point_file_fails(tmp_path, text, message):
    path = tmp_path / "turnon_op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        post.operating_point(str(path), ("op_rfin", "op_gst"))


# ============================================================================
# Bench figures
# ============================================================================
def write_turnon(folder, tau_s, stop_s=post.TURNON_STOP_S):
    """A turnon.dat whose ST gate approaches its operating point with tau_s."""
    time = np.arange(int(round(stop_s / STEP)) + 1) * STEP
    gst = 0.58 - 0.5 * np.exp(-time / tau_s)
    rfin = np.full_like(time, 0.83)
    rfout = AMPLITUDE * np.sin(2 * math.pi * TONE * time)
    supply = np.full_like(time, -3.2e-3)
    names = ["v(rfout)", "v(rfin)", "v(xdut.gst)", "i(vsup)"]
    with open(folder / "turnon.dat", "w") as handle:
        handle.write(" ".join(f"time {name}" for name in names) + "\n")
        for row in zip(time, rfout, rfin, gst, supply):
            handle.write(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n")
    (folder / "turnon_op.txt").write_text("op_rfin = 0.83\nop_gst = 0.58\n")


def printed(capsys, name):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


def test_a_settled_turn_on_prints_its_time(tmp_path, capsys):
    write_turnon(tmp_path, 100e-9)
    post.turnon(str(tmp_path))
    seconds = printed(capsys, "turnon_us") * 1e-6
    lone = 100e-9 * math.log(0.5 / 2e-3) - post.TURNON_RAMP_S
    assert lone - WINDOW_PERIODS / TONE <= seconds <= lone + WINDOW_PERIODS / TONE + 2 / TONE


def test_a_turn_on_that_never_settles_prints_the_phase_as_a_lower_bound(tmp_path, capsys):
    write_turnon(tmp_path, 3e-6)
    post.turnon(str(tmp_path))
    figure = printed(capsys, "turnon_us")
    assert figure == pytest.approx((post.TURNON_OFF_S - post.TURNON_RAMP_S) * 1e6)
    assert figure > post.TURNON_LIMIT_S * 1e6


def test_a_lower_bound_inside_the_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "TURNON_OFF_S", 1.5e-6)
    monkeypatch.setattr(post, "TURNON_ON_S", 2.3e-6)
    write_turnon(tmp_path, 3e-6)
    with pytest.raises(WaveformError, match="decides nothing"):
        post.turnon(str(tmp_path))
