"""Ring cell bank tests"""

import re

from pll import behave, spice

DEVICE = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def devices():
    cell = behave.subcircuits(spice.netlist_text(["ring"]))["ring"]
    return {name.lower(): (drain, gate, source, body, model) for name, drain, gate, source, body, model
            in DEVICE.findall(cell)}


def test_every_bottom_plate_has_a_switch_and_a_hold():
    print("each plate m10 to m34 goes to vss through its bit's switch and up to a follower gated by the bit")
    found = devices()
    for stage in (1, 2, 3):
        for bit in range(5):
            plate = f"m{stage}{bit}"
            on_plate = [item for item in found.values() if plate in (item[0], item[2])]
            switches = [item for item in on_plate if item[1] == f"n{bit}" and "vss" in (item[0], item[2])]
            diodes = [item for item in on_plate if item[0] == item[1] == f"h{bit}" and item[2] == plate]
            print(f"  {plate}: {len(switches)} switch, {len(diodes)} hold diode")
            assert len(switches) == 1 and len(diodes) == 1
            assert len(on_plate) == 2
    for bit in range(5):
        followers = [item for item in found.values() if item[2] == f"h{bit}" and item[0] == "vdd"]
        assert len(followers) == 1
        drain, gate, source, body, model = followers[0]
        assert gate == f"b{bit}" and model == "nmos_lvt"


def test_every_device_draws_its_offset():
    print("every transistor of the ring carries its threshold draw")
    cell = behave.subcircuits(spice.netlist_text(["ring"]))["ring"]
    lines = [line for line in cell.splitlines() if re.match(r"^N", line)]
    assert len(lines) > 60
    for line in lines:
        assert "delvtrand={agauss(0,vtsigma,1)}" in line, line
