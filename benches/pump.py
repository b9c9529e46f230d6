"""Pump bench: zero-charge phase offset of the detector and pump on the loop filter."""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from pll import drive, pumpmeas, spice  # noqa: E402

VOLTAGES = (0.30, 0.40, 0.50)
# Run the cycles at 1.2 ns instead of the reference's 4 ns to save CPU time. The pump and its
# amplifier settle within that, and at tt the offsets agree with 4 ns cycles within 0.4 ps.
PERIOD = 1.2e-9
FIRST_EDGE = 0.7e-9
# feedback skew of the cycles: aligned, late, early
SKEWS = (0.0, 40e-12, -40e-12)
# the kit driver delays the feedback by about this much, so its source leads by it
DRIVER_DELAY = 18e-12
EDGE = 30e-12
# charge windows, one period around each reference edge, tiled so that no charge falls between
WINDOW = (0.3e-9, 0.9e-9)
RELEASE = 0.3e-9
# range code as calibration picks it at each corner, and the gain code at midscale
RANGE_CODE = {"tt": 1, "ss": 2, "ff": 1}
GAIN_CODE = 8
# Hold the maximum step at 2 ps, because at 4 ps the offset at 0.40 V moves by about 2 ps.
STEP = "2p"

NODESET = """.nodeset v(vbn)=0.33 v(vmid)=0.4
* Shunt every node with 1 Gohm so that the operating point converges with the detector's
* dynamic nodes, and go from Newton straight to source stepping, because gmin stepping fails
* at ff for seed 2. A 100 Mohm shunt converges too but moves the offset by up to 2.4 ps.
.options rshunt=1e9 reltol=2e-3 gminsteps=0"""

DECK = """* Pump bench, seed {seed}
.include {header}
.include {netlist}
.include {kit}

* supplies and bias
Vdd vdd 0 {{vdd}}
Vdet vddd 0 {{vdd}}
Vpump vddp 0 {{vdd}}
* tie cells, each with 1 fF of routing
{levels}
Xb vdd 0 bias_en vbn vbp vmid bias

* feedback and detector enable from kit inverters
{feedback}

{cases}

{initial}
{nodeset}
.control
set num_threads=1
tran 1p {stop} 0 {step}
{measures}
echo SIMULATION DONE
.endc
.end
"""

# One detector, pump and filter for each output voltage. The reference of each comes
# through its own 50 ohm source onto 50 fF of pad. Zero-volt sources between the pump
# and the filter read the charge.
CASE = """* output at {volts:.2f} V
Vref{index} refsrc{index} 0 {reference}
Rref{index} refsrc{index} ref{index} 50
Cpad{index} ref{index} 0 {{50f*cscale}}
Xpfd{index} vddd 0 ref{index} fb en up{index} upb{index} dn{index} dnb{index} ok{index} pfd
Xcp{index} vddp 0 up{index} upb{index} dn{index} dnb{index} vbn r0 r1 g0 g1 g2 g3 preset presetb preset vmid pump{index} pumpc2{index} cp
Vsense{index} pump{index} out{index} 0
Vsensec2{index} pumpc2{index} c2{index} 0
Xlpf{index} 0 out{index} c2{index} vctrl{index} lpf
Xok{index} 0 vddd ok{index} okb{index} INVx1_ASAP7_75t_L"""

CYCLE_MEASURES = """meas tran tref{index}_{cycle} when v(ref{index})={half} rise={rise}
meas tran tfb{index}_{cycle} when v(fb)={half} rise={rise}
meas tran q{index}_{cycle} integ isum{index} from={start} to={stop}"""

OVERLAP_MEASURES = """meas tran tur{index} when v(up{index})={half} rise=1
meas tran tuf{index} when v(up{index})={half} fall=1
meas tran tdr{index} when v(dn{index})={half} rise=1
meas tran tdf{index} when v(dn{index})={half} fall=1"""


