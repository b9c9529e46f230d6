"""Tap load tests"""

import os

import pytest

from pll import behave, ringsim, spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read_case():
    with open(os.path.join(CASES, "tap_buffer.spice")) as handle:
        return handle.read()


def element_lines(subckt):
    return [line.split()[0] for line in subckt.splitlines()[1:-1]]


def test_input_stage_known_answer():
    print("the input stage, its trim inverter and the second stage's gates stay, the output stage is sunk")
    cut = ringsim.input_stage(read_case(), "tapbuf", "in", "tapbuf_input")
    assert cut.splitlines()[0] == ".subckt tapbuf_input vdd vss in out t"
    assert element_lines(cut) == ["Nnot", "Npnot", "Nn1", "Np1", "Nleg", "Nlegdrive", "Nn2", "Np2",
                                  "Rdraw_Nleg2_0", "Nleg2drive", "Rdraw_Nn3_0", "Rdraw_Np3_0", "Cw1", "Cw2",
                                  "Cw3", "Cw5"]


def test_input_stage_keeps_every_draw_in_place():
    print("each kept device makes the same draw, in order, as in the whole cell")
    text = read_case()
    cut = ringsim.input_stage(text, "tapbuf", "in", "tapbuf_input")
    whole = [line.split()[0] for line in text.splitlines() if "agauss" in line]
    kept = [line.split()[0] for line in cut.splitlines() if "agauss" in line]
    assert behave.draw_count(text + cut, ["tapbuf_input"]) == behave.draw_count(text, ["tapbuf"]) == 12
    assert [name for name, other in zip(kept, whole) if name != other] == ["Rdraw_Nleg2_0", "Rdraw_Nn3_0",
                                                                           "Rdraw_Np3_0"]


def test_input_stage_from_another_port():
    print("cut from the second stage, the input stage is sunk and the trim inverter stays for the leg")
    cut = ringsim.input_stage(read_case(), "tapbuf", "s1", "tapbuf_mid")
    assert element_lines(cut) == ["Nnot", "Npnot", "Rdraw_Nn1_0", "Rdraw_Np1_0", "Rdraw_Nleg_0",
                                  "Rdraw_Nlegdrive_0", "Nn2", "Np2", "Nleg2", "Nleg2drive", "Nn3", "Np3",
                                  "Cw1", "Cw3", "Cw4", "Cw5"]


@pytest.mark.parametrize("text, cell, port, message", [
    ("", "tapbuf", "in", "not in the netlist"),
    (None, "tapbuf", "nowhere", "no device is gated by nowhere"),
    (".subckt tapbuf vdd vss in out\nNn1 out in vss vss nmos_lvt l=20n\n+ nfin=4\n.ends\n", "tapbuf", "in",
     "continued line"),
])
def test_input_stage_refuses(text, cell, port, message):
    print(f"refused: {message}")
    with pytest.raises(spice.SimError, match=message):
        ringsim.input_stage(read_case() if text is None else text, cell, port, "cut")


def test_tap_loads_swap_the_buffer_only():
    print("the tap's loads differ from the whole loads in the buffer's cell name alone")
    whole, cut = ringsim.LOADS.splitlines(), ringsim.TAP_LOADS.splitlines()
    changed = [(a, b) for a, b in zip(whole, cut) if a != b]
    assert len(whole) == len(cut) and len(changed) == 1
    assert changed[0][0].split()[-1] == "outbuf" and changed[0][1].split()[-1] == ringsim.TAP_BUFFER
