"""Tests of the ring's bias low-pass in the decks that carry it."""

import inspect
import os
import re
import sys

import numpy as np
import pytest

from pll import behave, noise, ringsim, spice

sys.path.insert(0, os.path.join(spice.ROOT, "benches"))
sys.path.insert(0, os.path.join(spice.ROOT, "benches", "aid"))

import bias_loop  # noqa: E402
import loop  # noqa: E402

INSTANCE = re.compile(r"^x(\S+)\s.*\s(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def core_text():
    with open(os.path.join(spice.ROOT, "top", "pll_core.sp")) as handle:
        return handle.read()


def core_ports():
    text = core_text()
    head = re.search(r"^\.subckt\s+pll_core\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL).group(1)
    return head.replace("\n+", " ").split()


def test_core_port_boost_follows_drive():
    print("checking that boost is the core's port right after drive")
    ports = core_ports()
    assert ports[ports.index("drive") + 1] == "boost"


def test_core_places_the_low_pass_last():
    print("checking that every cell with threshold draws comes before the low-pass in the core")
    cells = [match.group(2).lower() for match in INSTANCE.finditer(core_text())]
    assert cells[-1] == "bfilt"
    assert cells[:4] == ["bias", "ring", "presc", "outbuf"]


def test_low_pass_draws():
    print("checking that the low-pass makes one draw for each of its 21 transistors")
    text = spice.netlist_text(("bfilt",))
    transistors = re.findall(r"^N\S+\s", text, re.MULTILINE)
    assert len(transistors) == 21
    assert behave.draw_count(text, ("bfilt",)) == 21


# low-pass resistance read from the cell
CELL = """.subckt bfilt vdd vss preset presetb boost vbn vmid vbnf vmidf
Rn vbn vbnf {500k*rscale}
Cn vbnf vss {14p*cscale}
Rm vmidf vmid {1meg*rscale}
Cm vmidf vss {5p*cscale}
.ends
"""


def test_low_pass_ohms_of_each_line():
    print("the resistances of both lines are read at the corner's rscale, in either node order")
    assert ringsim.low_pass_ohms(CELL, 1.0) == {"vbn": 5e5, "vmid": 1e6}
    assert ringsim.low_pass_ohms(CELL, 1.2) == {"vbn": pytest.approx(6e5), "vmid": pytest.approx(1.2e6)}
    swapped = CELL.replace("{500k*rscale}", "{X}").replace("{1meg*rscale}", "{500k*rscale}").replace("{X}", "{1meg*rscale}")
    assert ringsim.low_pass_ohms(swapped, 1.0) == {"vbn": 1e6, "vmid": 5e5}


def test_low_pass_ohms_of_the_cell_itself():
    print("the project's own cell gives 1 MOhm on each line")
    assert ringsim.low_pass_ohms(spice.netlist_text(), 1.0) == {"vbn": 1e6, "vmid": 1e6}


def test_low_pass_ohms_rejects_a_bad_cell():
    print("a missing cell or resistor, a second resistor on a line and an unscaled or garbled value fail")
    bad = [CELL.replace("bfilt", "lowpass"),
           CELL.replace("Rm vmidf vmid {1meg*rscale}\n", ""),
           CELL.replace("Cn vbnf", "Rx vbnf vbn {2meg*rscale}\nCn vbnf"),
           CELL.replace("{500k*rscale}", "500k"),
           CELL.replace("{1meg*rscale}", "{1mega*rscale}")]
    for text in bad:
        with pytest.raises(spice.SimError):
            ringsim.low_pass_ohms(text, 1.0)


def test_low_pass_drops_and_currents():
    print("a known drop on each line gives its own current, with the sign of the line above its filtered side")
    bias = {"vbn": 0.390031, "vbnf": 0.390, "vmid": 0.4330, "vmidf": 0.4331}
    drops, currents = ringsim.low_pass_drops(bias, {"vbn": 1e6, "vmid": 5e5})
    assert drops["vbn"] == pytest.approx(31e-6, abs=1e-9) and drops["vmid"] == pytest.approx(-100e-6, abs=1e-9)
    assert currents["vbn"] == pytest.approx(31e-12, rel=1e-3) and currents["vmid"] == pytest.approx(-200e-12, rel=1e-3)


def test_low_pass_drops_reject_missing_levels():
    print("a missing filtered level or resistance fails")
    with pytest.raises(spice.SimError):
        ringsim.low_pass_drops({"vbn": 0.39, "vbnf": 0.39, "vmid": 0.43}, {"vbn": 1e6, "vmid": 1e6})
    with pytest.raises(spice.SimError):
        ringsim.low_pass_drops({"vbn": 0.39, "vbnf": 0.39, "vmid": 0.43, "vmidf": 0.43}, {"vbn": 1e6})


def test_decks_with_the_low_pass_have_no_global_shunt(tmp_path):
    print("checking that no deck that carries the low-pass sets a global shunt, which would load its lines")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice.netlist_text())
    codes = loop.level_codes(1, 25, 8, 16)
    core = loop.core_deck("h", str(netlist), "k", codes, "dc 0", {"pfd_en": "pwl(0 0 1 0)"}, {}, 1e-9, 1e-12,
                          ["v(vctrl)"], "d.txt")
    decks = {"ring bench": ringsim.DECK, "ring input": behave.AC_DECK, "bias loop": bias_loop.DECK, "core": core}

    # the noise budget's ring runs build their deck in code, which carries the low-pass
    ring_runs = inspect.getsource(noise.Budget.ring_deck) + inspect.getsource(noise.Budget.ring_inputs)
    assert "bfilt" in ring_runs and "rshunt" not in ring_runs
    for name in ("bfilt_bypass.sp", "bfilt_pullup.sp", "ring_band.sp"):
        with open(os.path.join(spice.ROOT, "benches", "aid", name)) as handle:
            decks[name] = handle.read()
    for name, deck in decks.items():
        print(f"  {name}")
        assert re.search(r"\bbfilt\b|pll_core", deck), name
        assert not re.search(r"^\s*\.options?\b.*\brshunt\b", deck, re.IGNORECASE | re.MULTILINE), name


def test_core_shunts_skip_the_low_pass():
    print("the core shunts every transistor cell's nodes and its own nets, none of the low-pass's")
    with open(loop.CORE) as handle:
        core = handle.read()
    lines = loop.core_shunts(spice.netlist_text(), core).splitlines()
    nodes = [line.split()[1] for line in lines]
    print(f"  {len(nodes)} shunts")
    assert len(set(nodes)) == len(nodes)
    assert all(line.split()[2:] == ["0", "1e+09"] for line in lines)
    for instance in ("xring", "xbias", "xcp", "xpfd", "xswallow", "xpresc", "xbuf"):
        assert any(node.startswith(f"xcore.{instance}.") for node in nodes), instance
    for net in ("up", "upb", "dn", "dnb", "cpout", "c2", "fdiv", "ck", "vbp"):
        assert f"xcore.{net}" in nodes, net
    assert not any(node.startswith(("xcore.xbfilt.", "xcore.xlpf.")) for node in nodes)
    assert not any(node.split(".")[-1] in ("vbn", "vmid", "vbnf", "vmidf", "vctrl") for node in nodes)


def test_core_shunts_reject_a_missing_cell_or_low_pass():
    print("a core without the low-pass, or with an unknown cell, fails")
    with open(loop.CORE) as handle:
        core = handle.read()
    text = spice.netlist_text()
    with pytest.raises(loop.LoopError):
        loop.core_shunts(text, core.replace(" bfilt\n", " other\n"))
    with pytest.raises(loop.LoopError):
        loop.core_shunts(text, core.replace("pll_core", "other_core"))
    with pytest.raises(loop.LoopError):
        loop.core_shunts(text.replace(".subckt swallow", ".subckt swallow2"), core)


def test_load_shunts_known_cell():
    print("every internal node of a load cell gets one resistor, ports and ground none")
    text = """.subckt inv vdd vss a y
N1 y a mid vss nmos_lvt l=20n nfin=1 $ pull-down
N2 mid a vss vss nmos_lvt l=20n nfin=1
N3 y a vdd vdd pmos_lvt l=20n nfin=1
Cw1 mid vss {cwire}
Cw2 y 0 {cwire}
.ends
"""
    lines = ringsim.load_shunts(text, (("xq", "inv"),)).splitlines()
    assert lines == ["Rshunt_xq_mid xq.mid 0 1e+09"]
    with pytest.raises(spice.SimError):
        ringsim.load_shunts(text, (("xq", "nand"),))
    with pytest.raises(spice.SimError):
        ringsim.load_shunts(text.replace("mid", "y"), (("xq", "inv"),))


def test_load_shunts_skip_the_ring_and_bias_lines():
    print("the ring bench shunts only its load cells, none on the bias or ring")
    text = spice.netlist_text()
    lines = ringsim.load_shunts(text).splitlines()
    assert lines and all(line.split()[1].split(".")[-2] in ("xpresc", "xbuf") for line in lines)
    assert not any(re.search(r"\.(vbnf|vmidf|vbn|vmid)$", line.split()[1]) for line in lines)


def test_ring_takes_the_filtered_lines():
    print("checking that the ring bench feeds the ring from the low-pass, placed after it")
    deck = ringsim.DECK
    ring = re.search(r"^Xr .*$", deck, re.MULTILINE).group(0).split()
    assert ring[4:6] == ["vmidf", "vbnf"]
    assert deck.index("Xr ") < deck.index("{loads}") < deck.index("Xf ")
    nodes = ringsim.node_voltages("v(vbnf) = 0.388\nv(vmidf) = 0.431\nv(vbn) = 0.390\nv(xq.a) = 0.1\n")
    assert nodes == {"vbnf": 0.388, "vmidf": 0.431, "vbn": 0.390}


def test_core_deck_ports_match_the_core(tmp_path):
    print("checking that the loop bench's core instance names every port in the core's order")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice.netlist_text())
    codes = loop.level_codes(1, 25, 8, 16)
    deck = loop.core_deck("h", str(netlist), "k", codes, "dc 0", {"pfd_en": "pwl(0 0 1 0)"}, {"xcore.vbnf": 0.388}, 1e-9, 1e-12, ["v(vctrl)"], "d.txt")
    line = next(line for line in deck.splitlines() if line.startswith("xcore "))
    nets = line.split()[1:-1]
    ports = core_ports()
    assert len(nets) == len(ports)
    assert nets[ports.index("boost")] == "tie_low"
    assert "v(xcore.vbnf)=0.38800" in deck


