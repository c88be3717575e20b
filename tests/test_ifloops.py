# ----------------------------------------------------------------------------
# test_ifloops.py   IF stage loops opened for their loop gain
# ----------------------------------------------------------------------------
import os

import pytest

from gavlna.ifloops import OPENED, open_board, open_parent, open_stage
from gavlna.loopgain import LoopError

ROOT = os.path.join(os.path.dirname(__file__), "..")


def read(*path):
    with open(os.path.join(ROOT, *path)) as handle:
        return handle.read()


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# ============================================================================
# Stage
# ============================================================================
def test_each_loop_opens_at_its_own_net():
    stage, counts = open_stage(read("spice", "mix_if.spice"))
    header = stage.splitlines()[0].split()
    assert header[1] == "mix_if_open" and header[-len(OPENED):] == OPENED
    assert device(stage, "xrfp")[1:3] == ["fbp", "dp"]
    assert device(stage, "xrfn")[1:3] == ["fbn", "dn"]
    assert all(count > 0 for count in counts.values())
    gates = [line.split()[2] for line in stage.splitlines()[1:]
             if line.split()[:1] and "fet" in line and line.split()[0].startswith("x")]
    assert "cmfbl" in gates and "triml" in gates
    assert not any(fields[2] == "trim" for fields in
                   (line.split() for line in stage.splitlines()[1:]) if len(fields) > 5 and "fet" in fields[5])


def test_the_diode_of_the_common_mode_loop_stays_on_cmfb():
    stage, _ = open_stage(read("spice", "mix_if.spice"))
    diodes = [line.split() for line in stage.splitlines()
              if line.split()[1:3] == ["cmfb", "cmfb"]]
    assert diodes


@pytest.mark.parametrize("old, new, net", [(" cmfb ", " other ", "cmfbl"), (" trim ", " other ", "triml")])
def test_a_stage_without_a_break_point_fails(old, new, net):
    with pytest.raises(LoopError, match=net):
        open_stage(read("spice", "mix_if.spice").replace(old, new))


# ============================================================================
# Parents and board
# ============================================================================
def test_the_opened_nets_pass_up_to_the_board():
    core = open_parent(read("spice", "mix_core.spice"), "mix_core", "mix_if")
    line = device(core, "xif")
    assert line[-1] == "mix_if_open" and line[-1 - len(OPENED):-1] == OPENED
    top = open_parent(read("spice", "gavmix.spice"), "gavmix", "mix_core")
    assert device(top, "xcore")[-1] == "mix_core_open"
    board = open_board(read("benches", "mixer_board.spice"))
    assert device(board, "xmix")[-1] == "gavmix_open"


def test_a_parent_without_its_child_fails():
    with pytest.raises(LoopError, match="found 0"):
        open_parent(read("spice", "mix_core.spice").replace("mix_if", "other"), "mix_core", "mix_if")
