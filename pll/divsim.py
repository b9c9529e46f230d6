"""Transient runs of the feedback divider with its core loads."""

import os

from pll import divmeas, drive, spice

P = 7
# A noiseless run repeats the same counter states every period once settled, so two
# judged periods show a systematic miscount as well as ten would.
PERIODS = 2
EDGE = 20e-12
# Ramp the supply, because from uic a supply step stalls BSIM-CMG on the kit cells' nodes
RAMP = 0.1e-9
RELEASE = 0.3e-9
STEPS_PER_CYCLE = 50
# The detector's fb input is one inverter of two fins a side, and this kit inverter has
# the same fins, so it loads fdiv like the pfd cell at a tenth of the devices.
DETECTOR_INPUT = "INVxp67_ASAP7_75t_L"
# The output buffer's input loads ck in the core. A capacitor of 0.8 fF gives this driver
# the ck edges that the buffer cell itself gives (6.95 ps rising, 20 to 80 %, and 6.0 ps
# falling against 5.1 ps, at tt), at half the devices of a run with the cell.
BUFFER_INPUT = 0.8e-15
CELLS = ("presc", "swallow")


class Case:
    def __init__(self, tag, frequency, divide):
        if not 2 * P <= divide <= 2 * P + 4:
            raise divmeas.DividerError(f"divide {divide} is outside {2 * P} to {2 * P + 4}")
        self.tag = tag
        self.frequency = frequency
        self.divide = divide

    def stop(self):
        """Reset, the partial first period and the judged periods, with a few spare cycles."""
        return RELEASE + ((PERIODS + 2) * self.divide + 6) / self.frequency

    def lines(self, vdd):
        tag, period = self.tag, 1 / self.frequency
        swallow = [("one" if bit else "zero") for bit in drive.bits(self.divide - 2 * P, 3)]
        shape = f"pulse(0 {vdd} 0 {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.5g} {period:.5g})"
        lines = [f"* {self.frequency / 1e9:.4f} GHz, N = {self.divide}"]

        # ring tap stand-in, two kit inverters behind 1 kOhm
        lines += drive.wave(f"ck{tag}", shape)

        # divider as in the core
        lines += [f"xpresc{tag} vdd 0 ck{tag} mc{tag} pout{tag} presc",
                  f"xswallow{tag} vdd 0 pout{tag} rstb {' '.join(swallow)} mc{tag} fdiv{tag} swallow"]

        # output buffer input on ck, detector input with its fanout on fdiv
        lines += [f"cbuf{tag} ck{tag} 0 {BUFFER_INPUT:.3g}",
                  f"xfb{tag} 0 vdd fdiv{tag} fbb{tag} {DETECTOR_INPUT}",
                  f"xfbi{tag} 0 vdd fbb{tag} fbi{tag} {drive.INVERTER}"]

        # core wire load
        lines += [f"cw{net}{tag} {net}{tag} 0 {{cwire}}" for net in ("ck", "mc", "pout", "fdiv")]
        return lines

    def vectors(self):
        return [f"ck{self.tag}", f"pout{self.tag}", f"fdiv{self.tag}"]


def check_cells(netlist):
    with open(netlist) as handle:
        text = handle.read().lower()
    for cell in CELLS:
        if f".subckt {cell} " not in text:
            raise spice.SimError(f"cell {cell} is not in the netlist")


def kit_file(workdir):
    path = os.path.join(workdir, "divider_kit.spice")
    with open(path, "w") as handle:
        handle.write(drive.kit_text((DETECTOR_INPUT,)))
    return path


def deck(header, netlist, kit, cases, vdd, data, steps=STEPS_PER_CYCLE):
    top = max(case.frequency for case in cases)
    step = 1 / (steps * top)
    stop = max(case.stop() for case in cases)
    vectors = [vector for case in cases for vector in case.vectors()]
    lines = ["* Divider run", f".include {header}", f".include {netlist}", f".include {kit}",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd})"]

    # levels and reset release, the levels from kit inverters, because the tie-high cell's
    # internal gate node stalls BSIM-CMG at ff once it drives the S inputs
    lines += drive.wave("one", f"dc {vdd}") + drive.wave("zero", "dc 0")
    lines += drive.wave("rstb", f"pwl(0 0 {RELEASE:.4g} 0 {RELEASE + EDGE:.4g} {vdd})")
    for case in cases:
        lines += case.lines(vdd)

    # start from uic, because the dynamic TSPC nodes defeat the operating point, and shunt
    # every node with 1 Gohm, because the kit cells' gate nodes otherwise stall BSIM-CMG
    # (a dynamic node of 0.2 fF loses under 0.1 % in a cycle)
    lines += [".options method=trap reltol=2e-3 rshunt=1e9",
              ".save " + " ".join(f"v({vector})" for vector in vectors),
              ".control", "set num_threads=1",
              f"tran {step:.4g} {stop:.5g} 0 {step:.4g} uic",
              "set wr_singlescale",
              f"wrdata {data} " + " ".join(f"v({vector})" for vector in vectors),
              "echo SIMULATION DONE", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def run(header, netlist, workdir, cases, name, vdd, steps=STEPS_PER_CYCLE):
    """One deck holding every case side by side; per-case counts, miscounts and delay.

    steps is the first try's steps a cycle, doubled at each rerun after a stall.
    """
    check_cells(netlist)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {spice.OSDI}\n")
    kit = kit_file(workdir)
    data = name + ".txt"

    # repeat at a finer step when BSIM-CMG stalls, as it does at ff on some cases
    _, (_, vectors) = spice.run_finer(lambda count: deck(header, netlist, kit, cases, vdd, data, count),
                                      (steps, 2 * steps, 4 * steps), workdir, name,
                                      lambda count: f"{count} steps a cycle")
    time, columns = divmeas.read_columns(os.path.join(workdir, data), vectors)
    results = {}
    for case in cases:
        edges = {vector: divmeas.rising_edges(time, columns[vector], vdd, vector)
                 for vector in case.vectors()}
        clock, middle, output = (edges[vector] for vector in case.vectors())
        counts = divmeas.period_counts(clock, output)
        result = {"counts": counts, "miscounts": divmeas.miscounts(counts, case.divide, PERIODS)}
        try:
            result["delay_s"] = divmeas.divider_delay(clock, middle, output[1:])
        except divmeas.DividerError:
            result["delay_s"] = None
        results[case.tag] = result
    return results


def divider_delay(header, netlist, workdir, frequency=4e9, divide=16, corner=None):
    """Input clock edge to the fdiv rising edge that it causes, in seconds.

    The divider runs alone with its core loads. The netlist must hold presc and swallow. Raises SimError or DividerError when the run fails or miscounts.
    """
    os.makedirs(workdir, exist_ok=True)
    vdd = spice.corner_params(corner)["vdd"]
    case = Case("d", frequency, divide)
    result = run(header, netlist, workdir, [case], "divider_delay", vdd)["d"]
    if result["miscounts"]:
        raise divmeas.DividerError(f"divider miscounts at {frequency / 1e9:g} GHz, N = {divide}: "
                                   f"{result['counts']}")
    if result["delay_s"] is None:
        raise divmeas.DividerError("no fdiv edge could be traced to its clock edge")
    return result["delay_s"]