def test_core_start_holds_the_filtered_lines():
    print("checking that the cycles runs start the filtered lines at the balance point's level")

    class Balance:
        nodes = {"xb.vd": 0.17, "xr.sum": 0.3, "vbn": 0.390, "vbnf": 0.388, "vmidf": 0.431, "xr.o3": 0.2}

    ic = loop.core_start(Balance(), 0.42)
    assert ic["xcore.vbnf"] == 0.388 and ic["xcore.vmidf"] == 0.431 and ic["xcore.vbn"] == 0.390


def test_core_start_leaves_the_bank_to_the_operating_point():
    print("checking that the cycles runs solve the bank's gates, holds and plates at their own band")

    class Balance:
        nodes = {"xr.sum": 0.3, "xr.n3": 0.7, "xr.h4": 0.3, "xr.m24": 0.1, "xr.o1": 0.35, "vbnf": 0.388}

    ic = loop.core_start(Balance(), 0.42)
    assert "xcore.xring.sum" in ic and "xcore.xring.o1" in ic
    assert not any(node in ic for node in ("xcore.xring.n3", "xcore.xring.h4", "xcore.xring.m24"))


# loop margin
def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_single_pole():
    print("a single-pole loop crosses unity at gain times its pole with 90 degrees of margin")
    frequency = np.logspace(2, 9, 701)
    unity, margin = bias_loop.phase_margin(frequency, 1000 / (1 + 1j * frequency / 1e4))
    assert unity == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.5)


