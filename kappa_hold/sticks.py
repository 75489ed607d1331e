"""Stick diagrams: the order of the devices, the diffusion breaks and the gate contacts of each family.

A strip is one run of shared diffusion. Each gate column names its PMOS and its NMOS device; the
sizes and the nets come from the netlist. A node that only joins two devices in series takes no
contact. A split gate has separate PMOS and NMOS gates. A pair of split gates may be joined by a
poly jog from the PMOS half of the left gate to the NMOS half of the right gate, which lets the
other clock phase cross over it on li1.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Gate:
    p: str
    n: str
    split: bool = False


@dataclass(frozen=True)
class Strip:
    gates: tuple
    jogs: tuple = ()     # index of the left gate of each jogged pair


@dataclass(frozen=True)
class Stick:
    strips: tuple
    pins: dict = field(default_factory=dict)


class StickError(ValueError):
    pass


def _g(name, split=False):
    return Gate(f"{name}_p", f"{name}_n", split)


def _clocked(name):
    """The two gate columns of a clocked inverter: its input, then its clock pair at the output."""
    return Gate(f"{name}_in_p", f"{name}_in_n"), Gate(f"{name}_clk_p", f"{name}_clk_n", split=True)


# The TG cell: each latch is its pass gate and its feedback clocked inverter on one contact, the
# pass gate's PMOS half jogged to the clocked inverter's NMOS clock gate. The clkb inverter shares
# its supply contact with the data inverter, and the clkp inverter with the output inverter, so that
# the cell has a single diffusion break. CLK and D come in at the left, Q leaves at the right.
TG = Stick(
    strips=(
        Strip((_g("clkb"), _g("data_b"), _g("master_pass", split=True)) + _clocked("master_fb")[::-1]
              + (_g("master_b"), _g("slave_pass", split=True)) + _clocked("slave_fb")[::-1] + (_g("slave_b"),),
              jogs=(2, 6)),
        Strip((_g("clkp"), _g("q"))),
    ),
)

# the slave of the clear cell, its pass gate jogged to its feedback clocked inverter as in the TG cell
TG_SLAVE = (_g("slave_pass", split=True),) + _clocked("slave_fb")[::-1]

# Each latch is its forward and feedback clocked inverters back to back on one output contact,
# with the clock pairs jogged as in the TG pairs. The two clock inverters share a strip at the
# left end, so that the pins CLK and D, which block trunks under their landings, sit where only
# the clock trunks pass. The slave strip ends in the output inverter.
C2MOS = Stick(
    strips=(
        Strip((_g("clkb"), _g("clkp"))),
        Strip(
            _clocked("master_pass") + _clocked("master_hold")[::-1] + (_g("master_b"),),
            jogs=(1,),
        ),
        Strip(
            (_g("slave_b"),) + _clocked("slave_pass") + _clocked("slave_hold")[::-1] + (_g("q"),),
            jogs=(2,),
        ),
    ),
)


def _nand(name):
    return Gate(f"{name}_a_p", f"{name}_a_n"), Gate(f"{name}_b_p", f"{name}_b_n")


def _clocked_nand(name):
    """The three gate columns of a clocked NAND: its clock pair at the output, then inputs a and b."""
    return (Gate(f"{name}_clk_p", f"{name}_clk_n", split=True),) + _nand(name)


# The clear cell has the TG latches with a clocked NAND in place of the master feedback clocked
# inverter and a NAND in place of the slave forward inverter. A NAND ends on its output in one
# diffusion and on a supply in the other, and the clocked NAND on master_fb_pm in its PMOS, so each
# ends a strip. The master_b inverter shares a supply contact with the data inverter, and the clkp
# inverter stands alone between the latches.
TG_RESET = Stick(
    strips=(
        Strip((_g("master_b"), _g("data_b"), _g("master_pass", split=True)) + _clocked_nand("master_fb"), jogs=(2,)),
        Strip((_g("clkp"),)),
        Strip(TG_SLAVE + _nand("slave_b")[::-1], jogs=(0,)),
        Strip((_g("q"), _g("clkb"))),
    ),
)

STICKS = {"tg": TG, "c2mos": C2MOS, "tg_reset": TG_RESET}


def stick(family):
    if family not in STICKS:
        raise StickError(f"no stick for family {family!r}")
    return STICKS[family]
