import dataclasses

import pytest

from kappa_hold import catalogue, circuits, layout, netlist, sticks


def devices():
    return {d.name: d for d in netlist.devices(circuits.module("kh_lp__dfxtp_tg_1"))}


def test_stick_naming_a_missing_device_fails():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    bad = sticks.Stick(strips=(sticks.Strip((sticks.Gate("nothing_p", "nothing_n"),)),))
    with pytest.raises(layout.LayoutError, match="lacks"):
        layout.place(cell, bad, devices())


def test_stick_leaving_out_a_device_fails():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    short = sticks.Stick(strips=sticks.TG.strips[:2])
    with pytest.raises(layout.LayoutError, match="leaves out"):
        layout.place(cell, short, devices())


def test_strip_whose_neighbours_share_no_net_fails():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    strips = list(sticks.TG.strips)
    data = strips[1]
    swapped = (data.gates[0], data.gates[3]) + data.gates[1:3] + data.gates[4:]
    strips[1] = dataclasses.replace(data, gates=swapped)
    with pytest.raises(layout.LayoutError):
        layout.place(cell, sticks.Stick(strips=tuple(strips)), devices())


def test_unknown_family_has_no_stick():
    with pytest.raises(sticks.StickError):
        sticks.stick("no_such_family")


def test_undrawn_cell_is_refused():
    with pytest.raises(layout.LayoutError, match="not drawn"):
        layout.build("kh_lp__dfxtp_c2mos_1")


def test_gap_is_euclidean_and_signed():
    assert layout.gap((0, 0, 100, 100), (100, 0, 200, 100)) == 0
    assert layout.gap((0, 0, 100, 100), (130, 140, 200, 200)) == 50
    assert layout.gap((0, 0, 100, 100), (50, 50, 200, 200)) < 0


def test_board_spacing_just_past_the_rule():
    board = layout.Board()
    board.add("li1", (0, 0, 170, 170), "a")
    assert board.fits("li1", (340, 0, 510, 170), "b")
    assert not board.fits("li1", (335, 0, 505, 170), "b")
