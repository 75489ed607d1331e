"""Hdl21 netlists of the kh_lp flip-flops."""

import hdl21 as h
import sky130_hdl21 as sky130
from hdl21.prefix import MILLI

from . import catalogue, sizes

DEVICES = {
    "pfet": sky130.primitives.PMOS_1p8V_HIGH,
    "nfet": sky130.primitives.NMOS_1p8V_STD,
}

# device sizes by family and drive, (PMOS, NMOS): a width in um, or a (width, length) pair in um.
# The TG cell is sized for sleep leakage (doc/sizing.rst): each PMOS that can sleep with its gate high
# and a drain low takes a size of low off current from the leakage sweep, 1.0/0.18 where the
# template's contact rows allow it and 0.42/0.18 at and beside the split clock gates, whose PMOS
# poly contacts need a 0.42 um diffusion; the NMOS are 0.42/0.15, the size that leaks least at ss
# of those 0.15 um long. Then sized for timing (doc/sizing.rst, section Timing closure of the TG
# cell): the D input inverter's 1.0/0.25 PMOS and 0.18 um NMOS and the master pass gate's 0.18 um
# NMOS slow a late D into master for the race and hold rows; the slave pass gate, the left gate of
# its jogged pair, takes a 0.84 um PMOS for the rising Q edge, which also halves the off current
# of that gate with both terminals low while CLK is low; the clkp PMOS is 1.0/0.15, which closes the
# master sooner and gives back the width of the longer data_b gate, and leaks more only while CLK
# is low, in states that stay under the worst one.
WIDTHS = {
    "tg": {
        1: {
            "clkb": ((1.0, 0.18), 0.42),
            "clkp": (1.0, 0.42),
            "data_b": ((1.0, 0.25), (0.42, 0.18)),
            "master_pass": ((0.42, 0.18), (0.42, 0.18)),
            "master_fb_in": ((0.42, 0.18), 0.42),
            "master_fb_clk": ((0.42, 0.18), 0.42),
            "master_b": ((1.0, 0.18), 0.42),
            "slave_pass": ((0.84, 0.18), 0.42),
            "slave_fb_in": ((0.42, 0.18), 0.42),
            "slave_fb_clk": ((0.42, 0.18), 0.42),
            "slave_b": ((1.0, 0.18), 0.42),
            "q": ((1.0, 0.18), 0.42),
        },
    },
    # The C2MOS cell (doc/sizing.rst): the PMOS that sleep beside a low node take 0.18 um lengths from
    # the sweep, 0.42/0.18 at the hold inverters' split clock gates; the slave's forward clocked
    # inverter takes a 0.84 um PMOS stack for the rising Q edge, which the jog lets its clock gate have,
    # and the output NMOS 0.52 um for the falling one; every other NMOS is 0.42/0.15.
    "c2mos": {
        1: {
            "clkb": ((0.75, 0.18), 0.42),
            "clkp": ((1.0, 0.18), 0.42),
            "master_pass": (0.42, 0.42),
            "master_hold_in": (0.42, 0.42),
            "master_hold_clk": ((0.42, 0.18), 0.42),
            "master_b": ((0.42, 0.18), 0.42),
            "slave_pass": (0.84, 0.42),
            "slave_hold_in": (0.42, 0.42),
            "slave_hold_clk": ((0.42, 0.18), 0.42),
            "slave_b": ((1.0, 0.18), 0.42),
            "q": ((0.84, 0.18), 0.52),
        },
    },
}
# The clear cell takes the TG cell's method (doc/sizing.rst). The D input inverter's 0.84/0.25 PMOS
# and 0.18 um NMOS slow the D path for the race and hold rows, the slave pass gate, the left gate of
# its jogged pair, takes a 0.84 um PMOS for the rising Q edge, and the clocked NAND's 1.0 um RESET_B
# PMOS forces master high within a short RESET_B pulse while CLK is high.
WIDTHS["tg_reset"] = {
    1: {
        "clkb": ((0.84, 0.18), 0.42),
        "clkp": ((1.0, 0.18), 0.42),
        "data_b": ((0.84, 0.25), (0.42, 0.18)),
        "master_pass": ((0.42, 0.18), 0.42),
        "master_b": ((1.0, 0.18), 0.42),
        "master_fb": ((0.42, 0.18), 0.42),
        "master_fb_b": ((1.0, 0.18), 0.42),
        "master_fb_clk": ((0.42, 0.18), 0.42),
        "slave_pass": ((0.84, 0.18), 0.42),
        "slave_b": ((0.84, 0.18), 0.42),
        "slave_fb": ((0.42, 0.18), 0.42),
        "q": ((1.0, 0.18), 0.42),
    },
}


