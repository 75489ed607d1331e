"""Hdl21 netlists of the kh_lp flip-flops."""

import hdl21 as h
import sky130_hdl21 as sky130
from hdl21.prefix import MILLI

from . import catalogue, sizes

DEVICES = {
    "pfet": sky130.primitives.PMOS_1p8V_HIGH,
    "nfet": sky130.primitives.NMOS_1p8V_STD,
}

# device widths in um by drive; storage loops stay at the narrowest legal width
TG_WIDTHS = {
    1: {
        "clkb": (0.42, 0.42),
        "clkp": (0.42, 0.42),
        "data_b": (0.42, 0.42),
        "master_pass": (0.42, 0.42),
        "master_hold": (0.42, 0.42),
        "master_b": (0.42, 0.42),
        "master_fb": (0.42, 0.42),
        "slave_pass": (0.42, 0.42),
        "slave_hold": (0.42, 0.42),
        "slave_b": (0.42, 0.42),
        "slave_fb": (0.42, 0.42),
        "q": (0.84, 0.65),
    },
}


def _device(kind, w, d, g, s, b):
    size = sizes.size(kind, w)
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


def tg_flop(cell):
    widths = TG_WIDTHS[cell.drive]
    m = h.Module(name=cell.name)
    m.add(h.Input(name="CLK"))
    m.add(h.Input(name="D"))
    _supplies(m)
    m.add(h.Output(name="Q"))
    for net in ("clkb", "clkp", "data_b", "master", "master_b", "master_fb", "slave", "slave_b", "slave_fb"):
        m.add(h.Signal(name=net))

    # clock phases
    _inverter(m, "clkb", widths, m.CLK, m.clkb)
    _inverter(m, "clkp", widths, m.clkb, m.clkp)

    # master, transparent while CLK is low
    _inverter(m, "data_b", widths, m.D, m.data_b)
    _gate(m, "master_pass", widths, m.data_b, m.master, ngate=m.clkb, pgate=m.clkp)
    _inverter(m, "master_b", widths, m.master, m.master_b)
    _inverter(m, "master_fb", widths, m.master_b, m.master_fb)
    _gate(m, "master_hold", widths, m.master_fb, m.master, ngate=m.clkp, pgate=m.clkb)

    # slave, transparent while CLK is high
    _gate(m, "slave_pass", widths, m.master_b, m.slave, ngate=m.clkp, pgate=m.clkb)
    _inverter(m, "slave_b", widths, m.slave, m.slave_b)
    _inverter(m, "slave_fb", widths, m.slave_b, m.slave_fb)
    _gate(m, "slave_hold", widths, m.slave_fb, m.slave, ngate=m.clkb, pgate=m.clkp)

    _inverter(m, "q", widths, m.slave_b, m.Q)
    return m


BUILDERS = {"tg": tg_flop}


class NotBuilt(LookupError):
    pass


def module(name):
    cell = catalogue.get(name)
    if cell.family not in BUILDERS or cell.drive not in TG_WIDTHS:
        raise NotBuilt(f"{name} has no circuit yet")
    return BUILDERS[cell.family](cell)
