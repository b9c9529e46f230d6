"""Logic inputs of the analog benches, driven by kit cells."""

# A source tied straight to gates leaves their tunnelling current as its branch current,
# an unknown that BSIM-CMG may not converge, so every logic input of a bench comes from a
# kit cell: a tie cell for a static level, and two inverters behind 1 kOhm for a waveform.

from pll import spice

TIE_HIGH = "TIEHIx1_ASAP7_75t_L"
TIE_LOW = "TIELOx1_ASAP7_75t_L"
INVERTER = "INVx1_ASAP7_75t_L"
DRIVER = "INVx2_ASAP7_75t_L"
CELLS = (TIE_HIGH, TIE_LOW, INVERTER, DRIVER)


def kit_text(extra=()):
    """Subcircuits of the driver cells and of any further kit cells named."""
    return "".join(spice.kit_cell(name) for name in (*CELLS, *extra))


def level(net, high, vdd="vdd", vss="0"):
    """A static logic level on net from a tie cell."""
    cell = TIE_HIGH if high else TIE_LOW
    return [f"xtie_{net} {vss} {vdd} {net} {cell}"]


def levels(pairs, vdd="vdd", vss="0"):
    lines = []
    for net, high in pairs:
        lines += level(net, high, vdd, vss)
    return lines


def wave(net, shape, vdd="vdd", vss="0"):
    """A logic waveform on net: a source shape (pwl or pulse) through two kit inverters."""
    return [f"vsrc_{net} {net}_src {vss} {shape}",
            f"rsrc_{net} {net}_src {net}_a 1k",
            f"xinv_{net} {vss} {vdd} {net}_a {net}_b {INVERTER}",
            f"xdrv_{net} {vss} {vdd} {net}_b {net} {DRIVER}"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]