def pwl_pulses(edges, vdd):
    width = PERIOD / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + width, vdd), (edge + width + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck(header, netlist, kit, seed, corner, vdd):
    edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(SKEWS))]
    stop = edges[-1] + WINDOW[1]

    # logic levels: bias on, preset open, range and gain codes
    range_code = RANGE_CODE[corner]
    levels = [("bias_en", True), ("preset", False), ("presetb", True)]
    levels += [(f"r{bit}", value) for bit, value in enumerate(drive.bits(range_code, 2))]
    levels += [(f"g{bit}", value) for bit, value in enumerate(drive.bits(GAIN_CODE, 4))]
    level_lines = drive.levels(levels)
    level_lines += [f"Cwire_{net} {net} 0 1f" for net, _ in levels]

    # feedback edges at the cycle skews
    feedback_edges = [edge + skew - DRIVER_DELAY for edge, skew in zip(edges, SKEWS)]
    feedback = drive.wave("fb", pwl_pulses(feedback_edges, vdd))

    # The detector leaves reset before the first edge, as the logic releases it after the
    # preset, and the operating point is found with it in reset, because at ff it does not
    # converge with the flip-flops' dynamic nodes free.
    feedback += drive.wave("en", f"pwl(0 0 {RELEASE:.4g} 0 {RELEASE + EDGE:.4g} {vdd})")

    # cases, their start voltages and measures
    cases, initial, guesses, measures = [], [], [], []
    half = vdd / 2
    for index, volts in enumerate(VOLTAGES):
        cases.append(CASE.format(index=index, volts=volts, reference=pwl_pulses(edges, vdd)))
        initial.append(f"v(out{index})={volts} v(c2{index})={volts} v(vctrl{index})={volts}")
        guesses.append(f"v(xcp{index}.idle)={volts} v(xcp{index}.pgate)={vdd - 0.35:.3f} "
                       f"v(xcp{index}.bufmirror)={vdd} v(xcp{index}.bufbias)=0")
        measures.append(f"let isum{index} = i(Vsense{index}) + i(Vsensec2{index})")
        for cycle, edge in enumerate(edges):
            measures.append(CYCLE_MEASURES.format(index=index, cycle=cycle, half=half, rise=cycle + 1,
                                                  start=f"{edge - WINDOW[0]:.6g}",
                                                  stop=f"{edge + WINDOW[1]:.6g}"))
        measures.append(OVERLAP_MEASURES.format(index=index, half=half))
    return DECK.format(seed=seed, header=header, netlist=netlist, kit=kit,
                       levels="\n".join(level_lines), feedback="\n".join(feedback),
                       cases="\n\n".join(cases), initial=".ic " + " ".join(initial),
                       nodeset=NODESET + "\n.nodeset " + " ".join(guesses), step=STEP,
                       stop=f"{stop:.6g}", measures="\n".join(measures))


def evaluate(values, seed):
    """Offset, pump currents and overlap of each case of one seed's run."""
    results = []
    for index, volts in enumerate(VOLTAGES):
        points = []
        for cycle in range(len(SKEWS)):
            keys = (f"tref{index}_{cycle}", f"tfb{index}_{cycle}", f"q{index}_{cycle}")
            missing = [key for key in keys if key not in values]
            if missing:
                raise spice.SimError(f"seed {seed}: measures {', '.join(missing)} missing")
            points.append((values[keys[1]] - values[keys[0]], values[keys[2]]))
        aligned, late, early = points
        keys = [f"{name}{index}" for name in ("tur", "tuf", "tdr", "tdf")]
        missing = [key for key in keys if key not in values]
        if missing:
            raise spice.SimError(f"seed {seed}: measures {', '.join(missing)} missing")
        results.append({
            "seed": seed,
            "volts": volts,
            "offset": pumpmeas.zero_charge_offset(points),
            "iup": pumpmeas.slope_current(aligned, late),
            "idn": pumpmeas.slope_current(early, aligned),
            "overlap": pumpmeas.overlap(*(values[key] for key in keys)),
        })
    return results


def main():
    start = time.process_time()
    children = os.times()
    corner = spice.corner_name()
    params = spice.corner_params()
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(spice.ROOT, "build", "pump", f"bench_{corner}{spice.load_tag()}")
    header, netlist = spice.setup(workdir)
    with open(netlist) as handle:
        text = handle.read().lower()
    for cell in ("bias", "pfd", "cp", "lpf"):
        if f".subckt {cell} " not in text:
            raise spice.SimError(f"cell {cell} is not in the netlist")
    kit = os.path.join(workdir, "drive_cells.spice")
    with open(kit, "w") as handle:
        handle.write(drive.kit_text())

    # run each seed from its own header
    base = spice.run_seed()
    seeds = [base + k for k in range(int(params["mmseeds"]))]
    print(f"pump bench at {corner}, range {RANGE_CODE[corner]}, gain {GAIN_CODE}, seeds {seeds}, "
          f"{spice.wire_note()}", flush=True)
    results = []
    for seed in seeds:
        seeded = spice.seeded_header(header, seed, workdir)
        log = spice.run(deck(seeded, netlist, kit, seed, corner, params["vdd"]), workdir, f"pump_seed{seed}")
        for case in evaluate(spice.measures(log), seed):
            results.append(case)
            print(f"seed {seed} cpout {case['volts']:.2f} V: offset {case['offset'] * 1e12:+.2f} ps, "
                  f"up {case['iup'] * 1e6:.2f} uA, down {case['idn'] * 1e6:.2f} uA, "
                  f"overlap {case['overlap'] * 1e12:.1f} ps", flush=True)

    # worst offset, currents at 0.40 V, overlap
    middle = [case for case in results if case["volts"] == 0.40]
    offset = pumpmeas.worst(case["offset"] for case in results)
    after = os.times()
    cpu = time.process_time() - start + (after.children_user - children.children_user) \
        + (after.children_system - children.children_system)
    print(f"seed = {base}")
    print(f"seeds = {len(seeds)}")
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"offset_signed_ps = {offset * 1e12:.3f}")
    print(f"icp_up_ua = {sum(case['iup'] for case in middle) / len(middle) * 1e6:.3f}")
    print(f"icp_dn_ua = {sum(case['idn'] for case in middle) / len(middle) * 1e6:.3f}")
    print(f"icp_ratio_max = {max(case['iup'] / case['idn'] for case in results):.4f}")
    print(f"icp_ratio_min = {min(case['iup'] / case['idn'] for case in results):.4f}")
    print(f"overlap_max_ps = {max(case['overlap'] for case in results) * 1e12:.2f}")
    print(f"overlap_min_ps = {min(case['overlap'] for case in results) * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
