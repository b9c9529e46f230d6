"""ngspice runs of the synthesizer's decks."""

import glob
import os
import re
import resource
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK_ROOT, "asap7/models/osdi/bsimcmg.osdi")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
DONE = "SIMULATION DONE"
WIDTH = re.compile(r"\s[Ww]=\S+")
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


STALL = re.compile(r"Timestep too small; time = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
PAUSE = re.compile(r"^doAnalyses: [^\n]*\n\s*(?:tran )?simulation interrupted$", re.MULTILINE)


class SimError(RuntimeError):
    pass


def corners():
    with open(os.path.join(ROOT, "signoff/pll.limits.toml"), "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


SEED_LINE = re.compile(r"^\s*\.options?\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)


def run_seed():
    """The run's mismatch seed.

    Under signoff SIGNOFF_SEED is empty for a run that samples nothing, and the header's
    .option seed line then holds the seed that every device draws from. Outside signoff
    the seed is SIGNOFF_SEED, or 1.
    """
    value = os.environ.get("SIGNOFF_SEED", "").strip()
    if value:
        if not value.isdigit():
            raise SimError(f"SIGNOFF_SEED = {value!r} is not a whole number")
        return int(value)
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        with open(header) as handle:
            seeds = SEED_LINE.findall(handle.read())
        if len(seeds) != 1:
            raise SimError(f"{header} has no single .option seed line")
        return int(seeds[0])
    return 1


def seed_list(text, error=ValueError):
    """Seeds of a list such as '1-5' or '1,3,7-9', raising error on anything else."""
    seeds = []
    for part in text.split(","):
        first, dash, last = part.strip().partition("-")
        last = last if dash else first
        if not (first.isdigit() and last.isdigit()) or int(last) < int(first):
            raise error(f"cannot read seeds {text!r}")
        seeds += range(int(first), int(last) + 1)
    return seeds


def seeded_header(header, seed, workdir):
    """A copy of a header whose mismatch seed is the given one.

    Every device draws its delvtrand with agauss at parse time, seeded by the header's
    .option seed line, so a mismatch loop runs each seed from its own copy.
    """
    with open(header) as handle:
        text = handle.read()
    if len(SEED_LINE.findall(text)) != 1:
        raise SimError(f"{header} has no single .option seed line")
    path = os.path.join(workdir, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(SEED_LINE.sub(f".option seed={seed}", text))
    return path


def corner_params(name=None):
    """Supply, temperature and params of a corner, from the environment under signoff."""
    name = name or corner_name()
    if "SIGNOFF_HEADER" in os.environ:
        params = {key[8:].lower(): float(value) for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_") and key[8:].lower() in
                  ("rscale", "cscale", "cwire", "vtsigma", "mmseeds", "vdd", "temp")}
        return params
    corner = corners()[name]
    params = dict(corner["params"])
    params["vdd"] = corner["vdd"]
    params["temp"] = corner["temp"]
    return params


def header_text(name):
    corner = corners()[name]
    lines = [f"* {name}",
             f".include {os.path.join(PDK_ROOT, 'asap7/models/ngspice', MODELS[corner['process']])}",
             f".option seed={run_seed()}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


# cells whose wire load is a parameter, doubled by default in place of a layout
WIRE_CELLS = ("pfd", "cp")
WIRE_LOADS = ("1", "2")


def wire_load():
    """The detector's and pump's wire load that WIRE_LOAD asks for, or None for the cells' default.

    The variable serves runs outside sign-off at the single load (WIRE_LOAD=1). Sign-off
    runs the cells' own default, so the variable is refused there.
    """
    value = os.environ.get("WIRE_LOAD", "").strip()
    if not value:
        return None
    if "SIGNOFF_HEADER" in os.environ or "SIGNOFF_NETLIST" in os.environ:
        raise SimError("WIRE_LOAD is set under sign-off, which runs the cells' own wire load")
    if value not in WIRE_LOADS:
        raise SimError(f"WIRE_LOAD = {value!r} is not one of {', '.join(WIRE_LOADS)}")
    return int(value)


def load_tag():
    """Suffix of a bench's build folder for a run at a wire load other than the default."""
    load = wire_load()
    return "" if load is None else f"_wire{load}"


def wire_note():
    """The detector's and pump's wire load of the run, as the benches print it."""
    load = wire_load()
    return "detector and pump at their cells' own wire load" if load is None \
        else f"detector and pump at {load} x cwire of wire load (WIRE_LOAD)"


def set_wire_load(text, load):
    """A netlist whose detector and pump default to the given wire load (times cwire)."""
    for cell in WIRE_CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
            continue
        pattern = re.compile(rf"^(\.subckt\s+{cell}\s[^\n]*\swire=)\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{load}", text)
        if count != 1:
            raise SimError(f"cell {cell} has no single wire parameter on its .subckt line")
    return text


def netlist_text(cells=None):
    """The project's own cells, concatenated, at the wire load that WIRE_LOAD asks for."""
    paths = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")))
    text = []
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        if cells is None or name in cells:
            with open(path) as handle:
                text.append(handle.read())
    text = "\n".join(text)
    load = wire_load()
    return text if load is None else set_wire_load(text, load)


def setup(workdir, name=None):
    """Header and netlist for a run: signoff's under signoff, else built from the corner table."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {OSDI}\n")
    if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    name = name or corner_name()
    header = os.path.join(workdir, "header.spice")
    netlist = os.path.join(workdir, "cells.spice")
    with open(header, "w") as handle:
        handle.write(header_text(name))
    with open(netlist, "w") as handle:
        handle.write(netlist_text())
    return header, netlist


def run(deck, workdir, name):
    """Run one deck in batch mode and return its log; raise SimError on any failure.

    The deck's control block must echo SIMULATION DONE as its last step, because
    ngspice can abort a BSIM-CMG run with exit code 0. No run is limited by its time: a
    deck's length is set by its stop time and maximum step, and under sign-off the
    bench's own time-out applies.
    """
    path = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exit {result.returncode}, see {log}")
    # A transient paused by stop when reports the pause through doAnalyses, with the last
    # message left over from a rejected step or with "pause requested", and then says that
    # it was interrupted, which ngspice says for a pause only.
    checked = PAUSE.sub("", text)
    for bad in ("Timestep too small", "simulation(s) aborted", "doAnalyses:", "Error:",
                "error:", "Could not find", "unknown subckt", "Unknown model"):
        if bad in checked:
            raise SimError(f"{name}: '{bad}' in {log}")
    if DONE not in text:
        raise SimError(f"{name}: run did not finish, see {log}")
    return text


def stall_time(log):
    """Simulated time in s of a log's first "timestep too small", or None if none gives a time."""
    times = STALL.findall(log)
    return float(times[0]) if times else None


def run_finer(deck_for, settings, workdir, name, describe=str):
    """Run deck_for(setting) at the first setting, and at the next one each time BSIM-CMG
    stalls with "Timestep too small"; return the setting that ran and what deck_for gave.

    deck_for gives the deck's text first, then anything the caller needs along with it.
    Any other failure, or a stall at the last setting, is raised.
    """
    settings = list(settings)
    for index, setting in enumerate(settings):
        built = deck_for(setting)
        try:
            run(built[0], workdir, name)
            return setting, built
        except SimError:
            log = os.path.join(workdir, name + ".log")
            with open(log) as handle:
                text = handle.read()
            if "Timestep too small" not in text or index == len(settings) - 1:
                raise

            # keep the stalled run's log beside the one that follows
            kept = os.path.join(workdir, f"{name}_stalled{index}.log")
            os.replace(log, kept)
            when = stall_time(text)
            at = "at an unstated time" if when is None else f"at {when * 1e9:.4f} ns"
            print(f"{name}: stalled {at} with {describe(setting)}, see {kept}; repeating at "
                  f"{describe(settings[index + 1])}", flush=True)
    raise SimError(f"{name}: no setting to run at")


def measures(log):
    """Values of 'name = number' lines of a log; failed measures are left out."""
    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


KIT_CELLS = os.path.join(PDK_ROOT, "asap7/netlist/asap7sc7p5t_28_L.sp")


def kit_cell(name, path=KIT_CELLS):
    """A kit cell's extracted subcircuit with the ones it calls, devices renamed for OSDI.

    The kit's cells write transistors as M devices, but the BSIM-CMG model is an OSDI
    device, which ngspice only binds to instances whose names start with N, and the
    OSDI model takes its width from nfin and has no W parameter.
    """
    blocks = {}
    current = None
    with open(path) as handle:
        for line in handle:
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
                blocks[current] = [line]
            elif current is not None:
                blocks[current].append(line)
                if lower.startswith(".ends"):
                    current = None
    if name not in blocks:
        raise SimError(f"kit cell {name} not found in {path}")
    wanted = [name] + [block for block in blocks if block.startswith(f"PM_{name}%")]
    text = []
    for block in wanted:
        for line in blocks[block]:
            if line[:1] in "Mm":
                line = "N" + WIDTH.sub("", line[1:])
            text.append(line)
    return "".join(text)


def main(argv):
    """Run a design-aid deck: python3 -m pll.spice DECK [--corner tt] [--dir DIR]."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    base = os.path.splitext(os.path.basename(args.deck))[0]
    workdir = args.dir or os.path.join(ROOT, "build", "aid", f"{base}_{args.corner}{load_tag()}")
    header, netlist = setup(workdir, args.corner)
    with open(args.deck) as handle:
        body = handle.read()
    title, _, rest = body.partition("\n")
    deck = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    print(f"running {args.deck} at {args.corner}, seed {run_seed()}, {wire_note()}, in {workdir}", flush=True)
    log = run(deck, workdir, base)
    for key, value in measures(log).items():
        print(f"{key} = {value:g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
