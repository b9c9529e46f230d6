import math
import os

import numpy as np
import pytest

from pll import noise

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_integration_of_one_over_f_squared():
    print("integrating L = A/f^2 against its closed form")
    f = noise.grid()
    level = 1e-2
    ssb = level / f ** 2
    carrier = 4e9
    expected = math.sqrt(2 * level * (1 / noise.F_LOW - 1 / noise.F_HIGH)) / (2 * math.pi * carrier)
    assert noise.jitter_s(f, ssb, carrier) == pytest.approx(expected, rel=1e-3)


def test_integration_of_flat_noise():
    print("integrating flat phase noise")
    f = noise.grid()
    ssb = np.full_like(f, 1e-12)
    expected = math.sqrt(2 * 1e-12 * (noise.F_HIGH - noise.F_LOW)) / (2 * math.pi * 1e9)
    assert noise.jitter_s(f, ssb, 1e9) == pytest.approx(expected, rel=1e-3)


def synthetic_kicks(steps_s, period=250e-12, spacing=3, count=40):
    """Edges of a free and a kicked ring whose edges move by the given steps after each kick."""
    free = np.arange(count) * period
    kicks = [(2 + spacing * index) * period + (index + 1) * period / 7 for index in range(len(steps_s))]
    kicked = free.copy()
    for kick, step in zip(kicks, steps_s):
        kicked[free > kick] += step
    return free, kicked, kicks


def test_isf_sign_and_size():
    print("extracting the phase step of kicks that make the edges 1 ps earlier and 0.5 ps later")
    period = 250e-12
    free, kicked, kicks = synthetic_kicks([-1e-12, 0.5e-12], period)
    phases, steps = noise.isf_samples(free, kicked, kicks, period, charge=2e-15)
    radians = 2 * math.pi * 1e-12 / period
    assert steps[0] == pytest.approx(radians / 2e-15, rel=1e-9)
    assert steps[1] == pytest.approx(-0.5 * radians / 2e-15, rel=1e-9)
    assert phases[0] == pytest.approx(2 * math.pi / 7, rel=1e-6)
    # the second kick sits 2/7 of a period after an edge of the free run, seen 1 ps later
    assert phases[1] == pytest.approx(2 * math.pi * (2 / 7 + 1e-12 / period), rel=1e-6)


def test_isf_needs_an_edge_after_each_kick():
    print("a kick with no settled edge after it must fail")
    period = 250e-12
    free, kicked, kicks = synthetic_kicks([1e-12], period, count=4)
    with pytest.raises(noise.NoiseError):
        noise.isf_samples(free, kicked, kicks + [free[-1] + 0.1e-12], period, 1e-15)


def test_hajimiri_white_noise_on_a_cosine():
    print("phase noise of white noise on an ISF of cos(theta), qmax 50 fC")
    theta = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    qmax = 50e-15
    sensitivity = np.cos(theta) / qmax
    white = 1e-22
    f = np.array([1e6, 1e7])
    density = np.full((theta.size, f.size), white)
    result = noise.hajimiri(f, sensitivity, density, np.full(theta.size, white))
    expected = 0.5 * white / (2 * qmax ** 2 * (2 * math.pi * f) ** 2)
    assert result == pytest.approx(expected, rel=1e-9)


def test_hajimiri_flicker_takes_the_mean():
    print("flicker upconverts through the ISF's mean, white through its rms")
    theta = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    mean, ripple = 0.2, 0.6
    sensitivity = mean + ripple * np.cos(theta)
    f = np.array([1e5, 1e6, 1e7])
    white = 1e-22
    flicker = 1e-16 / f
    density = np.tile(flicker + white, (theta.size, 1))
    result = noise.hajimiri(f, sensitivity, density, np.full(theta.size, white))
    rms2 = mean ** 2 + ripple ** 2 / 2
    expected = (mean ** 2 * flicker + rms2 * white) / (2 * (2 * math.pi * f) ** 2)
    assert result == pytest.approx(expected, rel=1e-9)


def test_pulsed_source_duty():
    print("a source on for 1 % of each cycle passes 1 % of its white and 0.01 % of its flicker")
    weight = np.zeros(100)
    weight[0] = 1.0
    white = 4e-22
    flicker = np.array([1e-18])
    result = noise.cyclostationary(weight, (flicker + white)[None, :].repeat(100, 0), np.full(100, white))
    assert result[0] == pytest.approx(1e-4 * flicker[0] + 1e-2 * white, rel=1e-9)


