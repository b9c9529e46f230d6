"""Open-loop runs of the ring oscillator with its bias and next stages."""

import os
import re
from concurrent.futures import ThreadPoolExecutor

from pll import spice

EDGES = (4, 8)
STOP = 2.7
# start the ring from the tapped stage node pulled low
KICK = "xr.o3"
START_PREFIXES = ("xb", "xr")
NODE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

DECK = """* Ring band run
.include {header}
.include {netlist}
{extra}
Vdd vdd 0 {{vdd}}
Vrg vddr 0 {{vdd}}
Xb vdd 0 vdd vbn vbp vmid bias
{vctrl_source}
R3 vcs vctrl {{18.9k*rscale}}
C3 vctrl 0 {{0.11p*cscale}}
{bits}
Xr vddr 0 vctrl vmid vbn vbp r0 r1 b0 b1 b2 b3 b4 ck ring
{loads}
{start}
* shunt every node with 1 Gohm so that the operating point converges at ff, where the
* prescaler's dynamic nodes float, and relax reltol, because at -40 C a 2 ps step fails
* on vbn at the default (the frequency moves by under 0.01 %)
.options rshunt=1e9 reltol=2e-3
.control
set num_threads=1
{analysis}
echo SIMULATION DONE
.endc
.end
"""

LOADS = """Xpresc vdd 0 ck 0 pout presc
Xbuf vdd 0 ck out 0 0 0 0 0 0 0 0 vdd outbuf
Xpin out 0 vdd pin BUFx16f_ASAP7_75t_L
Cpin out 0 20f"""

# The operating point does not converge when the chain of inverters after the ring sits
# at its trip points. The balance run leaves the loads out, and every band run holds the
# bias and ring nodes at its voltages with .ic, the tapped node at vss, while its own
# operating point is found. Avoid uic here, because the devices' internal nodes then
# start at zero and the decoupled bias takes tens of ns to recover.
BALANCE = """.nodeset v(vbn)=0.37 v(vbp)=0.29 v(vmid)=0.4 v(xb.st)=0 v(xb.enb)=0 v(xb.sx)={vdd}"""

OPERATING_POINT = """op
let iunit_a = @n.xb.nn1[ids]
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vmid_v = v(vmid)
print iunit_a vbn_v vbp_v vmid_v
print all"""

TRANSIENT = """tran {step} {stop}n 0 {step}
meas tran t_first when v(ck)={half} rise={first}
meas tran t_last when v(ck)={half} rise={last}
meas tran ck_high max v(ck) from=t_first to=t_last
meas tran ck_low min v(ck) from=t_first to=t_last
meas tran ring_a avg i(Vrg) from=t_first to=t_last
let freq_ghz = {periods}/(t_last - t_first)/1e9
let ring_mw = -ring_a*{vdd}*1e3
print freq_ghz ring_mw"""


def bit_sources(code, range_code, vdd):
    lines = [f"Vr{bit} r{bit} 0 {vdd * ((range_code >> bit) & 1)}" for bit in range(2)]
    lines += [f"Vb{bit} b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    return "\n".join(lines)


def node_voltages(log):
    """Node voltages of an operating point printed with 'print all'."""
    nodes = {}
    for line in log.splitlines():
        match = NODE.match(line)
        if match and "#" not in match.group(1):
            name = match.group(1).lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            nodes[name] = float(match.group(2))
    for supply in ("vdd", "vddr", "0"):
        nodes.pop(supply, None)
    return {name: value for name, value in nodes.items()
            if name.split(".")[0] in START_PREFIXES or name in ("vbn", "vbp", "vmid")}


class Bench:
    def __init__(self, workdir):
        self.workdir = workdir
        self.header, self.netlist = spice.setup(workdir)
        self.vdd = spice.corner_params()["vdd"]
        self.kit = os.path.join(workdir, "kit_cells.spice")
        with open(self.kit, "w") as handle:
            handle.write(spice.kit_cell("BUFx16f_ASAP7_75t_L"))
        self.extra = f".include {self.kit}"
        self.check_cells()

    def check_cells(self):
        with open(self.netlist) as handle:
            text = handle.read().lower()
        for cell in ("bias", "ring", "presc", "outbuf"):
            if f".subckt {cell} " not in text:
                raise spice.SimError(f"cell {cell} is not in the netlist")

    def run(self, name, code, range_code, vctrl, stop=STOP, step="2p"):
        """One transient with vctrl driven from a DC source through R3."""
        first, last = EDGES
        start = dict(self.nodes, vctrl=vctrl, vcs=vctrl)
        start[KICK] = 0.0
        start = " ".join(f"v({node})={value:.5f}" for node, value in start.items())
        deck = DECK.format(header=self.header, netlist=self.netlist, extra=self.extra,
                           vctrl_source=f"Vc vcs 0 {vctrl:.5f}",
                           bits=bit_sources(code, range_code, self.vdd), loads=LOADS,
                           start=f".ic {start}",
                           analysis=TRANSIENT.format(stop=stop, step=step, half=self.vdd / 2, first=first,
                                                     last=last, periods=last - first,
                                                     vdd=self.vdd), vdd=self.vdd)
        try:
            log = spice.run(deck, self.workdir, name)
        except spice.SimError:
            with open(os.path.join(self.workdir, name + ".log")) as handle:
                text = handle.read()
            values = spice.measures(text)

            # rerun a slow band once over a longer time
            if "t_first" in values and "t_last" not in values and stop == STOP:
                return self.run(name + "_long", code, range_code, vctrl, 2 * STOP, step)

            # rerun once at a 1 ps step, which the models need at ff in some bands
            if "Timestep too small" in text and step == "2p":
                return self.run(name + "_fine", code, range_code, vctrl, stop, "1p")
            raise
        values = spice.measures(log)

        for key in ("t_first", "t_last", "ck_high", "ck_low", "freq_ghz", "ring_mw"):
            if key not in values:
                raise spice.SimError(f"{name}: measure {key} is missing, the ring may not oscillate")
        swing = values["ck_high"] - values["ck_low"]
        if swing < 0.8 * self.vdd:
            raise spice.SimError(f"{name}: ck swings only {swing:.3f} V")
        print(f"{name}: {values['freq_ghz']:.4f} GHz", flush=True)
        return values

    def balance(self):
        """Bias voltages, vmid and Iunit at this corner, from the operating point."""
        deck = DECK.format(header=self.header, netlist=self.netlist, extra=self.extra,
                           vctrl_source="Vc vcs 0 0.4", bits=bit_sources(16, 1, self.vdd),
                           loads="", start=BALANCE.format(vdd=self.vdd),
                           analysis=OPERATING_POINT, vdd=self.vdd)
        log = spice.run(deck, self.workdir, "balance")
        values = spice.measures(log)
        self.nodes = node_voltages(log)
        if KICK not in self.nodes:
            raise spice.SimError(f"balance: node {KICK} is missing from the operating point")
        for key in ("iunit_a", "vbn_v", "vbp_v", "vmid_v"):
            if key not in values:
                raise spice.SimError(f"balance: measure {key} is missing")
        self.bias = {node: values[f"{node}_v"] for node in ("vbn", "vbp", "vmid")}
        self.iunit = values["iunit_a"]
        print(f"vmid = {self.bias['vmid']:.4f} V, Iunit = {self.iunit * 1e6:.3f} uA", flush=True)
        return self.bias["vmid"]

    def many(self, jobs):
        """Runs two at a time, in order; the first failure cancels the rest."""
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            try:
                return [future.result() for future in futures]
            except Exception:
                for future in futures:
                    future.cancel()
                raise
