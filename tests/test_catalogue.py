import tomllib
from pathlib import Path

import pytest

from kappa_hold import catalogue


def test_unknown_name():
    with pytest.raises(catalogue.UnknownCell):
        catalogue.get("kh_lp__dfxtp_tg_3")


def test_garbled_name():
    with pytest.raises(catalogue.UnknownCell):
        catalogue.get("")


def test_drawn_cells():
    assert [cell.name for cell in catalogue.drawn()] == ["kh_lp__dfxtp_tg_1", "kh_lp__dfxtp_c2mos_1", "kh_lp__dfrtp_tg_1"]


def test_names_unique():
    names = [cell.name for cell in catalogue.CELLS]
    assert len(names) == len(set(names)) == 9


def test_counterparts_are_kit_cells():
    for cell in catalogue.CELLS:
        assert cell.counterpart.startswith("sky130_fd_sc_hd__")


def test_port_order():
    cell = catalogue.get("kh_lp__dfrtp_tg_1")
    assert catalogue.ports(cell) == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_signoff_cells():
    path = Path(__file__).parent.parent / "signoff" / "kh_lp.toml"
    config = tomllib.loads(path.read_text())
    assert config["library"]["cells"] == [cell.name for cell in catalogue.drawn()]