def test_two_stacks_add_in_power():
    print("two stacks on opposite edges of the ISF add in power, not cancel")
    weight = np.array([0.1, 1, 0.1, -0.1, -1, -0.1])
    up = np.array([1e-16, 1e-16, 1e-16, 0, 0, 0])[:, None]
    down = up[::-1]
    quiet = np.zeros(6)
    stacked = noise.cyclostationary(weight, np.array([up, down]), np.array([quiet, quiet]))
    assert stacked[0] == pytest.approx(8e-18, rel=1e-6)
    print("the stacks in the other order give the same")
    swapped = noise.cyclostationary(weight, np.array([down, up]), np.array([quiet, quiet]))
    assert swapped[0] == pytest.approx(8e-18, rel=1e-6)
    print("one stack alone gives half")
    alone = noise.cyclostationary(weight, up, quiet)
    assert alone[0] == pytest.approx(4e-18, rel=1e-6)
    print("the node's total current weighted whole cancels")
    summed = noise.cyclostationary(weight, up + down, quiet)
    assert abs(summed[0]) < 1e-30
    print("white levels that do not match the stacks fail")
    with pytest.raises(noise.NoiseError):
        noise.cyclostationary(weight, np.array([up, down]), np.array([quiet]))
    with pytest.raises(noise.NoiseError):
        noise.cyclostationary(weight[:5], up, quiet)


def test_fm_noise():
    print("control noise of 10 nV/rtHz on 1 GHz/V at 1 MHz")
    result = noise.fm_phase_noise(np.array([1e6]), 1e9, np.array([1e-16]))
    assert result[0] == pytest.approx(1e18 * 1e-16 / (2 * 1e12), rel=1e-9)


def test_spectrum_file_reads():
    print("reading a spectrum file")
    freq, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum.txt"))
    assert list(freq) == [1e4, 1e5, 1e6]
    assert density[0] == pytest.approx(4e-22)


def test_missing_spectrum_fails(tmp_path):
    print("a missing spectrum file must fail")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(tmp_path / "absent.txt"))


def test_garbled_spectrum_fails():
    print("a garbled spectrum file must fail")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(os.path.join(CASES, "noise_spectrum_garbled.txt"))


