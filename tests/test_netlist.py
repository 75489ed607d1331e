import re

import pytest

from kappa_hold import catalogue, circuits, netlist, sizes

CELL = "kh_lp__dfxtp_tg_1"
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


@pytest.fixture(scope="module")
def lines():
    return netlist.spice(CELL).splitlines()


def device_lines(lines):
    return [line for line in lines if line.startswith("X")]


def test_device_count(lines):
    assert len(device_lines(lines)) == 24


def test_models_and_sizes(lines):
    for line in device_lines(lines):
        match = DEVICE.match(line)
        assert match, line
        name, d, g, s, b, model, w, l = match.groups()
        kind = {"sky130_fd_pr__pfet_01v8_hvt": "pfet", "sky130_fd_pr__nfet_01v8": "nfet"}[model]
        assert b == {"pfet": "VPB", "nfet": "VNB"}[kind], line
        assert sizes.size(kind, float(w), float(l)).model == model


def test_port_order(lines):
    assert lines[0] == f".subckt {CELL} CLK D VGND VNB VPB VPWR Q"
    assert lines[-1] == ".ends"


def test_internal_nets(lines):
    nets = set()
    for line in device_lines(lines):
        nets.update(line.split()[1:5])
    assert {"clkb", "clkp", "master", "master_b", "slave", "slave_b"} <= nets


def test_written_file(tmp_path):
    path = netlist.write(CELL, tmp_path)
    text = path.read_text()
    assert text.startswith(f"* {CELL}, written by kappa_hold.netlist")
    assert netlist.spice(CELL) in text


@pytest.mark.parametrize("name", [cell.name for cell in catalogue.CELLS if not cell.drawn])
def test_undrawn_cell(name):
    with pytest.raises(circuits.NotBuilt):
        circuits.module(name)


def test_unknown_cell():
    with pytest.raises(catalogue.UnknownCell):
        netlist.spice("kh_lp__dfxtp_tg_3")


def test_size_off_table(monkeypatch):
    widths = {drive: dict(table) for drive, table in circuits.TG_WIDTHS.items()}
    widths[1]["slave_fb"] = (0.41, 0.42)
    monkeypatch.setattr(circuits, "TG_WIDTHS", widths)
    with pytest.raises(sizes.SizeError):
        netlist.spice(CELL)
