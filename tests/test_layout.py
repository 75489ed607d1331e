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
    short = sticks.Stick(strips=sticks.TG.strips[:1])
    with pytest.raises(layout.LayoutError, match="leaves out"):
        layout.place(cell, short, devices())


def test_strip_whose_neighbours_share_no_net_fails():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    strips = list(sticks.TG.strips)
    data = strips[0]
    swapped = (data.gates[0], data.gates[4]) + data.gates[1:4] + data.gates[5:]
    strips[0] = dataclasses.replace(data, gates=swapped)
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


@pytest.fixture(scope="module")
def tg():
    return layout.build("kh_lp__dfxtp_tg_1")


def test_cell_is_whole_sites_on_the_row_height(tg):
    assert round(tg.width * 1000) % layout.SITE == 0
    assert tg.height == 2.72
    assert tg.devices == 24


def test_pins_land_on_router_track_crossings(tg):
    for net in ("CLK", "D", "Q"):
        x, y = [label for label in tg.library.cells[0].labels if label.text == net][0].origin
        kx = (round(x * 1000) - layout.ACCESS_X[0]) / layout.ACCESS_X[1]
        ky = (round(y * 1000) - layout.ACCESS_Y[0]) / layout.ACCESS_Y[1]
        assert kx == int(kx) and ky == int(ky), (net, x, y)
        # room for the block router's via: no met1 of the cell within its pad and spacing
        pad = (x - 0.145 - 0.14, y - 0.145 - 0.14, x + 0.145 + 0.14, y + 0.145 + 0.14)
        for rect in tg.shapes["met1"]:
            overlap = rect[0] < pad[2] and pad[0] < rect[2] and rect[1] < pad[3] and pad[1] < rect[3]
            assert not overlap, (net, rect)


def test_internal_nets_are_labelled_on_li1(tg):
    texts = {label.text for label in tg.library.cells[0].labels if label.layer == 67}
    assert set(layout.INTERNAL_LABELS) <= texts


def test_search_that_runs_out_of_trials_fails(monkeypatch):
    monkeypatch.setattr(layout, "CHANNEL_TRIALS", 1)
    with pytest.raises(layout.LayoutError, match="gave up"):
        layout.build("kh_lp__dfxtp_tg_1")


def test_gate_between_wide_diffusions_has_no_contact_row():
    # a 1.0 um PMOS over a 0.65 um NMOS leaves no room for a poly contact at any row
    with pytest.raises(layout.LayoutError, match="no contact row"):
        layout._gate_options(1000, (1, 2, 3), 1000, 650)
    assert layout._gate_options(1000, (2,), 840, 650)


def test_signal_contacts_keep_room_for_their_join():
    strip = sticks.TG.strips[0]
    assert layout._halves(strip, 1, ("VPWR", "VGND"), ("data_b", "data_b")) == (240, 340)
    assert layout._halves(strip, 2, ("data_b", "data_b"), ("master", "master")) == (340, 360)
    assert layout._halves(strip, 3, ("master", "master"), ("master_fb", "master_fb")) == (360, 340)


def test_layout_does_not_depend_on_the_hash_seed():
    import os
    import subprocess
    import sys
    script = ("from kappa_hold import layout; from kappa_hold.views import lef; "
              "print(lef.text(layout.build('kh_lp__dfxtp_tg_1')))")
    texts = []
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed)
        run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=env,
                             cwd=os.path.dirname(os.path.dirname(__file__)), timeout=300)
        assert run.returncode == 0, run.stderr
        texts.append(run.stdout)
    assert texts[0] == texts[1]