def test_wrong_columns_fail(tmp_path):
    print("a file with other columns must fail")
    path = tmp_path / "other.txt"
    path.write_text(" frequency inoise_spectrum\n1e4 1e-9\n1e5 1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(str(path))


def test_worst_in_both_orders():
    print("the worst divide is the largest jitter in either order")
    assert noise.worst({14: 1.2, 16: 2.5, 18: 1.9}) == 16
    assert noise.worst({18: 1.9, 16: 2.5, 14: 1.2}) == 16
    assert noise.worst({14: 3.0, 18: 1.0}) == 14
    assert noise.worst({18: 1.0, 14: 3.0}) == 14
    with pytest.raises(noise.NoiseError):
        noise.worst({})


def test_edge_timing_of_white_noise():
    print("white noise of 1e-16 V^2/Hz up to 10 GHz on an edge of 10 V/ns sampled at 250 MHz")
    freq = np.logspace(4, 10, 601)
    density = np.full_like(freq, 1e-16)
    f = np.array([1e6])
    timing = noise.edge_timing(f, freq, density, 1e10, 250e6)
    variance = 1e-16 * (1e10 - 1e4)
    assert timing[0] == pytest.approx(variance / 125e6 / 1e20, rel=1e-2)


def test_opened_cell():
    print("opening a cell exposes its internal node as a port")
    text = ".subckt inv vdd vss a y\nN1 m a vss vss nmos_lvt\nN2 y m vss vss nmos_lvt\n.ends\n"
    assert noise.opened(text, "inv", ("m",)).splitlines()[0] == ".subckt inv_open vdd vss a y m"
    with pytest.raises(noise.NoiseError):
        noise.opened(text, "inv", ("q",))


def test_isf_at_two_period_spacing():
    print("kicks two periods apart still give each step, with the budget's settle window")
    period = 250e-12
    free, kicked, kicks = synthetic_kicks([-1e-12, 0.5e-12, 2e-12], period, spacing=noise.KICK_SPACING)
    phases, steps = noise.isf_samples(free, kicked, kicks, period, charge=1e-15, settle=noise.ISF_SETTLE)
    radians = 2 * math.pi * 1e-12 / period / 1e-15
    assert steps == pytest.approx([radians, -0.5 * radians, -2 * radians], rel=1e-9)


def test_referral_by_node():
    print("two groups on nodes of 2 and -5 GHz/V with known densities give the known phase noise")
    f = np.array([1e6, 1e7])
    sensitivity = {"sum": -5e9, "vsn": 2e9}
    on_sum = np.array([1e-16, 4e-17])
    on_vsn = np.array([9e-16, 1e-16])
    total = (noise.frequency_noise(sensitivity, {"sum": on_sum})
             + noise.frequency_noise(sensitivity, {"vsn": on_vsn}))
    expected = 25e18 * on_sum + 4e18 * on_vsn
    assert total == pytest.approx(expected, rel=1e-12)
    assert noise.fm_phase_noise(f, 1.0, total) == pytest.approx(expected / (2 * f ** 2), rel=1e-12)
    swapped = (noise.frequency_noise(sensitivity, {"vsn": on_sum})
               + noise.frequency_noise(sensitivity, {"sum": on_vsn}))
    assert not np.allclose(swapped, expected, rtol=0.1)


def test_referral_of_correlated_nodes():
    print("one source that moves two nodes in step cancels through opposite sensitivities")
    sensitivity = {"vbn": 10e9, "vmid": -4e9}
    source = np.array([1e-16])
    on_vbn, on_vmid = source, 2.5 ** 2 * source
    difference = (1 - 2.5) ** 2 * source
    result = noise.frequency_noise(sensitivity, {"vbn": on_vbn, "vmid": on_vmid}, difference)
    assert result == pytest.approx((10e9 - 2.5 * 4e9) ** 2 * source, abs=1e-6)
    independent = noise.frequency_noise(sensitivity, {"vbn": on_vbn, "vmid": on_vmid}, on_vbn + on_vmid)
    assert independent == pytest.approx(100e18 * on_vbn + 16e18 * on_vmid, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.frequency_noise(sensitivity, {"vbn": on_vbn, "vmid": on_vmid})
    with pytest.raises(noise.NoiseError):
        noise.frequency_noise(sensitivity, {"vctrl": on_vbn})


def schedule_edges(slopes, period=250e-12, start=5e-9, alternation=0.0):
    """Rising edges of a ring whose frequency follows each node's offset at once, its
    periods alternately longer and shorter by the given time."""
    offsets, windows, stop = noise.sense_schedule(start, period)
    edges, time, base = [], 0.0, 1 / period
    while time < stop:
        shift = sum(slopes[node] * np.interp(time, *np.array(offsets[node] + [(stop, 0.0)]).T)
                    for node in noise.SENSED)
        time += 1 / (base + shift) + alternation * (-1) ** len(edges)
        edges.append(time)
    return np.array(edges), windows


def test_sensitivities_from_stepped_offsets():
    print("node sensitivities from a synthetic ring with known slopes, in both signs")
    slopes = {"sum": -30e9, "vsn": 12e9, "vbn": 15e9, "vmid": -3e9}
    edges, windows = schedule_edges(slopes)
    result = noise.sensitivities_from_edges(edges, windows)
    for node, slope in slopes.items():
        assert result[node] == pytest.approx(slope, rel=0.03), node
    print("the same with periods that alternate by 0.6 ps, as the prescaler makes them")
    edges, windows = schedule_edges(slopes, alternation=0.3e-12)
    result = noise.sensitivities_from_edges(edges, windows)
    for node, slope in slopes.items():
        assert result[node] == pytest.approx(slope, rel=0.03), node


def test_unsettled_or_missing_window_fails():
    print("a window without edges or with a drifting frequency must fail")
    edges, windows = schedule_edges({node: 1e9 for node in noise.SENSED})
    with pytest.raises(noise.NoiseError):
        noise.sensitivities_from_edges(edges[:len(edges) // 2], windows)
    drifting = edges.copy()
    node, begin, end = windows[2]
    inside = (drifting > begin) & (drifting <= end)
    drifting[inside] += np.cumsum(inside)[inside] ** 2 * 2e-13
    with pytest.raises(noise.NoiseError):
        noise.sensitivities_from_edges(drifting, windows)


BUFFER = """.subckt buf vdd vss in out t0
Nnot t0_b t0 vss vss nmos_lvt
Npnot t0_b t0 vdd vdd pmos_lvt
Nn1 x1 in vss vss nmos_lvt
Np1 x1 in vdd vdd pmos_lvt
Nleg x1 t0_b leg vss nmos_lvt
Ndrv leg in vss vss nmos_lvt
Nn2 x2 x1 vss vss nmos_lvt
Np2 x2 x1 vdd vdd pmos_lvt
Nn3 out x2 vss vss nmos_lvt
Np3 out x2 vdd vdd pmos_lvt
Cw1 x1 vss 1f
Cw2 leg vss 1f
.ends
"""


def test_clock_path_stages():
    print("the clock path of a small buffer is read stage by stage, legs and all")
    ports, rows, stages, static = noise.clock_path(BUFFER, "buf")
    assert [(node, output) for node, output, _ in stages] == [("in", "x1"), ("x1", "x2"), ("x2", "out")]
    assert {fields[0] for _, fields in stages[0][2]["rows"]} == {"Nn1", "Np1", "Nleg", "Ndrv"}
    assert len(static) == 1
    fixed, cells = noise.stage_cells(BUFFER, "buf", "bufs")
    assert fixed == ["t0"]
    first = cells[0][3]
    assert first.splitlines()[0] == ".subckt bufs1 vdd vss t0 in x1"
    assert "Nn2 x2 x1" in first and "Nn3" not in first and "Cw2 leg" in first
    with pytest.raises(noise.NoiseError):
        noise.clock_path(BUFFER.replace("Nn2 x2 x1", "Nn2 x2 x9").replace("Np2 x2 x1", "Np2 x2 x9"), "buf")


LADDER_BUFFER = """.subckt lbuf vdd vss in out t0 t1
Nnot t0_b t0 vss vss nmos_lvt
Npnot t0_b t0 vdd vdd pmos_lvt
Rleg t0_b ladder {200k*rscale}
Rscale ladder vss {100k*rscale}
Nselect line t1 ladder vss nmos_lvt
Nrest line t1 rest vdd pmos_lvt
Rrest rest vdd {50k*rscale}
Nn1 x1 in vss vss nmos_lvt
Np1 x1 in vdd vdd pmos_lvt
Nn2 x2 x1 vss vss nmos_lvt
Np2 x2 x1 vdd vdd pmos_lvt
Ncontrol leg line vdd vdd pmos_lvt
Nclock x2 x1 leg vdd pmos_lvt
Nn3 out x2 vss vss nmos_lvt
Np3 out x2 vdd vdd pmos_lvt
Cw1 ladder vss 1f
Cw2 leg vss 1f
Cfilter line vdd 6f
.ends
"""


def test_clock_path_keeps_the_ladder():
    print("a leg gated by a control line joins its stage, and every stage keeps the ladder")
    ports, rows, stages, static = noise.clock_path(LADDER_BUFFER, "lbuf")
    assert [(node, output) for node, output, _ in stages] == [("in", "x1"), ("x1", "x2"), ("x2", "out")]
    assert {fields[0] for _, fields in stages[1][2]["rows"]} == {"Nn2", "Np2", "Ncontrol", "Nclock"}
    assert stages[1][2]["gates"] == {"x1", "line"}
    fixed, cells = noise.stage_cells(LADDER_BUFFER, "lbuf", "lbufs")
    assert fixed == ["t0", "t1"]
    for _, _, _, subckt in cells:
        names = {line.split()[0] for line in subckt.splitlines()[1:-1]}
        assert {"Rleg", "Rscale", "Rrest", "Nselect", "Nrest", "Cw1", "Cfilter"} <= names
    print("a stage that no earlier stage drives breaks the chain, which fails")
    with pytest.raises(noise.NoiseError):
        noise.clock_path(LADDER_BUFFER.replace("Nn2 x2 x1", "Nn2 x2 x9").replace("Np2 x2 x1", "Np2 x2 x9")
                         .replace("Nclock x2 x1", "Nclock x2 x9"), "lbuf")


def test_sensed_gates():
    print("a node's gates move to node_x, except a diode's")
    cell = ".subckt r_open vdd vss a sum\nNd sum sum vdd vdd pmos_lvt\nNm y sum vdd vdd pmos_lvt\n.ends\n"
    lines = noise.sensed(cell, ("sum",)).splitlines()
    assert lines[0] == ".subckt r_open vdd vss a sum sum_x"
    assert lines[1].split()[2] == "sum" and lines[2].split()[2] == "sum_x"
    with pytest.raises(noise.NoiseError):
        noise.sensed(cell, ("sum", "vsn"))


def test_edge_slope_polarity():
    print("a ramp up over 100 ps and down over 50 ps gives each slope by its polarity")
    ramp = np.concatenate([np.linspace(0, 0.7, 101), np.linspace(0.7, 0, 51)])
    steps = np.arange(ramp.size) * 1e-12
    assert noise.edge_slope(steps, ramp, 0.35, True) == pytest.approx(0.7 / 100e-12, rel=1e-6)
    assert noise.edge_slope(steps, ramp, 0.35, False) == pytest.approx(0.7 / 50e-12, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.edge_slope(steps[:101], ramp[:101], 0.35, False)


def test_held_stage_of_a_detector_input():
    print("the inverter that drives refb is held alone, with refb's gates as its load")
    cell = """.subckt pfd vdd vss ref en refi
Np1 refb ref vdd vdd pmos_lvt
Nn1 refb ref vss vss nmos_lvt
Np2 refi refb vdd vdd pmos_lvt
Nn2 refi refb vss vss nmos_lvt
Nna x en refi vss nmos_lvt
Cw1 refb vss 1f
.ends
"""
    source, subckt = noise.held_stage(cell, "pfd", "refb", "pfd_refb")
    assert source == "ref"
    assert subckt.splitlines()[0] == ".subckt pfd_refb vdd vss ref refb"
    assert {line.split()[0] for line in subckt.splitlines()[1:-1]} == {"Np1", "Nn1", "Np2", "Nn2", "Cw1"}
    with pytest.raises(noise.NoiseError):
        noise.held_stage(cell, "pfd", "refi", "pfd_refi")


def test_held_point_spread():
    print("held points that spread by 1.5 pass, and one unsolved point fails in either place")
    assert noise.held_spread([2e-22, 3e-22, 2.5e-22, 2.2e-22], "o1") == pytest.approx(3 / 2.35, rel=1e-9)
    for white in ([2e-22, 3e-22, 1e-13, 2.2e-22], [1e-13, 3e-22, 2.5e-22, 2.2e-22]):
        with pytest.raises(noise.NoiseError):
            noise.held_spread(white, "o3")
    print("a missing or garbled set fails")
    for white in ([], [2e-22, float("nan")], [2e-22, 0.0, 3e-22]):
        with pytest.raises(noise.NoiseError):
            noise.held_spread(white, "o2")


def test_connected_lines_of_one_stage():
    print("each stage's deck keeps its own source, load and wire, and the shared nets join nothing")
    lines = ["Vref refsrc 0 0.32 ac 1", "Rref refsrc ref 50", "Cpad ref 0 5e-14",
             "Xpfd_refb vdd 0 ref refb pfd_refb",
             "Vz z 0 0.32 ac 1", "Xpresc vdd 0 z pout presc_stage", "xpl1 0 vdd pout pl1 INVx2_ASAP7_75t_L",
             "Vbuf1 bi1 0 0.34 ac 1", "Xoutbuf_s1 vdd 0 lo hi bi1 bo1 outbuf_s1", "Cpin bo1 0 20f"]
    assert noise.connected(lines, "refb") == lines[:4]
    assert noise.connected(lines, "pout") == lines[4:7]
    assert noise.connected(lines, "bo1") == lines[7:]
    print("a node that no line reaches fails")
    with pytest.raises(noise.NoiseError):
        noise.connected(lines, "fdiv")


def test_stage_lines_keep_the_draws_ahead():
    print("a stage held alone still draws after the other stages' devices ahead of it")
    budget = noise.Budget.__new__(noise.Budget)
    budget.draws = {}
    budget.draw_text = (".subckt inva a y\n"
                        "N1 y a 0 0 nmos_lvt delvtrand={agauss(0,vtsigma,1)}\n"
                        "N2 y a vdd vdd pmos_lvt delvtrand={agauss(0,vtsigma,1)}\n"
                        ".ends\n")
    circuits = ["Va a 0 0.3 ac 1", "Xa vdd 0 a ya inva", "Vb b 0 0.3 ac 1", "Xb vdd 0 b yb inva"]
    assert budget.stage_lines(circuits, "ya") == circuits[:2]
    source, sink, instance, stage = budget.stage_lines(circuits, "yb")
    assert (source, stage) == (circuits[2], circuits[3])
    assert sink.count("agauss") == 2
    assert instance.split()[-1] == sink.split()[1]
    print("the cell's draws are counted once and kept")
    assert budget.draws == {"inva": 2}


def test_copies_keep_the_cell_parameters():
    print("an opened cell, a held stage and the pump's ports keep the wire parameter apart from the ports")
    cell = """.subckt pfd vdd vss ref en refi wire=2
Np1 refb ref vdd vdd pmos_lvt
Nn1 refb ref vss vss nmos_lvt
Np2 refi refb vdd vdd pmos_lvt
Nn2 refi refb vss vss nmos_lvt
Cw1 refb vss {wire*cwire}
.ends
"""
    assert noise.opened(cell, "pfd", ("refb",)).splitlines()[0] == ".subckt pfd_open vdd vss ref en refi refb wire=2"
    _, subckt = noise.held_stage(cell, "pfd", "refb", "pfd_refb")
    assert subckt.splitlines()[0] == ".subckt pfd_refb vdd vss ref refb wire=2"
    assert "Cw1 refb vss {wire*cwire}" in subckt
    assert noise.stage_copy(cell, "pfd", ("refb",), ("ref", "refb")).splitlines()[0] == \
        ".subckt pfd_stage vdd vss ref refb wire=2"
    assert noise.devices(cell, "pfd")[0] == ["vdd", "vss", "ref", "en", "refi"]


RING = """.subckt ring_open vdd vss o1 o3 c1
Np1 o1 o3 a1 vdd pmos_lvt l=40n nfin=4
Nn1 o1 o3 c1 vss nmos_lvt l=40n nfin=3
Ncn1 vss o1 vss vss nmos_lvt l=40n nfin=8
Cb10 o1 m10 14f
.ends
"""


def test_split_stacks():
    print("each stage node's pull-up and pull-down stacks move to ports of their own")
    lines = noise.split_stacks(RING, ("o1",), "ring_split").splitlines()
    assert lines[0] == ".subckt ring_split vdd vss o1 o3 c1 o1_pu o1_pd"
    assert lines[1].split()[:2] == ["Np1", "o1_pu"] and lines[2].split()[:2] == ["Nn1", "o1_pd"]
    assert lines[3].split()[1] == "vss" and lines[4] == "Cb10 o1 m10 14f"
    print("a node without both stacks fails")
    with pytest.raises(noise.NoiseError):
        noise.split_stacks(RING.replace("Nn1 o1", "Nn1 o2"), ("o1",), "ring_split")
    with pytest.raises(noise.NoiseError):
        noise.split_stacks(RING, ("o1", "o3"), "ring_split")


def test_gate_load_of_another_cell():
    print("the devices that a cell's input gates load a node, their other nets kept apart")
    cell = ".subckt presc vdd vss ck pout\nNp5 b1 ck vdd vdd pmos_lvt nfin=1\nNn4 b1 a1 n4 vss nmos_lvt nfin=2\n.ends\n"
    assert noise.gate_load(cell, "presc", "ck", "tap", "p") == ["Np5_p p_b1 tap vdd vdd pmos_lvt nfin=1"]
    with pytest.raises(noise.NoiseError):
        noise.gate_load(cell, "presc", "pout", "tap", "p")


def test_held_stage_with_side_inputs():
    print("a flip-flop's evaluate stage is held with its side inputs as ports after its node")
    cell = """.subckt pfd vdd vss refi rst
Np9 yu xu vdd vdd pmos_lvt
Nn8 yu xu nu vss nmos_lvt
Nn9 nu refi vss vss nmos_lvt
Np11 yu qu vdd vdd pmos_lvt
Np24 qu yu vdd vdd pmos_lvt
Nn20 qu yu vss vss nmos_lvt
.ends
"""
    source, subckt = noise.held_stage(cell, "pfd", "yu", "pfd_yu", ("xu", "qu"))
    assert source == "refi"
    assert subckt.splitlines()[0] == ".subckt pfd_yu vdd vss refi yu xu qu"
    assert {line.split()[0] for line in subckt.splitlines()[1:-1]} == {"Np9", "Nn8", "Nn9", "Np11", "Np24", "Nn20"}
    print("the load inverter's output stays off the held side input qu")
    assert "Np24 qu_load yu vdd vdd pmos_lvt" in subckt and "Np11 yu qu vdd vdd pmos_lvt" in subckt
    print("without the side inputs the stage has three inputs and fails, and a side it lacks fails")
    with pytest.raises(noise.NoiseError):
        noise.held_stage(cell, "pfd", "yu", "pfd_yu")
    with pytest.raises(noise.NoiseError):
        noise.held_stage(cell, "pfd", "yu", "pfd_yu", ("xu", "qu", "rst"))


def test_trim_nets():
    print("trim codes 255, 256 and 511 give the buffer's bit levels, t0 first")
    ports = [f"t{bit}" for bit in range(9)]
    assert noise.trim_nets(ports, 255) == ["hi"] * 8 + ["lo"]
    assert noise.trim_nets(ports, 256) == ["lo"] * 8 + ["hi"]
    assert noise.trim_nets(ports, 511) == ["hi"] * 9
    assert noise.trim_nets(list(reversed(ports)), 1) == ["lo"] * 8 + ["hi"]
    print("a code out of range or a port that is not a bit fails")
    for code in (-1, 512):
        with pytest.raises(noise.NoiseError):
            noise.trim_nets(ports, code)
    with pytest.raises(noise.NoiseError):
        noise.trim_nets(ports + ["en"], 3)


def test_node_shunts_leave_the_low_pass_alone():
    print("every node of a deck and of its cells takes a shunt, none on the low-pass or its lines")
    cells = """.subckt ring_open vdd vss a b
N1 b a n1 vss nmos_lvt nfin=1
N2 n1 a vss vss nmos_lvt nfin=1
.ends
.subckt bfilt vdd vss x y
R1 x m 1
N3 m x vss vss nmos_lvt
.ends
"""
    lines = ["Xr vdd 0 vbnf o1 ring_open", "Xf vdd 0 vbn vbnf bfilt", "Vc vcs 0 0.4", "R3 vcs vctrl 1k",
             "Ikick 0 o1 pwl(0 0)", ".ic v(o1)=0"]
    shunts = noise.node_shunts(lines, cells, {"vbn", "vbnf"})
    assert [line.split()[1] for line in shunts] == ["o1", "vcs", "vctrl", "xr.n1"]
    assert all(line.split()[3] == "1e+09" for line in shunts)
    print("a noise deck's shunts can be silent")
    assert all(line.endswith(" noisy=0") for line in noise.node_shunts(lines, cells, {"vbn", "vbnf"}, noisy=False))


def test_held_points_of_a_run():
    print("reading the operating points that the held-point run printed")
    with open(os.path.join(CASES, "ring_held_log.txt")) as handle:
        log = handle.read()
    points = noise.held_points(log, 2)
    assert points[0]["o1"] == pytest.approx(0.25353) and points[1]["o1"] == pytest.approx(0.02073)
    assert points[0]["xr.a1"] != points[1]["xr.a1"]
    print("branch currents and internal device nodes are left out")
    assert not any("#" in node for point in points for node in point)
    print("the nodeset starts every node of a point at its voltage")
    line = noise.nodeset(points[1])
    assert line.startswith(".nodeset ") and "v(o1)=0.02073" in line and line.count("v(") == len(points[1])
    print("a point left out, a point that printed nothing and a garbled log fail")
    with pytest.raises(noise.NoiseError):
        noise.held_points(log, 3)
    with pytest.raises(noise.NoiseError):
        noise.held_points(log.replace("HELD POINT 0", "HELD POINT 2"), 2)
    with open(os.path.join(CASES, "ring_held_garbled.txt")) as handle:
        with pytest.raises(noise.NoiseError):
            noise.held_points(handle.read(), 2)
    with pytest.raises(noise.NoiseError):
        noise.nodeset({})
