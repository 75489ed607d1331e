"""The one list of kh_lp cells, in the order that the library is built."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    family: str
    drive: int
    pins: tuple
    counterpart: str
    drawn: bool
    sites: int = 0      # the width that the layout is solved at first


class UnknownCell(KeyError):
    pass


CELLS = (
    Cell("kh_lp__dfxtp_tg_1", "tg", 1, ("CLK", "D"), "sky130_fd_sc_hd__dfxtp_1", True, 18),
    Cell("kh_lp__dfxtp_c2mos_1", "c2mos", 1, ("CLK", "D"), "sky130_fd_sc_hd__dfxtp_1", True, 19),
    Cell("kh_lp__dfrtp_tg_1", "tg_reset", 1, ("CLK", "D", "RESET_B"), "sky130_fd_sc_hd__dfrtp_1", True, 23),
    Cell("kh_lp__dfxtp_tg_2", "tg", 2, ("CLK", "D"), "sky130_fd_sc_hd__dfxtp_2", False),
    Cell("kh_lp__dfxtp_tg_4", "tg", 4, ("CLK", "D"), "sky130_fd_sc_hd__dfxtp_4", False),
    Cell("kh_lp__dfxtp_c2mos_2", "c2mos", 2, ("CLK", "D"), "sky130_fd_sc_hd__dfxtp_2", False),
    Cell("kh_lp__dfrtp_tg_2", "tg_reset", 2, ("CLK", "D", "RESET_B"), "sky130_fd_sc_hd__dfrtp_2", False),
    Cell("kh_lp__dfstp_tg_1", "tg_set", 1, ("CLK", "D", "SET_B"), "sky130_fd_sc_hd__dfstp_1", False),
    Cell("kh_lp__dfbtp_tg_1", "tg_set_reset", 1, ("CLK", "D", "RESET_B", "SET_B"), "sky130_fd_sc_hd__dfbbp_1", False),
)


def get(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise UnknownCell(f"no cell {name!r} in the catalogue")


def drawn():
    return [cell for cell in CELLS if cell.drawn]


def ports(cell):
    """Port order of every view: inputs, supplies as in sky130_fd_sc_hd, then Q."""
    return list(cell.pins) + ["VGND", "VNB", "VPB", "VPWR", "Q"]