def _size(value):
    """A width in um, or a (width, length) pair."""
    return value if isinstance(value, tuple) else (value, 0.15)


def _device(kind, value, d, g, s, b):
    size = sizes.size(kind, *_size(value))
    params = sky130.Sky130MosParams(
        w=int(round(size.w * 1000)) * MILLI, l=int(round(size.l * 1000)) * MILLI
    )
    return DEVICES[kind](params)(d=d, g=g, s=s, b=b)


def _supplies(module):
    for name in ("VPWR", "VGND", "VPB", "VNB"):
        module.add(h.Inout(name=name))


def _inverter(m, name, widths, a, y):
    wp, wn = widths[name]
    m.add(_device("pfet", wp, y, a, m.VPWR, m.VPB), name=f"{name}_p")
    m.add(_device("nfet", wn, y, a, m.VGND, m.VNB), name=f"{name}_n")


def _gate(m, name, widths, a, b, ngate, pgate):
    """Transmission gate between a and b, on while ngate is high."""
    wp, wn = widths[name]
    m.add(_device("pfet", wp, a, pgate, b, m.VPB), name=f"{name}_p")
    m.add(_device("nfet", wn, a, ngate, b, m.VNB), name=f"{name}_n")


def _clocked_inverter(m, name, widths, a, y, ngate, pgate):
    """Inverter from a to y that drives while ngate is high and pgate is low, with the clock devices
    next to the output. The input and clock devices take the sizes of NAME_in and NAME_clk where
    the table gives them, else those of NAME."""
    in_p, in_n = widths.get(f"{name}_in", widths.get(name))
    clk_p, clk_n = widths.get(f"{name}_clk", widths.get(name))
    p_mid = m.add(h.Signal(name=f"{name}_pm"))
    n_mid = m.add(h.Signal(name=f"{name}_nm"))
    m.add(_device("pfet", in_p, p_mid, a, m.VPWR, m.VPB), name=f"{name}_in_p")
    m.add(_device("pfet", clk_p, y, pgate, p_mid, m.VPB), name=f"{name}_clk_p")
    m.add(_device("nfet", clk_n, y, ngate, n_mid, m.VNB), name=f"{name}_clk_n")
    m.add(_device("nfet", in_n, n_mid, a, m.VGND, m.VNB), name=f"{name}_in_n")


def _nand(m, name, widths, a, b, y):
    """NAND2 with input a next to the output in the NMOS stack."""
    wp, wn = widths[name]
    mid = m.add(h.Signal(name=f"{name}_nm"))
    m.add(_device("pfet", wp, y, a, m.VPWR, m.VPB), name=f"{name}_a_p")
    m.add(_device("pfet", wp, y, b, m.VPWR, m.VPB), name=f"{name}_b_p")
    m.add(_device("nfet", wn, y, a, mid, m.VNB), name=f"{name}_a_n")
    m.add(_device("nfet", wn, mid, b, m.VGND, m.VNB), name=f"{name}_b_n")


def _clocked_nand(m, name, widths, a, b, y, ngate, pgate):
    """NAND2 of a and b onto y that drives while ngate is high and pgate is low: the clock devices
    next to the output, as in the clocked inverter, then the two parallel PMOS and the series NMOS
    with input a next to the clock NMOS. The clock devices take the sizes of NAME_clk and the b
    devices those of NAME_b where the table gives them, else those of NAME."""
    wp, wn = widths[name]
    bp, bn = widths.get(f"{name}_b", widths[name])
    clk_p, clk_n = widths.get(f"{name}_clk", widths[name])
    p_mid = m.add(h.Signal(name=f"{name}_pm"))
    n_mid = m.add(h.Signal(name=f"{name}_nm"))
    n_low = m.add(h.Signal(name=f"{name}_nl"))
    m.add(_device("pfet", clk_p, y, pgate, p_mid, m.VPB), name=f"{name}_clk_p")
    m.add(_device("pfet", wp, p_mid, a, m.VPWR, m.VPB), name=f"{name}_a_p")
    m.add(_device("pfet", bp, p_mid, b, m.VPWR, m.VPB), name=f"{name}_b_p")
    m.add(_device("nfet", clk_n, y, ngate, n_mid, m.VNB), name=f"{name}_clk_n")
    m.add(_device("nfet", wn, n_mid, a, n_low, m.VNB), name=f"{name}_a_n")
    m.add(_device("nfet", bn, n_low, b, m.VGND, m.VNB), name=f"{name}_b_n")


