"""Open-loop runs of the ring oscillator with its bias and next stages."""

import os
import re
from concurrent.futures import ThreadPoolExecutor

from pll import behave, drive, spice

EDGES = (2, 5)
STOP = 2.0
STEP = "4p"
# steps of the reruns after "timestep too small", in order
STEPS = ("4p", "2p", "1p")
FINER = dict(zip(STEPS, STEPS[1:]))
# First step of a run by corner. At ff BSIM-CMG stalled at 4 ps on the first edges of ck in
# 54 of the 71 ring runs of the sign-off run (seed 1), and each stall cost about two thirds
# of the 2 ps run that followed it, so ff starts at 2 ps. No run stalled at tt or ss.
FIRST_STEPS = {"tt": "4p", "ss": "4p", "ff": "2p"}
# start the ring from the tapped stage node pulled low
KICK = "xr.o3"
START_PREFIXES = ("xb", "xf", "xr")
# bias lines at the ring, after the low-pass
FILTERED = ("vbnf", "vmidf")
# Nodes that follow the band and range codes. The op of each run finds them, because the
# balance point holds them at band 16 and range 1, and a bank switch's gate then takes about
# a nanosecond to reach its own level through the 1-fin bit inverter.
CODED = re.compile(r"^xr\.(n\d|h\d|m\d\d|s0|s1|sum|tail|vsn)$")
# saved vectors of a band run
SAVED = "v(ck) i(vrg) @n.xr.npd[ids]"
# a resistor of the ring's bias low-pass, written {value*rscale}
LOW_PASS_RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
LOW_PASS_VALUE = re.compile(r"^\{([0-9.]+(?:e[-+]?[0-9]+)?)(meg|k)?\*rscale\}$", re.IGNORECASE)
LOW_PASS_SUFFIX = {None: 1.0, "k": 1e3, "meg": 1e6}
# Load cells whose internal nodes take an explicit shunt. At -40 C the prescaler's dynamic
# nodes and the buffer's switched-off trim legs float, and the loaded operating point
# failed at ff and at ss, -40 C without one. None of them is on a bias line.
LOAD_INSTANCES = (("xpresc", "presc"), ("xbuf", "outbuf"))
LOAD_SHUNT_OHMS = 1e9
# The balance point's ring sits at its metastable point, which failed to solve at ss and
# -40 C without a shunt. Its internal nodes take their own resistors there, its ports none.
RING_INSTANCE = (("xr", "ring"),)
# terminals by device letter
TERMINALS = {"n": 4, "c": 2, "r": 2}
# concurrent runs of Bench.many, one where the machine is shared
JOBS = int(os.environ.get("RING_JOBS", "2"))
NODE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

DECK = """* Ring band run
.include {header}
.include {netlist}
{extra}
Vdd vdd 0 {{vdd}}
Vrg vddr 0 {{vdd}}
{ties}
Xb vdd 0 hi vbn vbp vmid bias
{vctrl_source}
R3 vcs vctrl {{18.9k*rscale}}
C3 vctrl 0 {{0.11p*cscale}}
Xr vddr 0 vctrl vmidf vbnf vbp {bits} ck ring
{loads}
Xf vdd 0 lo hi lo vbn vmid vbnf vmidf bfilt
{start}
* Leave out a global shunt, because it also loads the devices' internal drain nodes on the
* filtered lines and drops millivolts across the low-pass. Keep abstol at 0.1 nA, far below
* the bias's branch currents of microamperes.
.options abstol=1e-10
.control
set num_threads=1
{analysis}
echo SIMULATION DONE
.endc
.end
"""

# Load the prescaler's output with two kit inverters in place of the swallow counter's 21
# clock fins. Left open, its edges run on its own driver's drain capacitance alone, and
# Newton fails within them at any step, which ngspice blames on whichever bias node it
# checks first.
LOADS = """Xpresc vdd 0 ck lo pout presc
xclk1 0 vdd pout pl1 INVx2_ASAP7_75t_L
xclk2 0 vdd pout pl2 INVx2_ASAP7_75t_L
Xbuf vdd 0 ck out lo lo lo lo lo lo lo lo hi outbuf
Cpin out 0 20f"""

# The noise budget's ring runs load the tap with the buffer's input stage, its trim
# inverters and the gates of its second stage, in place of the whole buffer. The rest of the
# buffer was 30 % of an impulse-sensitivity run's CPU and moved the ring by 4 ppm (tt, N = 14).
# The band runs keep the whole buffer, because at 4 ps the cut stalled 63 of the ring bench's
# 71 runs at tt.
TAP_BUFFER = "outbuf_input"
TAP_LOADS = LOADS.replace("hi outbuf\n", f"hi {TAP_BUFFER}\n")

