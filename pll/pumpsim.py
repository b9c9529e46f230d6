"""Pump current runs of the transistor charge pump."""

import os
import time

from pll import drive, spice

# The pump sees one up pulse and one down pulse into a held output. The balance amplifier
# sets the pmos source while both switches steer to idle, so the currents are read early in
# each pulse, before the amplifier slews the pmos gate, and against the idle current before it.
UP_START = 1.0e-9
DOWN_START = 2.0e-9
PULSE = 0.5e-9
READ = (0.1e-9, 0.35e-9)
BASE = (0.4e-9, 0.9e-9)
STOP = 2.8e-9

# bias nodes start near their typical values, so the bias takes its working state
NODESET = ".nodeset v(vbn)=0.33 v(vmid)=0.4"

DECK = """* Pump current
.include {header}
.include {netlist}
.include {kit}

* supplies and bias
Vdd vdd 0 {{vdd}}
Vpump vddp 0 {{vdd}}
{bias_en}
Xb vdd 0 bias_en vbn vbp vmid bias

* steering waves
{waves}

{cases}

{nodeset}
{guesses}

* Shunt every node with 1 GOhm, because the operating point failed at ff with cpout
* 0.447 V against 0.449 V (model bench, seed 1). The deck has no bias low-pass, and the
* shunt moves the pump currents by under 0.01 %.
.options rshunt=1e9
.control
set num_threads=1
tran 2p {stop} 0 2p
{measures}
echo SIMULATION DONE
.endc
.end
"""

CASE = """* case {index}: cpout {cpout_v:.3f} V, range {range_code}, gain {gain_code}
{levels}
Vout{index} out{index} 0 {cpout_v:.4f}
Xcp{index} vddp 0 up upb dn dnb vbn r0_{index} r1_{index} g0_{index} g1_{index} g2_{index} g3_{index} preset presetb preset vmid out{index} out{index} cp"""

MEASURE = """meas tran base{index} avg i(Vout{index}) from={base_from:.4g} to={base_to:.4g}
meas tran up{index} avg i(Vout{index}) from={up_from:.4g} to={up_to:.4g}
meas tran down{index} avg i(Vout{index}) from={down_from:.4g} to={down_to:.4g}"""


def levels(pairs, vdd):
    """Static code levels from kit inverters, because a tie cell's gate node stalls the
    first time point at ff."""
    lines = []
    for net, high in pairs:
        lines += drive.wave(net, f"dc {vdd if high else 0}")
    return lines


def waveform(start, width, high, vdd):
    """A pwl pulse of 30 ps edges, high or low during the pulse."""
    edge = 30e-12
    low_level, high_level = (0.0, vdd) if high else (vdd, 0.0)
    points = [(0.0, low_level), (start, low_level), (start + edge, high_level),
              (start + width, high_level), (start + width + edge, low_level)]
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def deck_text(header, netlist, kit, vdd, cases):
    # up and down pulses, each inverted twice by the kit driver
    waves = []
    waves += drive.wave("up", waveform(UP_START, PULSE, True, vdd))
    waves += drive.wave("upb", waveform(UP_START, PULSE, False, vdd))
    waves += drive.wave("dn", waveform(DOWN_START, PULSE, True, vdd))
    waves += drive.wave("dnb", waveform(DOWN_START, PULSE, False, vdd))
    waves += levels([("preset", False), ("presetb", True)], vdd)

    # one pump instance for each case
    blocks = []
    measures = []
    guesses = []
    for index, (cpout_v, range_code, gain_code) in enumerate(cases):
        pairs = [(f"r{bit}_{index}", bit_value) for bit, bit_value in enumerate(drive.bits(range_code, 2))]
        pairs += [(f"g{bit}_{index}", bit_value) for bit, bit_value in enumerate(drive.bits(gain_code, 4))]
        blocks.append(CASE.format(index=index, cpout_v=cpout_v, range_code=range_code,
                                  gain_code=gain_code, levels="\n".join(levels(pairs, vdd))))
        guesses.append(f".nodeset v(xcp{index}.idle)={cpout_v:.4f} v(xcp{index}.pgate)={vdd - 0.35:.3f}")
        measures.append(MEASURE.format(index=index, base_from=BASE[0], base_to=BASE[1],
                                       up_from=UP_START + READ[0], up_to=UP_START + READ[1],
                                       down_from=DOWN_START + READ[0], down_to=DOWN_START + READ[1]))
    return DECK.format(header=header, netlist=netlist, kit=kit,
                       bias_en="\n".join(levels([("bias_en", True)], vdd)), waves="\n".join(waves),
                       cases="\n\n".join(blocks), nodeset=NODESET, stop=STOP,
                       guesses="\n".join(guesses),
                       measures="\n".join(measures))


def pump_currents(header, netlist, workdir, cases, name="pump_current"):
    """Up and down currents in A of each (cpout_v, range_code, gain_code) case, from one run."""
    os.makedirs(workdir, exist_ok=True)
    vdd = spice.corner_params()["vdd"]
    kit = os.path.join(workdir, "drive_cells.spice")
    with open(kit, "w") as handle:
        handle.write(drive.kit_text())
    for cpout_v, range_code, gain_code in cases:
        if not 0 <= range_code <= 3 or not 0 <= gain_code <= 15:
            raise ValueError(f"range {range_code} or gain {gain_code} out of range")
    log = spice.run(deck_text(header, netlist, kit, vdd, cases), workdir, name)
    values = spice.measures(log)
    results = []
    for index in range(len(cases)):
        keys = (f"base{index}", f"up{index}", f"down{index}")
        missing = [key for key in keys if key not in values]
        if missing:
            raise spice.SimError(f"{name}: measures {', '.join(missing)} missing")
        base, up, down = (values[key] for key in keys)
        results.append((up - base, base - down))
    return results


def pump_current(header, netlist, workdir, cpout_v, range_code, gain_code):
    """Up and down currents in A of the transistor pump at one output voltage and code."""
    start = time.process_time()
    children = os.times()
    (result,) = pump_currents(header, netlist, workdir, [(cpout_v, range_code, gain_code)])
    after = os.times()
    cost = time.process_time() - start + (after.children_user - children.children_user)
    print(f"pump_current at {cpout_v:.3f} V, range {range_code}, gain {gain_code}: "
          f"up {result[0] * 1e6:.2f} uA, down {result[1] * 1e6:.2f} uA, {cost:.1f} CPU s", flush=True)
    return result