def test_phase_margin_of_two_poles():
    print("a second pole at the unity crossing leaves about 52 degrees")
    frequency = np.logspace(2, 10, 1601)
    loop_gain = two_pole(frequency, 1000, 1e4, 1e7)
    unity, margin = bias_loop.phase_margin(frequency, loop_gain)
    magnitude = np.abs(two_pole(unity, 1000, 1e4, 1e7))
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 1e7))
    assert magnitude == pytest.approx(1, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_rejects_a_bad_loop():
    frequency = np.logspace(2, 9, 101)
    print("a positive feedback loop, a loop that never falls to unity and garbled vectors fail")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.phase_margin(frequency, -1000 / (1 + 1j * frequency / 1e4))
    with pytest.raises(bias_loop.LoopError):
        bias_loop.phase_margin(frequency, 1e9 / (1 + 1j * frequency / 1e4))
    with pytest.raises(bias_loop.LoopError):
        bias_loop.phase_margin(frequency[::-1], 1000 / (1 + 1j * frequency[::-1] / 1e4))
    with pytest.raises(bias_loop.LoopError):
        bias_loop.phase_margin(frequency[:50], 1000 / (1 + 1j * frequency / 1e4))


def test_opened_bias():
    print("the opened bias cell moves Nf's gate alone to the new port")
    text = (".subckt bias vdd vss en vbn\nNn1 vd vbn vss vss nmos_lvt\nNf vss vd vbn vdd pmos_lvt\n.ends\n")
    opened = bias_loop.opened_bias(text)
    assert opened.splitlines()[0] == ".subckt bias_loop vdd vss en vbn vd vdx"
    assert "Nf vss vdx vbn vdd pmos_lvt" in opened and "Nn1 vd vbn vss vss nmos_lvt" in opened
    with pytest.raises(bias_loop.LoopError):
        bias_loop.opened_bias(text.replace("Nf vss vd", "Nf vss vq"))


def test_read_loop(tmp_path):
    print("the loop gain file needs its named columns: frequency and both parts of the gain")
    good = tmp_path / "loop.txt"
    good.write_text(" frequency real(loop) imag(loop)\n 1e3 100 -1\n 1e4 10 -5\n")
    frequency, gain = bias_loop.read_loop(str(good))
    assert list(frequency) == [1e3, 1e4] and list(gain) == [100 - 1j, 10 - 5j]
    for text in ("frequency real(loop)\n1e3 100\n1e4 10\n", " frequency real(loop) imag(loop)\n1e3 100 -1\n1e4 ten 2\n",
                 " frequency imag(loop) real(loop)\n1e3 100 -1\n1e4 10 -5\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(bias_loop.LoopError):
            bias_loop.read_loop(str(bad))
    with pytest.raises(bias_loop.LoopError):
        bias_loop.read_loop(str(tmp_path / "missing.txt"))
