# ----------------------------------------------------------------------------
# test_compression.py   stepped-tone compression, settling and stress
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from gavlna import post
from gavlna.compression import (DEVICES, check_settled, compression_point, device_stress,
                                figures, find_steps, load_record, nets, rating, recovery_time,
                                split_recovery, RECOVERY_WINDOW_PERIODS, peak)
from gavlna.spectrum import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
TONE = 915e6
SAMPLES = 100
STEP = 1 / (TONE * SAMPLES)
LEVELS = [-30, -20, -14, -12, -10, -8, -6, -4, -2, 0]
WINDOW = post.COMPRESSION_WINDOW_PERIODS
SETTLE = post.SETTLE_V
RECOVERY = RECOVERY_WINDOW_PERIODS


def emf_of(pin_dbm):
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def schedule(levels, step_periods=2 * WINDOW + 20, ramp_periods=2):
    """Time and source EMF amplitude, built as the deck builds its PWL."""
    step, ramp = step_periods / TONE, ramp_periods / TONE
    points, values = [0.0], [emf_of(levels[0])]
    for index, level in enumerate(levels):
        if index:
            points.append(index * step + ramp)
            values.append(emf_of(level))
        points.append((index + 1) * step)
        values.append(emf_of(level))
    time = np.arange(len(levels) * step_periods * SAMPLES + 1) * STEP
    return time, np.interp(time, points, values)


def amplifier(time, envelope, output):
    """Net voltages of a plausible amplifier whose rfout is output(x).

    x is the available input voltage, half the EMF, so that the gain in dB
    is 20 log10 of the output tone over the amplitude of x.
    """
    x = envelope / 2 * np.sin(2 * math.pi * TONE * time)
    return {"env": envelope, "rfout": output(x), "rfin": 0.83 + 0.5 * x,
            "gst": 0.57 + 0.4 * x, "cas": 0.80 - 0.3 * x, "src": 0.005 + 0.02 * x,
            "out": 1.75 + 2.0 * x, "vdd": np.full_like(x, 1.8), "vss": np.zeros_like(x),
            "rfin_gate": 0.83 + 0.5 * x, "gst_gate": 0.57 + 0.4 * x}


def clipped(gain, level):
    return lambda x: np.clip(gain * x, -level, level)


def clipped_fundamental(ratio):
    """Fundamental of a unit sine clipped at ratio, over the unclipped amplitude."""
    if ratio >= 1:
        return 1.0
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))