# The serializer pin's kit buffer loads the output buffer, not the ring, and its extracted
# netlist costs a third of a run's time, so the ring bench leaves it out (the ring moves by
# under 0.01 % at tt).
PIN = "Xpin out 0 vdd pin BUFx16f_ASAP7_75t_L"

# The operating point does not converge when the chain of inverters after the ring sits
# at its trip points. The balance run leaves the loads out, and every band run holds the
# bias and ring nodes at its voltages with .ic, the tapped node at vss, while its own
# operating point is found. Avoid uic here, because the devices' internal nodes then
# start at zero and the decoupled bias takes tens of ns to recover.
BALANCE = """.nodeset v(vbn)=0.33 v(vbnf)=0.33 v(vbp)=0.26 v(vmid)=0.43 v(vmidf)=0.43 v(xb.enb)=0 v(xb.vd)=0.12 v(xb.vr)=0.31 v(xb.g2)=0.05"""

OPERATING_POINT = """op
let iunit_a = @n.xb.nn1[ids]
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vmid_v = v(vmid)
let vbnf_v = v(vbnf)
let vmidf_v = v(vmidf)
print iunit_a vbn_v vbp_v vmid_v vbnf_v vmidf_v
print all"""

# Keep the print step far below the maximum step, because a 4 ps print step gave "timestep
# too small" on the ring's first edges.
TRANSIENT = """save {saved}
tran 0.1p {stop}n 0 {step}
meas tran t_first when v(ck)={half} rise={first}
meas tran t_last when v(ck)={half} rise={last}
meas tran ck_high max v(ck) from=t_first to=t_last
meas tran ck_low min v(ck) from=t_first to=t_last
meas tran ring_a avg i(Vrg) from=t_first to=t_last
meas tran sum_a avg @n.xr.npd[ids] from=t_first to=t_last
let freq_ghz = {periods}/(t_last - t_first)/1e9
let ring_mw = -ring_a*{vdd}*1e3
let isum_ua = abs(sum_a)*1e6
print freq_ghz ring_mw isum_ua"""


def first_step(corner):
    """Maximum step of a ring run's first try at a corner."""
    if corner not in FIRST_STEPS:
        raise spice.SimError(f"no first ring step for corner {corner}")
    return FIRST_STEPS[corner]


def bit_nets(code, range_code):
    """Nets of the range and band bits, r0 r1 b0 to b4, on the tie cells' outputs."""
    bits = drive.bits(range_code, 2) + drive.bits(code, 5)
    return " ".join("hi" if bit else "lo" for bit in bits)


TIES = "\n".join(drive.levels([("hi", True), ("lo", False)]))


def low_pass_ohms(netlist_text, rscale):
    """Resistance from vbn to vbnf and from vmid to vmidf in the cell bfilt, at a corner's rscale."""
    cell = behave.subcircuits(netlist_text).get("bfilt")
    if cell is None:
        raise spice.SimError("cell bfilt is not in the netlist")
    found = {}
    for first, second, value in LOW_PASS_RESISTOR.findall(cell):
        for line in ("vbn", "vmid"):
            if {first.lower(), second.lower()} != {line, line + "f"}:
                continue
            match = LOW_PASS_VALUE.match(value)
            if not match:
                raise spice.SimError(f"bfilt: resistor value {value} on {line} is not {{number*rscale}}")
            if line in found:
                raise spice.SimError(f"bfilt: more than one resistor from {line} to {line}f")
            suffix = match.group(2).lower() if match.group(2) else None
            found[line] = float(match.group(1)) * LOW_PASS_SUFFIX[suffix] * rscale
    for line in ("vbn", "vmid"):
        if line not in found:
            raise spice.SimError(f"bfilt: no resistor from {line} to {line}f")
    return found


def low_pass_drops(bias, resistance):
    """Drop from each bias line to its filtered line, and the current that it drives through the resistor."""
    drops, currents = {}, {}
    for line in ("vbn", "vmid"):
        if line not in bias or line + "f" not in bias:
            raise spice.SimError(f"no level for {line} or {line}f")
        if not resistance.get(line, 0) > 0:
            raise spice.SimError(f"no low-pass resistance on {line}")
        drops[line] = bias[line] - bias[line + "f"]
        currents[line] = drops[line] / resistance[line]
    return drops, currents


