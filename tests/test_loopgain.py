# ----------------------------------------------------------------------------
# test_loopgain.py   opening the SR loop inside the core netlist
# ----------------------------------------------------------------------------
import os

import pytest

from gavlna import loopgain
from gavlna.loopgain import LoopError, open_core

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(path):
    with open(path) as handle:
        return handle.read()


def device(core, name):
    return next(line.split() for line in core.splitlines() if line.split()[:1] == [name])


def test_schematic_core_opens_at_the_bias_aux_ports():
    core = open_core(read(os.path.join(ROOT, "spice", "lna_core.spice")))
    assert core.splitlines()[0].split() == [
        ".subckt", "lna_core_open", "rfin", "gst", "src", "out", "iref", "vbmt", "vbst",
        "srgate", "code3", "code2", "code1", "code0", "srtop", "srfol", "vdd", "vss"]
    assert device(core, "xaux")[7:9] == ["srtop", "srfol"]


def test_extracted_core_opens_at_the_follower_gate():
    core = open_core(read(os.path.join(CASES, "core_extracted.spice")))
    assert device(core, "X2")[1:4] == ["vdd", "srfol", "xaux_srgate"]
    assert device(core, "X3")[3] == "srtop"
    assert device(core, "X4")[1] == "srtop"


def test_a_second_follower_fails():
    text = read(os.path.join(CASES, "core_extracted.spice"))
    text = text.replace("X3 ", "X5 vdd srtop xaux_srgate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nX3 ")
    with pytest.raises(LoopError, match="found 2 places"):
        open_core(text)


def test_a_core_without_the_loop_fails():
    text = read(os.path.join(CASES, "core_extracted.spice")).replace("X2 vdd srtop", "X2 vdd vbst")
    with pytest.raises(LoopError, match="found 0 places"):
        open_core(text)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(LoopError, match="no subcircuit lna_core"):
        open_core(read(os.path.join(ROOT, "spice", "tank.spice")))


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loopgain.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_mixer_core_opens_at_its_bias_aux_ports():
    core = open_core(read(os.path.join(ROOT, "spice", "mix_core.spice")), "mix_core")
    header = core.splitlines()[0].split()
    assert header[:2] == [".subckt", "mix_core_open"]
    assert header[-4:] == ["srtop", "srfol", "vdd", "vss"]
    assert device(core, "xaux")[7:9] == ["srtop", "srfol"]


def test_unknown_core_fails(capsys):
    assert loopgain.main(["nocore"]) == 1
    assert "no core named" in capsys.readouterr().err
