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


def device_table(name):
    return {d.name: d for d in netlist.devices(circuits.module(name))}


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


# the cells of later issues have no circuit yet
@pytest.mark.parametrize("name", ["kh_lp__dfxtp_tg_2", "kh_lp__dfxtp_tg_4", "kh_lp__dfxtp_c2mos_2",
                                  "kh_lp__dfrtp_tg_2", "kh_lp__dfstp_tg_1", "kh_lp__dfbtp_tg_1"])
def test_cell_without_circuit(name):
    with pytest.raises(circuits.NotBuilt):
        circuits.module(name)


def test_unknown_cell():
    with pytest.raises(catalogue.UnknownCell):
        netlist.spice("kh_lp__dfxtp_tg_3")


@pytest.mark.parametrize("entry", [(0.41, 0.42), ((0.42, 0.2), 0.42), ((1.0, 0.18), (0.42, 0.5))])
def test_size_off_table(monkeypatch, entry):
    # a width, a length and an NMOS length that the size table does not hold
    widths = {family: {drive: dict(table) for drive, table in drives.items()}
              for family, drives in circuits.WIDTHS.items()}
    widths["tg"][1]["slave_b"] = entry
    monkeypatch.setattr(circuits, "WIDTHS", widths)
    with pytest.raises(sizes.SizeError):
        netlist.spice(CELL)


def test_sizes_by_width_or_by_width_and_length():
    devices = device_table(CELL)
    assert (devices["q_p"].w, devices["q_p"].l) == (1.0, 0.18)
    assert (devices["q_n"].w, devices["q_n"].l) == (0.42, 0.15)


def test_tg_feedback_is_a_clocked_inverter_in_each_latch():
    devices = device_table(CELL)
    assert len(devices) == 24
    # the master holds while CLK is high (NMOS clock on clkp), the slave while CLK is low
    for latch, n_clock, p_clock in (("master", "clkp", "clkb"), ("slave", "clkb", "clkp")):
        name = f"{latch}_fb"
        assert devices[f"{name}_clk_n"].g == n_clock and devices[f"{name}_clk_p"].g == p_clock
        assert latch in (devices[f"{name}_clk_n"].d, devices[f"{name}_clk_n"].s)
        assert latch in (devices[f"{name}_clk_p"].d, devices[f"{name}_clk_p"].s)
        assert devices[f"{name}_in_n"].g == devices[f"{name}_in_p"].g == f"{latch}_b"
        assert "VPWR" in (devices[f"{name}_in_p"].d, devices[f"{name}_in_p"].s)
        assert "VGND" in (devices[f"{name}_in_n"].d, devices[f"{name}_in_n"].s)
    # the pass gates open in the other phase
    assert devices["master_pass_n"].g == "clkb" and devices["master_pass_p"].g == "clkp"
    assert devices["slave_pass_n"].g == "clkp" and devices["slave_pass_p"].g == "clkb"


def test_c2mos_clocked_inverters():
    devices = device_table("kh_lp__dfxtp_c2mos_1")
    assert len(devices) == 26
    # transparent while CLK is low: NMOS clock on clkb, PMOS clock on clkp; the hold gates the reverse
    phases = {"master_pass": ("clkb", "clkp"), "master_hold": ("clkp", "clkb"),
              "slave_pass": ("clkp", "clkb"), "slave_hold": ("clkb", "clkp")}
    outputs = {"master_pass": "master", "master_hold": "master", "slave_pass": "slave", "slave_hold": "slave"}
    inputs = {"master_pass": "D", "master_hold": "master_b", "slave_pass": "master", "slave_hold": "slave_b"}
    for name, (n_clock, p_clock) in phases.items():
        assert devices[f"{name}_clk_n"].g == n_clock
        assert devices[f"{name}_clk_p"].g == p_clock
        # the clock devices sit at the output, the input devices at the supplies
        assert outputs[name] in (devices[f"{name}_clk_n"].d, devices[f"{name}_clk_n"].s)
        assert outputs[name] in (devices[f"{name}_clk_p"].d, devices[f"{name}_clk_p"].s)
        assert "VGND" in (devices[f"{name}_in_n"].d, devices[f"{name}_in_n"].s)
        assert "VPWR" in (devices[f"{name}_in_p"].d, devices[f"{name}_in_p"].s)
        assert devices[f"{name}_in_n"].g == devices[f"{name}_in_p"].g == inputs[name]


def test_clear_gates_drive_the_nodes_that_go_high():
    devices = device_table("kh_lp__dfrtp_tg_1")
    assert len(devices) == 28
    # clear forces master high through the master feedback NAND and slave_b high through the
    # slave forward NAND, so that both latches agree on Q low
    for node, inputs in (("master_fb_pm", {"master_b", "RESET_B"}), ("slave_b", {"slave", "RESET_B"})):
        pull_up = [d for d in devices.values() if d.kind == "pfet" and node in (d.d, d.s)
                   and "VPWR" in (d.d, d.s)]
        assert {d.g for d in pull_up} == inputs
    assert "master_b_p" in devices and "slave_fb_in_p" in devices


def path(devices, kind, start, gates, end):
    """Whether one series chain of devices of a kind runs from start to end, one for each gate in order."""
    node = start
    for gate in gates:
        step = [d for d in devices.values() if d.kind == kind and d.g == gate and node in (d.d, d.s)]
        assert len(step) == 1, (node, gate)
        node = step[0].s if step[0].d == node else step[0].d
    return node == end


def test_clear_feedback_is_a_clocked_nand_and_the_slave_a_clocked_inverter():
    devices = device_table("kh_lp__dfrtp_tg_1")
    # the master feedback drives master only while CLK is high, its clock devices next to master
    assert path(devices, "pfet", "master", ("clkb",), "master_fb_pm")
    assert path(devices, "nfet", "master", ("clkp", "master_b", "RESET_B"), "VGND")
    # the slave feedback drives slave only while CLK is low, as in the cell without clear
    assert devices["slave_fb_clk_n"].g == "clkb" and devices["slave_fb_clk_p"].g == "clkp"
    assert path(devices, "pfet", "slave", ("clkp", "slave_b"), "VPWR")
    assert path(devices, "nfet", "slave", ("clkb", "slave_b"), "VGND")
    assert not any("slave_fb" == net for d in devices.values() for net in (d.d, d.s))