def _ports(cell, nets):
    m = h.Module(name=cell.name)
    for pin in cell.pins:
        m.add(h.Input(name=pin))
    _supplies(m)
    m.add(h.Output(name="Q"))
    for net in nets:
        m.add(h.Signal(name=net))
    return m


def tg_flop(cell):
    widths = WIDTHS[cell.family][cell.drive]
    reset = cell.family == "tg_reset"
    m = _ports(cell, ("clkb", "clkp", "data_b", "master", "master_b", "slave", "slave_b"))

    # clock phases
    _inverter(m, "clkb", widths, m.CLK, m.clkb)
    _inverter(m, "clkp", widths, m.clkb, m.clkp)

    # master, transparent while CLK is low
    _inverter(m, "data_b", widths, m.D, m.data_b)
    _gate(m, "master_pass", widths, m.data_b, m.master, ngate=m.clkb, pgate=m.clkp)
    _inverter(m, "master_b", widths, m.master, m.master_b)
    # the master feedback is one clocked inverter, its two PMOS and two NMOS in series, and with
    # clear a clocked NAND, which forces master high while the master is opaque
    if reset:
        _clocked_nand(m, "master_fb", widths, m.master_b, m.RESET_B, m.master, ngate=m.clkp, pgate=m.clkb)
    else:
        _clocked_inverter(m, "master_fb", widths, m.master_b, m.master, ngate=m.clkp, pgate=m.clkb)

    # slave, transparent while CLK is high
    _gate(m, "slave_pass", widths, m.master_b, m.slave, ngate=m.clkp, pgate=m.clkb)
    # and slave_b high through the slave forward gate
    if reset:
        _nand(m, "slave_b", widths, m.slave, m.RESET_B, m.slave_b)
    else:
        _inverter(m, "slave_b", widths, m.slave, m.slave_b)
    _clocked_inverter(m, "slave_fb", widths, m.slave_b, m.slave, ngate=m.clkb, pgate=m.clkp)

    _inverter(m, "q", widths, m.slave_b, m.Q)
    return m


def c2mos_flop(cell):
    widths = WIDTHS[cell.family][cell.drive]
    m = _ports(cell, ("clkb", "clkp", "master", "master_b", "slave", "slave_b"))

    # clock phases
    _inverter(m, "clkb", widths, m.CLK, m.clkb)
    _inverter(m, "clkp", widths, m.clkb, m.clkp)

    # master, transparent while CLK is low
    _clocked_inverter(m, "master_pass", widths, m.D, m.master, ngate=m.clkb, pgate=m.clkp)
    _inverter(m, "master_b", widths, m.master, m.master_b)
    _clocked_inverter(m, "master_hold", widths, m.master_b, m.master, ngate=m.clkp, pgate=m.clkb)

    # slave, transparent while CLK is high
    _clocked_inverter(m, "slave_pass", widths, m.master, m.slave, ngate=m.clkp, pgate=m.clkb)
    _inverter(m, "slave_b", widths, m.slave, m.slave_b)
    _clocked_inverter(m, "slave_hold", widths, m.slave_b, m.slave, ngate=m.clkb, pgate=m.clkp)

    _inverter(m, "q", widths, m.slave_b, m.Q)
    return m


BUILDERS = {"tg": tg_flop, "tg_reset": tg_flop, "c2mos": c2mos_flop}


class NotBuilt(LookupError):
    pass


def module(name):
    cell = catalogue.get(name)
    if cell.family not in BUILDERS or cell.drive not in WIDTHS.get(cell.family, {}):
        raise NotBuilt(f"{name} has no circuit yet")
    return BUILDERS[cell.family](cell)