def load_shunts(netlist_text, instances=LOAD_INSTANCES, allow_empty=False):
    """A 1 GOhm resistor to ground on every internal node of the listed instances' cells.

    A cell with no internal node fails, unless allow_empty, where it adds nothing.
    """
    bodies = behave.subcircuits(netlist_text)
    lines = []
    for instance, cell in instances:
        if cell not in bodies:
            raise spice.SimError(f"cell {cell} is not in the netlist")
        header, _, body = bodies[cell].partition("\n")
        ports = {port.lower() for port in header.split()}
        nodes = []
        for line in body.splitlines():
            fields = line.split()
            if not fields or fields[0][0].lower() not in TERMINALS:
                continue
            for node in fields[1:1 + TERMINALS[fields[0][0].lower()]]:
                node = node.lower()
                if node not in ports and node != "0" and node not in nodes:
                    nodes.append(node)
        if not nodes and not allow_empty:
            raise spice.SimError(f"cell {cell} has no internal node")
        lines += [f"Rshunt_{instance}_{node} {instance}.{node} 0 {LOAD_SHUNT_OHMS:g}" for node in nodes]
    return "\n".join(lines)


def input_stage(text, cell, port, name):
    """A copy of a cell with the stage gated by port, the groups that drive the stage's other
    gates, the devices gated by the stage's nets and the wire loads on the nets they touch.

    Every device left out stands in its place as a resistor that makes its draws, so that
    each kept device and every device after the cell draw what they draw with the whole cell.
    """
    bodies = behave.subcircuits(text)
    if cell not in bodies:
        raise spice.SimError(f"cell {cell} is not in the netlist")
    header, _, body = bodies[cell].partition("\n")
    ports = [field for field in header.split() if "=" not in field]
    params = [field for field in header.split() if "=" in field]
    lines = [line for line in body.splitlines() if line.split() and line.split()[0][0] in "NnCcRr+"]
    if any(line.lstrip().startswith("+") for line in lines):
        raise spice.SimError(f"cell {cell} has a continued line")
    rows = [(line, line.split()) for line in lines]
    transistors = [(line, fields) for line, fields in rows if fields[0][0] in "Nn"]

    # group the transistors by the nets their channels join, ports apart
    rails = {"vdd", "vss", *ports}
    groups = []
    for line, fields in transistors:
        nets = {fields[1], fields[3]} - rails
        joined = [group for group in groups if group["nets"] & nets]
        merged = {"nets": set(nets), "lines": {line}}
        for group in joined:
            merged["nets"] |= group["nets"]
            merged["lines"] |= group["lines"]
            groups.remove(group)
        groups.append(merged)
    gates = {line: fields[2] for line, fields in transistors}

    # keep the stage, the drivers of its other gates and the next stage's gates
    first = [group for group in groups if any(gates[line] == port for line in group["lines"])]
    if not first:
        raise spice.SimError(f"cell {cell}: no device is gated by {port}")
    kept = set().union(*(group["lines"] for group in first))
    stage_nets = set().union(*(group["nets"] for group in first))
    inputs = {gates[line] for line in kept} - {port}
    for group in groups:
        if group["nets"] & inputs:
            kept |= group["lines"]
    kept |= {line for line, fields in transistors if fields[2] in stage_nets}
    nets = {net for line, fields in transistors if line in kept for net in fields[1:4]}

    # copy, with a sink resistor for each draw of a device left out
    copy = []
    for line, fields in rows:
        if line in kept or (fields[0][0] in "Cc" and fields[1] in nets):
            copy.append(line)
        elif fields[0][0] in "NnRr":
            draws = len(behave.RANDOM_CALL.findall(line))
            copy += [f"Rdraw_{fields[0]}_{index} sink vss {{1e12 + 0*agauss(0,vtsigma,1)}}" for index in range(draws)]
    return f".subckt {name} {' '.join(ports + params)}\n" + "\n".join(copy) + "\n.ends\n"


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
            if name.split(".")[0] in START_PREFIXES or name in ("vbn", "vbp", "vmid") + FILTERED}


