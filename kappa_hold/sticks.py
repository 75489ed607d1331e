"""Stick diagrams: the order of the devices, the diffusion breaks and the gate contacts of each family.

A strip is one run of shared diffusion. Each gate column names its PMOS and its NMOS device; the
sizes and the nets come from the netlist. A split gate has separate PMOS and NMOS gates. A pair
of split gates may be joined by a poly jog from the PMOS half of the left gate to the NMOS half
of the right gate, which lets the other clock phase cross over it on li1.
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


# The clkb inverter shares its supply contact with the data inverter, and the clkp inverter with
# the output inverter, so that the cell has a single diffusion break. CLK and D come in at the
# left, Q leaves at the right, and no trunk passes over a pin.
TG = Stick(
    strips=(
        Strip(
            (
                _g("clkb"),
                _g("data_b"),
                _g("master_pass", split=True),
                _g("master_hold", split=True),
                _g("master_fb"),
                _g("master_b"),
                _g("slave_pass", split=True),
                _g("slave_hold", split=True),
                _g("slave_fb"),
                _g("slave_b"),
            ),
            jogs=(2, 6),
        ),
        Strip((_g("clkp"), _g("q"))),
    ),
)

STICKS = {"tg": TG}


def stick(family):
    if family not in STICKS:
        raise StickError(f"no stick for family {family!r}")
    return STICKS[family]