def bisect(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def dbm_of(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


# ============================================================================
# Compression point
# ============================================================================
@pytest.mark.parametrize("level", [0.25, 0.5])
def test_clipped_sine_compresses_where_the_closed_form_says(level):
    gain = 4.0
    time, envelope = schedule(LEVELS)
    result = figures(time, amplifier(time, envelope, clipped(gain, level)), TONE, WINDOW, SETTLE)

    # the fundamental falls 1 dB where the clipping ratio meets 10^(-1/20)
    ratio = bisect(lambda r: clipped_fundamental(r) - 10 ** (-1 / 20), 0.01, 1.0)
    expected = dbm_of(level / (gain * ratio))
    assert result["gain_ss_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_tanh_compresses_where_the_integral_says():
    gain, level = 4.0, 0.4
    time, envelope = schedule(LEVELS)
    result = figures(time, amplifier(time, envelope, lambda x: level * np.tanh(gain * x / level)),
                     TONE, WINDOW, SETTLE)

    # fundamental of level tanh(a sin), by the mean over a finely sampled period
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)

    def compression_db(amplitude):
        fundamental = 2 * np.mean(level * np.tanh(gain * amplitude * np.sin(phase) / level) * np.sin(phase))
        return 20 * math.log10(fundamental / (gain * amplitude))

    expected = dbm_of(bisect(lambda a: compression_db(a) + 1, 1e-3, 1.0))
    assert result["p1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_compression_point_interpolates_between_steps():
    # 0.5 dB down at -10 dBm and 2.5 dB down at -8 dBm: 1 dB falls a quarter of the way
    assert compression_point([-30, -10, -8], [12.0, 11.5, 9.5]) == pytest.approx(-9.5)


def test_expansion_before_compression_is_passed_over():
    # 0.8 dB of expansion at -20 dBm, then 1 dB down halfway from -10 to 0 dBm
    assert compression_point([-30, -20, -10, 0], [10.0, 10.8, 9.5, 8.5]) == pytest.approx(-5.0)


def test_an_amplifier_that_never_compresses_fails():
    time, envelope = schedule(LEVELS)
    with pytest.raises(WaveformError, match="never falls 1 dB"):
        figures(time, amplifier(time, envelope, lambda x: 3 * x), TONE, WINDOW, SETTLE)


# ============================================================================
# Bias settling
# ============================================================================
@pytest.mark.parametrize("gate", ["rfin", "gst"])
@pytest.mark.parametrize("number", [5, 10])
def test_a_moving_gate_bias_names_its_step(gate, number):
    time, envelope = schedule(LEVELS)
    voltages = amplifier(time, envelope, clipped(4.0, 0.5))
    steps = find_steps(time, envelope, WINDOW * SAMPLES)
    step = steps[number - 1]
    span = np.arange(step.first, step.stop)
    # a ramp of 3 mV per window over the step
    voltages[gate][span] += 3e-3 * (span - step.first) / (WINDOW * SAMPLES)
    with pytest.raises(WaveformError, match=rf"step {number} .*{gate} bias still moves \+3\.00 mV"):
        figures(time, voltages, TONE, WINDOW, SETTLE)


def test_a_small_drift_passes_and_is_reported():
    time, envelope = schedule(LEVELS)
    steps = find_steps(time, envelope, WINDOW * SAMPLES)
    rfin = np.full_like(time, 0.83)
    rfin[steps[-1].first:steps[-1].stop] -= 1.5e-3 * np.arange(steps[-1].stop - steps[-1].first) / (WINDOW * SAMPLES)
    drifts = check_settled(steps, {"rfin": rfin, "gst": np.full_like(time, 0.57)}, WINDOW * SAMPLES, SETTLE)
    assert drifts[-1]["rfin"] == pytest.approx(-1.5e-3, rel=1e-3)
    assert drifts[0]["rfin"] == 0


# ============================================================================
# Steps
# ============================================================================
def test_steps_follow_the_source():
    time, envelope = schedule(LEVELS)
    steps = find_steps(time, envelope, WINDOW * SAMPLES)
    assert [step.pin_dbm for step in steps] == pytest.approx(LEVELS, abs=1e-9)


@pytest.mark.parametrize("levels, message", [([-10], "1 levels"),
                                             ([-10, -20], "does not rise"),
                                             ([-10, -5, -8], "does not rise")])
def test_a_bad_schedule_fails(levels, message):
    time, envelope = schedule(levels)
    with pytest.raises(WaveformError, match=message):
        find_steps(time, envelope, WINDOW * SAMPLES)


def test_a_last_step_back_to_the_first_level_is_the_recovery():
    time, envelope = schedule([-30, -10, 0, -30])
    steps, plateau = split_recovery(find_steps(time, envelope, WINDOW * SAMPLES))
    assert [step.pin_dbm for step in steps] == pytest.approx([-30, -10, 0], abs=1e-9)
    assert plateau.pin_dbm == pytest.approx(-30, abs=1e-9)


def test_a_fall_to_another_level_fails():
    time, envelope = schedule([-30, -10, 0, -20])
    with pytest.raises(WaveformError, match="step 4: the source does not rise"):
        find_steps(time, envelope, WINDOW * SAMPLES)


def burst_record(tau_s, offset_v, gate="rfin", gain_drop_db=0.0):
    """A linear amplifier whose gate bias, or gain, returns exponentially after the burst."""
    time, envelope = schedule([-30, -10, 0, -30])
    steps, plateau = split_recovery(find_steps(time, envelope, WINDOW * SAMPLES))
    after = np.clip(time - time[steps[-1].stop], 0, None)
    decay = np.where(time >= time[steps[-1].stop], np.exp(-after / tau_s), 0.0)
    voltages = amplifier(time, envelope, lambda x: 4.0 * x)
    voltages[gate] = voltages[gate] - offset_v * decay
    voltages["rfout"] = voltages["rfout"] * 10 ** (-gain_drop_db * decay / 20)
    return time, voltages, steps, plateau


@pytest.mark.parametrize("gate", ["rfin", "gst"])
def test_recovery_ends_where_the_gate_comes_within_its_tolerance(gate):
    tau = 20e-9
    time, voltages, steps, plateau = burst_record(tau, 8e-3, gate)
    seconds, _ = recovery_time(time, voltages, steps[0], steps[-1], plateau, TONE, RECOVERY)
    # the window mean of an exponential comes within 2 mV a little before its
    # end does; the answer is the end of the last window outside
    window = RECOVERY / TONE
    lone = tau * math.log(8 / 2)
    assert lone <= seconds <= lone + window + 2 / TONE


def test_recovery_follows_the_gain():
    tau = 15e-9
    time, voltages, steps, plateau = burst_record(tau, 0.0, gain_drop_db=1.0)
    seconds, moved = recovery_time(time, voltages, steps[0], steps[-1], plateau, TONE, RECOVERY)
    assert tau * math.log(1 / 0.2) <= seconds <= tau * math.log(1 / 0.2) + RECOVERY / TONE + 2 / TONE
    assert abs(moved["gain"]) < 0.01


def test_a_bias_still_out_at_the_end_fails():
    time, voltages, steps, plateau = burst_record(1e-6, 20e-3)
    with pytest.raises(WaveformError, match="not recovered at the end of the record"):
        recovery_time(time, voltages, steps[0], steps[-1], plateau, TONE, RECOVERY)


def test_post_fails_without_a_recovery_step(tmp_path, capsys):
    time, envelope = schedule([-30, -10, 0])
    write_record(tmp_path / "compression.dat", time, amplifier(time, envelope, clipped(4.0, 0.5)))
    assert post.main(["compression", "--folder", str(tmp_path)]) == 1
    assert "no recovery step" in capsys.readouterr().err


def test_a_step_shorter_than_two_windows_fails():
    time, envelope = schedule([-30, -10, 0], step_periods=2 * WINDOW - 5)
    with pytest.raises(WaveformError, match="step 1: .* fewer than two windows"):
        find_steps(time, envelope, WINDOW * SAMPLES)


# ============================================================================
# Device stress
# ============================================================================
def one_period(**nets):
    phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    found = {"cas": 1.0, "rfin": 0.8, "gst": 0.6, "src": 0.05, "out": 1.8, "vdd": 1.8, "vss": 0.0}
    found.update(nets)
    # the gates follow rfin and gst unless a test gives them apart
    found.setdefault("rfin_gate", found["rfin"])
    found.setdefault("gst_gate", found["gst"])
    return {net: value(phase) if callable(value) else np.full(SAMPLES, value)
            for net, value in found.items()}


@pytest.mark.parametrize("mt_swing, st_swing, device, volts", [(0.9, 0.5, "MT", 1.7),
                                                              (0.5, 0.9, "ST", 1.5)])
def test_worst_thin_device_either_way(mt_swing, st_swing, device, volts):
    voltages = one_period(rfin=lambda p: 0.8 + mt_swing * np.sin(p),
                          gst=lambda p: 0.6 + st_swing * np.sin(p))
    worst = device_stress(voltages, 0, SAMPLES)["stress_v"]
    assert (worst.device, worst.pair) == (device, "gate-bulk")
    assert worst.volts == pytest.approx(volts)
    assert worst.rating_v == 1.98


@pytest.mark.parametrize("out, pair, volts, rated", [
    (lambda p: 1.8 + 1.0 * np.sin(p), "drain-bulk", 2.8, 10.5),
    (lambda p: 1.8 - 2.5 * np.maximum(np.sin(p), 0), "drain-gate", 2.5, 5.5)])
def test_worst_cascode_pair_either_way(out, pair, volts, rated):
    # the drain sits at vdd, where the gate is, so a drain that swings only
    # downwards stresses drain-gate more than drain-bulk
    worst = device_stress(one_period(out=out), 0, SAMPLES)["stress_hv_v"]
    assert (worst.device, worst.pair, worst.rating_v) == ("MC", pair, rated)
    assert worst.volts == pytest.approx(volts)


@pytest.mark.parametrize("bias, device, volts", [(1.2, "xdesd_low", 2.0), (0.4, "xdesd_high", 2.2)])
def test_worst_esd_diode_either_way(bias, device, volts):
    voltages = one_period(rfin=lambda p: bias + 0.8 * np.sin(p))
    worst = device_stress(voltages, 0, SAMPLES)["stress_esd_v"]
    assert (worst.device, worst.pair, worst.volts) == (device, "anode-cathode", pytest.approx(volts))


def test_thin_gates_are_taken_behind_the_gate_resistance():
    # rfin swings more than MT's gate when a drop across the gate resistance
    # is drawn; the gate's own swing is what MT sees
    voltages = one_period(rfin=lambda p: 0.8 + 1.2 * np.sin(p),
                          rfin_gate=lambda p: 0.8 + 0.9 * np.sin(p))
    worst = device_stress(voltages, 0, SAMPLES)["stress_v"]
    assert (worst.device, worst.pair) == ("MT", "gate-bulk")
    assert worst.volts == pytest.approx(1.7)


def test_record_without_the_gate_nets_fails(tmp_path, capsys):
    time, envelope = schedule([-30, 0])
    voltages = amplifier(time, envelope, clipped(4.0, 0.5))
    names = dict(RECORD_NAMES)
    del names["gst_gate"]
    vectors = [("time", time)] + [(name, voltages[net]) for net, name in names.items()]
    vectors += [("xdut.xcore.xpair_cas", voltages["cas"])]
    header = " ".join(f"time {name}" for name, _ in vectors)
    columns = [column for _, vector in vectors for column in (time, vector)]
    np.savetxt(tmp_path / "compression.dat", np.column_stack(columns), header=header,
               comments=" ", fmt="%.10e")
    assert post.main(["compression", "--folder", str(tmp_path)]) == 1
    assert "xdut.gst_gate, found 0" in capsys.readouterr().err


def test_cascode_ratings_follow_the_terminals():
    mc = next(device for device in DEVICES if device.name == "MC")
    mt = next(device for device in DEVICES if device.name == "MT")
    assert rating(mc, "drain-source") == 10.5
    assert rating(mc, "drain-bulk") == 10.5
    assert rating(mc, "drain-gate") == 5.5
    assert rating(mc, "source-bulk") == 5.5
    assert rating(mt, "drain-source") == 1.98


# ============================================================================
# Record and post script
# ============================================================================
RECORD_NAMES = {"env": "env", "rfout": "rfout", "rfin": "rfin", "gst": "xdut.gst",
                "src": "xdut.src", "out": "xdut.out", "vdd": "vdd",
                "rfin_gate": "xdut.rfin_gate", "gst_gate": "xdut.gst_gate"}


def write_record(path, time, voltages, cascode=("xdut.xcore.xpair_cas",)):
    """As ngspice wrdata writes 'all' after linearize, with its time vector."""
    vectors = [("time", time)] + [(name, voltages[net]) for net, name in RECORD_NAMES.items()]
    vectors += [(name, voltages["cas"]) for name in cascode]
    header = " ".join(f"time {name}" for name, _ in vectors)
    columns = [column for _, vector in vectors for column in (time, vector)]
    np.savetxt(path, np.column_stack(columns), header=header, comments=" ", fmt="%.10e")


@pytest.mark.parametrize("cascode", ["xdut.xcore.xpair_cas", "xdut.xcore.xpair.cas"])
def test_post_prints_the_figures(tmp_path, capsys, cascode):
    gain, level = 4.0, 0.5
    levels = [-30, -10, 0, -30]
    time, envelope = schedule(levels)
    write_record(tmp_path / "compression.dat", time, amplifier(time, envelope, clipped(gain, level)),
                 (cascode,))
    assert post.main(["compression", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)

    # expected interpolation between -10 and 0 dBm from the closed form
    gains = [20 * math.log10(gain * clipped_fundamental(level / (gain * emf_of(pin) / 2)))
             for pin in levels[:3]]
    share = (gains[1] - (gains[0] - 1)) / (gains[1] - gains[2])
    top = emf_of(0) / 2
    assert float(printed["p1db_dbm"]) == pytest.approx(-10 + 10 * share, abs=0.01)
    assert float(printed["gain_ss_db"]) == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert float(printed["stress_v"]) == pytest.approx(0.83 + 0.5 * top, abs=1e-4)
    assert float(printed["stress_hv_v"]) == pytest.approx(1.75 + 2.0 * top, abs=1e-4)
    assert float(printed["stress_esd_v"]) == pytest.approx(1.8 - 0.83 + 0.5 * top, abs=1e-4)
    assert float(printed["cas_min_v"]) == pytest.approx(0.80 - 0.3 * top, abs=1e-4)
    assert "stress_v is MT gate-bulk, rated 1.98 V" in out
    assert "stress_hv_v is MC drain-bulk, rated 10.5 V" in out
    # nothing moves after the burst, so the first window already counts
    assert float(printed["recovery_us"]) == pytest.approx((2 + RECOVERY) / TONE * 1e6, abs=1e-4)


def test_record_keeps_its_vectors_and_drops_the_time_vector(tmp_path):
    time, envelope = schedule([-30, 0])
    write_record(tmp_path / "record.dat", time, amplifier(time, envelope, clipped(4.0, 0.5)))
    loaded, columns = load_record(str(tmp_path / "record.dat"))
    assert loaded == pytest.approx(time)
    assert sorted(columns) == sorted(list(RECORD_NAMES.values()) + ["xdut.xcore.xpair_cas"])


def test_both_cascode_names_fail(tmp_path, capsys):
    time, envelope = schedule([-30, 0])
    write_record(tmp_path / "compression.dat", time, amplifier(time, envelope, clipped(4.0, 0.5)),
                 ("xdut.xcore.xpair_cas", "xdut.xcore.xpair.cas"))
    assert post.main(["compression", "--folder", str(tmp_path)]) == 1
    assert "found 2" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [("compression_no_cascode.dat", "xpair_cas, found 0"),
                                           ("compression_garbled.dat", "unreadable line"),
                                           ("compression_one_scale.dat", "pairs of time")])
def test_bad_records_fail(case, message):
    with pytest.raises(WaveformError, match=message):
        _, columns = load_record(os.path.join(CASES, case))
        nets(columns)


def test_post_fails_without_its_record(tmp_path, capsys):
    assert post.main(["compression", "--folder", str(tmp_path)]) == 1
    assert "no such record" in capsys.readouterr().err


@pytest.mark.parametrize("phase", [0.0, 0.2, 0.5, 0.7])
def test_a_crest_between_samples_is_read_from_its_parabola(phase):
    samples = (np.arange(720) + phase) / 36
    crest = 1.37 * np.sin(2 * math.pi * samples) + 0.2
    assert peak(crest) == pytest.approx(1.57, rel=1e-4)