class Bench:
    def __init__(self, workdir):
        self.workdir = workdir
        self.header, self.netlist = spice.setup(workdir)
        self.vdd = spice.corner_params()["vdd"]
        self.kit = os.path.join(workdir, "kit_cells.spice")
        with open(self.kit, "w") as handle:
            handle.write(drive.kit_text(("BUFx16f_ASAP7_75t_L",)))
        self.extra = f".include {self.kit}"
        self.check_cells()
        with open(self.netlist) as handle:
            text = handle.read()
        self.shunts = load_shunts(text)
        self.ring_shunts = load_shunts(text, RING_INSTANCE)

    def check_cells(self):
        with open(self.netlist) as handle:
            text = handle.read().lower()
        for cell in ("bias", "ring", "presc", "outbuf"):
            if f".subckt {cell} " not in text:
                raise spice.SimError(f"cell {cell} is not in the netlist")

    def run(self, name, code, range_code, vctrl, stop=STOP, step=STEP, pin=True):
        """One transient with vctrl driven from a DC source through R3.

        pin=False leaves the serializer pin's kit buffer off the output buffer.
        """
        first, last = EDGES
        start = {node: value for node, value in self.nodes.items() if not CODED.match(node)}
        start.update(vctrl=vctrl, vcs=vctrl)
        start[KICK] = 0.0
        start = " ".join(f"v({node})={value:.5f}" for node, value in start.items())
        deck = DECK.format(header=self.header, netlist=self.netlist, extra=self.extra,
                           ties=TIES, vctrl_source=f"Vc vcs 0 {vctrl:.5f}",
                           bits=bit_nets(code, range_code),
                           loads=LOADS + "\n" + self.shunts + ("\n" + PIN if pin else ""),
                           start=f".ic {start}",
                           analysis=TRANSIENT.format(saved=SAVED, stop=stop, step=step, half=self.vdd / 2, first=first,
                                                     last=last, periods=last - first,
                                                     vdd=self.vdd), vdd=self.vdd)
        try:
            log = spice.run(deck, self.workdir, name)
        except spice.SimError:
            with open(os.path.join(self.workdir, name + ".log")) as handle:
                text = handle.read()
            values = spice.measures(text)

            # rerun at a finer step, which ff needs on the first edge of ck in some bands
            if "Timestep too small" in text:
                if step in FINER:
                    return self.run(f"{name}_{FINER[step]}", code, range_code, vctrl, stop,
                                    FINER[step], pin)
                raise

            # rerun a slow band once over a longer time
            if "t_first" in values and "t_last" not in values and not name.endswith("_long"):
                return self.run(name + "_long", code, range_code, vctrl, max(2 * stop, STOP), step,
                                pin)
            raise
        values = spice.measures(log)

        for key in ("t_first", "t_last", "ck_high", "ck_low", "freq_ghz", "ring_mw", "isum_ua"):
            if key not in values:
                raise spice.SimError(f"{name}: measure {key} is missing, the ring may not oscillate")
        swing = values["ck_high"] - values["ck_low"]
        if swing < 0.8 * self.vdd:
            raise spice.SimError(f"{name}: ck swings only {swing:.3f} V")
        print(f"{name}: {values['freq_ghz']:.4f} GHz", flush=True)
        values["step"] = step
        return values

    def balance(self):
        """Bias voltages, vmid and Iunit at this corner, from the operating point."""
        deck = DECK.format(header=self.header, netlist=self.netlist, extra=self.extra,
                           ties=TIES, vctrl_source="Vc vcs 0 0.4", bits=bit_nets(16, 1),
                           loads=self.ring_shunts, start=BALANCE.format(vdd=self.vdd),
                           analysis=OPERATING_POINT, vdd=self.vdd)
        log = spice.run(deck, self.workdir, "balance")
        values = spice.measures(log)
        self.nodes = node_voltages(log)
        if KICK not in self.nodes:
            raise spice.SimError(f"balance: node {KICK} is missing from the operating point")
        for key in ("iunit_a", "vbn_v", "vbp_v", "vmid_v", "vbnf_v", "vmidf_v"):
            if key not in values:
                raise spice.SimError(f"balance: measure {key} is missing")
        self.bias = {node: values[f"{node}_v"] for node in ("vbn", "vbp", "vmid", "vbnf", "vmidf")}
        self.iunit = values["iunit_a"]
        # print the drop across each low-pass resistor and the current it carries
        with open(self.netlist) as handle:
            resistance = low_pass_ohms(handle.read(), spice.corner_params()["rscale"])
        drops, currents = low_pass_drops(self.bias, resistance)
        print(f"vmid = {self.bias['vmid']:.4f} V, Iunit = {self.iunit * 1e6:.3f} uA, drop across the low-pass "
              f"{drops['vbn'] * 1e3:.4f} mV on vbn and {drops['vmid'] * 1e3:.4f} mV on vmid "
              f"({currents['vbn'] * 1e12:.1f} and {currents['vmid'] * 1e12:.1f} pA)", flush=True)
        return self.bias["vmid"]

    def many(self, jobs):
        """Runs JOBS at a time, in order; the first failure cancels the rest."""
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            try:
                return [future.result() for future in futures]
            except Exception:
                for future in futures:
                    future.cancel()
                raise
