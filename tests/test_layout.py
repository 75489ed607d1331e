import dataclasses

import gdstk
import pytest

from kappa_hold import catalogue, circuits, edges, layout, netlist, sticks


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
        layout.build("kh_lp__dfxtp_tg_2")


def test_gap_is_euclidean_and_signed():
    assert layout.gap((0, 0, 100, 100), (100, 0, 200, 100)) == 0
    assert layout.gap((0, 0, 100, 100), (130, 140, 200, 200)) == 50
    assert layout.gap((0, 0, 100, 100), (50, 50, 200, 200)) < 0


def test_board_spacing_just_past_the_rule():
    board = layout.Board()
    board.add("li1", (0, 0, 170, 170), "a")
    assert board.fits("li1", (340, 0, 510, 170), "b")
    assert not board.fits("li1", (335, 0, 505, 170), "b")


DRAWN = [cell.name for cell in catalogue.drawn()]
DEVICES = {"kh_lp__dfxtp_tg_1": 24, "kh_lp__dfxtp_c2mos_1": 26, "kh_lp__dfrtp_tg_1": 28}


@pytest.fixture(scope="module", params=DRAWN)
def tg(request):
    return layout.build(request.param)


def test_cell_is_whole_sites_on_the_row_height(tg):
    assert round(tg.width * 1000) % layout.SITE == 0
    assert tg.height == 2.72
    assert tg.devices == DEVICES[tg.name]


def test_pins_land_on_router_track_crossings(tg):
    for net in catalogue.get(tg.name).pins + ("Q",):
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
        layout._gate_options(1000, (1, 2, 3), 1000, 650, "")
    assert layout._gate_options(1000, (2,), 840, 650, "")


def test_signal_contacts_keep_room_for_their_join():
    strip = sticks.TG.strips[0]
    assert layout._halves(strip, 1, ("VPWR", "VGND"), ("data_b", "data_b")) == (240, 340)
    assert layout._halves(strip, 2, ("data_b", "data_b"), ("master", "master")) == (340, 360)
    assert layout._halves(strip, 3, ("master", "master"), ("master_fb", "master_fb")) == (360, 340)


def test_join_that_ends_a_strip_is_drawn_outward():
    strip = sticks.TG.strips[0]
    last = len(strip.gates) - 1
    # the shift applies to a signal contact at either end, and only there
    assert layout._halves(strip, 0, ("clkb", "clkb"), ("VPWR", "VGND"), (65, 110)) == (275, 240)
    assert layout._halves(strip, last, ("VPWR", "VGND"), ("slave_b", "slave_b"), (65, 110)) == (240, 230)
    assert layout._halves(strip, 1, ("VPWR", "VGND"), ("data_b", "data_b"), (65, 110)) == (240, 340)
    # a supply contact at an end has no join to shift
    assert layout._halves(strip, 0, ("VPWR", "VGND"), ("VPWR", "VGND"), (65, 110)) == (240, 240)


def test_end_shifts_at_the_cell_edges_at_breaks_and_where_the_stick_keeps_the_join():
    assert layout._end_shifts(sticks.TG, 0) == (layout.EDGE_SHIFT, layout.BREAK_SHIFT)
    assert layout._end_shifts(sticks.TG, 1) == (layout.BREAK_SHIFT, layout.EDGE_SHIFT)
    assert layout._end_shifts(sticks.TG_RESET, 2) == (layout.BREAK_SHIFT, 0)
    assert layout._end_shifts(sticks.TG_RESET, 3) == (0, layout.EDGE_SHIFT)
    # two shifted joins across a break keep li.3 between them
    assert layout.BREAK - 2 * layout.BREAK_SHIFT - 170 >= layout.rule("li.3")
    # a shifted join at the cell edge keeps its narrow met1 via half of m1.2 inside the cell
    margin = layout.rule("difftap.3") // 2 + layout.rule("licon.5c") + 85
    assert margin - layout.EDGE_SHIFT - 115 >= layout.rule("m1.2") // 2


def test_via_onto_a_trunk_is_narrow_only_near_a_cell_edge():
    channel = layout.Channel(layout.Board(), 4600)
    half = layout.rule("m1.2") // 2

    def width(x):
        met1 = [rect for layer, rect in channel._via(x, layout.MID) if layer == "met1"][0]
        return met1[2] - met1[0]
    assert width(2300) == 290
    # just inside and just past the point where the wide via keeps half of m1.2 at either edge
    assert width(half + 145) == 290 and width(half + 144) == 230
    assert width(4600 - half - 145) == 290 and width(4600 - half - 144) == 230


def test_metal_keeps_half_its_spacing_inside_the_cell_edges(tg):
    width = tg.width
    for layer, space in (("li1", 0.17), ("met1", 0.14)):
        for rect in tg.shapes[layer]:
            rail = layer == "met1" and (rect[1] < 0 or rect[3] > tg.height) or layer == "li1" and (rect[1] < 0 or rect[3] > tg.height)
            if rail:
                continue
            assert rect[0] >= space / 2 - 1e-9 and rect[2] <= width - space / 2 + 1e-9, (layer, rect)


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


def c2mos_devices():
    return {d.name: d for d in netlist.devices(circuits.module("kh_lp__dfxtp_c2mos_1"))}


def test_stack_nodes_take_no_contact():
    cell = catalogue.get("kh_lp__dfxtp_c2mos_1")
    stacks = layout._stack_nets(cell, c2mos_devices())
    expected = {f"{latch}_{kind}_{side}" for latch in ("master", "slave") for kind in ("pass", "hold")
                for side in ("pm", "nm")}
    assert stacks == expected


def test_a_third_terminal_makes_a_node_a_contact():
    cell = catalogue.get("kh_lp__dfxtp_c2mos_1")
    devices = c2mos_devices()
    extra = dataclasses.replace(devices["q_n"], name="extra_n", d="master_pass_nm")
    devices["extra_n"] = extra
    assert "master_pass_nm" not in layout._stack_nets(cell, devices)
    assert "master_pass_pm" in layout._stack_nets(cell, devices)


def test_stack_gates_keep_room_for_two_poly_contacts():
    strip = sticks.C2MOS.strips[1]
    assert layout._halves(strip, 0, ("VPWR", "VGND"), (None, None)) == (240, layout.STACK_HALF)
    assert layout._halves(strip, 4, ("VPWR", None), ("master_b", "master_b")) == (240, 340)
    # two wide poly contacts side by side on neighbouring gates keep poly.2
    assert 2 * layout.STACK_HALF - 2 * 165 >= layout.rule("poly.2")


def test_single_device_strip_turns_either_way():
    chains = layout._chains(c2mos_devices(), ["q_p"], "PMOS")
    assert chains == [["VPWR", "Q"], ["Q", "VPWR"]]


def test_nand_strips_end_on_a_signal_in_one_diffusion_only():
    cell = catalogue.get("kh_lp__dfrtp_tg_1")
    devices = {d.name: d for d in netlist.devices(circuits.module(cell.name))}
    stacks = layout._stack_nets(cell, devices)
    # the clocked NAND's parallel PMOS end on master_fb_pm, and its three NMOS run in series
    p_nets, n_nets = layout._orient(devices, sticks.TG_RESET.strips[0], stacks)
    assert p_nets[-4:] == ["master", "master_fb_pm", "VPWR", "master_fb_pm"]
    assert n_nets[-4:] == ["master", None, None, "VGND"]
    p_nets, n_nets = layout._orient(devices, sticks.TG_RESET.strips[2], stacks)
    assert p_nets[-3:] == ["VPWR", "slave_b", "VPWR"]
    assert n_nets[-3:] == ["VGND", None, "slave_b"]


def clashing(offset):
    a = layout._spaced([("met1", (0, 0, 1000, 140))])
    b = layout._spaced([("met1", (0, 140 + offset, 1000, 280 + offset))])
    return a, b


def test_wirings_clash_just_inside_the_spacing_rule_in_either_order():
    a, b = clashing(139)
    assert layout._clash(a, b) and layout._clash(b, a)
    a, b = clashing(140)
    assert not layout._clash(a, b) and not layout._clash(b, a)


def test_poly_contacts_on_two_pieces_need_poly_spacing():
    near = [("poly@1", (0, 0, 330, 270)), ("poly@2", (535, 0, 865, 270))]
    apart = [("poly@1", (0, 0, 330, 270)), ("poly@2", (540, 0, 870, 270))]
    joined = [("poly@1", (0, 0, 330, 270)), ("poly@1", (535, 0, 865, 270))]
    assert layout._notched(near) and layout._notched(near[::-1])
    assert not layout._notched(apart)
    assert not layout._notched(joined)


def test_own_met1_keeps_out_of_the_room_for_the_pin_via():
    keep = ("keep_met1", (0, 0, 290, 290))
    assert layout._notched([keep, ("met1", (429, 0, 1000, 140))])
    assert layout._notched([("met1", (429, 0, 1000, 140)), keep])
    assert not layout._notched([keep, ("met1", (430, 0, 1000, 140))])


def test_consistency_drops_wirings_with_no_partner_in_either_order():
    a, b = clashing(0)
    far = layout._spaced([("met1", (0, 2000, 1000, 2140))])
    first = [("x", [("s", None, a)]), ("y", [("s", None, b), ("t", None, far)])]
    kept = layout._consistent(first)
    assert [len(options) for _, options in kept] == [1, 1]
    assert kept[1][1][0][0] == "t"
    kept = layout._consistent(first[::-1])
    assert [len(options) for _, options in kept] == [1, 1]
    assert kept[0][1][0][0] == "t"
    # a net that clashes with every wiring of another leaves the channel empty
    both = [("x", [("s", None, a)]), ("y", [("s", None, b)])]
    assert all(not options for _, options in layout._consistent(both))


def two_nets(rows, monkeypatch):
    # the nets never cross the same column, but their contacts at 2000 and 2100 are too close
    # for both to reach one row
    monkeypatch.setattr(layout, "ROWS", rows)
    terminals = {
        "a": [layout.Terminal("a", [layout.Option((1000, layout.N_ROW), [])]),
              layout.Terminal("a", [layout.Option((2000, layout.N_ROW), [])])],
        "b": [layout.Terminal("b", [layout.Option((2100, layout.P_ROW), [])]),
              layout.Terminal("b", [layout.Option((3000, layout.P_ROW), [])])],
    }
    router = layout.Channel(layout.Board(), 5000)
    router.route(terminals, set())
    return router


def test_channel_with_one_row_too_few_fails(monkeypatch):
    assert two_nets((layout.N_ROW, layout.P_ROW), monkeypatch).wires
    with pytest.raises(layout.LayoutError, match="no channel assignment"):
        two_nets((layout.N_ROW,), monkeypatch)


def contact(net, x):
    return layout.Terminal(net, [layout.Option((x, layout.N_ROW), [])])


def test_peak_counts_the_nets_that_must_cross_a_column():
    pair = layout.Terminal("c", [layout.Option((1000, layout.N_ROW), []), layout.Option((3000, layout.N_ROW), [])])
    nets = [("a", [], [contact("a", 1000), contact("a", 3000)]),
            ("b", [], [contact("b", 2000), contact("b", 4000)]),
            # a terminal with a choice on either side of x need not cross it
            ("c", [], [pair, contact("c", 2500)])]
    assert layout._peak(nets) == (2000, ["a", "b"])
    assert layout._peak(nets[::-1]) == (2000, ["b", "a"])
    assert layout._peak(nets[2:]) == (0, [])


def test_channel_with_more_crossing_nets_than_rows_fails_at_once(monkeypatch):
    monkeypatch.setattr(layout, "ROWS", (layout.N_ROW, layout.LOW))
    terminals = {net: [contact(net, x), contact(net, x + 2000)] for net, x in (("a", 1000), ("b", 1500))}
    layout.Channel(layout.Board(), 5000).route(terminals, set())
    terminals["c"] = [contact("c", 1200), contact("c", 3200)]
    router = layout.Channel(layout.Board(), 5000)
    with pytest.raises(layout.LayoutError, match="3 nets must cross"):
        router.route(terminals, set())
    assert router.tried == 0


def _patched(monkeypatch, family, entries):
    widths = {f: {d: dict(t) for d, t in drives.items()} for f, drives in circuits.WIDTHS.items()}
    widths[family][1].update(entries)
    monkeypatch.setattr(circuits, "WIDTHS", widths)


def test_series_devices_of_unequal_width_stop_the_build(monkeypatch):
    # a stack node has no contact at which the diffusion could step
    _patched(monkeypatch, "c2mos", {"master_pass_in": ((0.64, 0.15), 0.42), "master_pass_clk": (0.42, 0.42)})
    with pytest.raises(layout.LayoutError, match="stack node"):
        layout.build("kh_lp__dfxtp_c2mos_1")


def test_a_wide_neighbour_across_a_supply_contact_narrows_the_contact_rows(monkeypatch):
    # the clkp PMOS shares a supply contact with the output inverter, so its diffusion comes within
    # reach of the output inverter's poly contact: 1.0 um over a 0.65 um NMOS leaves no row, 0.84 um
    # leaves the middle one
    _patched(monkeypatch, "tg", {"clkp": ((1.0, 0.18), 0.42), "q": ((0.84, 0.18), 0.65)})
    with pytest.raises(layout.LayoutError, match="no contact row"):
        layout.build("kh_lp__dfxtp_tg_1")
    _patched(monkeypatch, "tg", {"clkp": ((0.84, 0.18), 0.42), "q": ((0.84, 0.18), 0.65)})
    assert layout.build("kh_lp__dfxtp_tg_1").devices == 24


def test_a_wide_neighbour_across_a_signal_contact_stays_out_of_reach():
    # the data and master_b inverters are 1.0 um PMOS beside the split clock gates, whose PMOS poly
    # contacts sit in the high row, 0.34 um away across the shared contact
    devices = {d.name: d for d in netlist.devices(circuits.module("kh_lp__dfxtp_tg_1"))}
    assert devices["data_b_p"].w == 1.0 and devices["master_pass_p"].w == 0.42
    assert layout.build("kh_lp__dfxtp_tg_1").devices == 24


def test_jog_contact_leaves_the_high_row_to_a_narrow_left_pmos():
    # the high row at the left gate needs its PMOS no wider than 0.42 um; a wider one keeps the low
    # contact at the right gate only
    both = layout._jog_options(1000, 1720, (420, 420), (420, 420), "")
    assert {o.node for o in both} == {(1000, layout.HIGH), (1720, layout.LOW)}
    wide = layout._jog_options(1000, 1720, (425, 420), (420, 420), "")
    assert {o.node for o in wide} == {(1720, layout.LOW)}
    assert all(o.poly[0][2] - o.poly[0][0] == 330 for o in both + wide)
    # a right gate whose NMOS leaves no low row, beside a wide left PMOS, leaves the net no contact
    with pytest.raises(layout.LayoutError, match="no contact row for the jog"):
        layout._jog_options(1000, 1720, (425, 420), (420, 650), "")


def test_every_vertex_is_on_the_manufacturing_grid(tg):
    # a jog between gates of unequal length has its step halfway, which must stay on the 5 nm grid
    for polygon in tg.library.top_level()[0].polygons:
        for x, y in polygon.points:
            assert abs(x * 200 - round(x * 200)) < 1e-6 and abs(y * 200 - round(y * 200)) < 1e-6, (polygon.layer, x, y)


def npc(tg):
    return [p for p in tg.library.top_level()[0].polygons if (p.layer, p.datatype) == layout.LAYERS["npc"]]


def test_npc_reaches_either_edge_only_within_the_band(tg):
    assert npc(tg)
    assert layout.npc_off_band(npc(tg), tg.width * 1000) == []
    # the band itself reaches both edges, so that a neighbour's band merges with it
    low, high = (y / 1000 for y in layout.NPC_BAND)
    for x in (0, tg.width):
        edge = gdstk.rectangle((x - 0.001, low), (x + 0.001, high))
        assert gdstk.boolean(npc(tg), edge, "and")


def test_npc_just_past_the_band_or_inside_half_its_rule_is_found_at_either_edge():
    width = 4600
    band = layout.NPC_BAND

    def off(*rects):
        return layout.npc_off_band([gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000))
                                    for r in rects], width)

    assert off((0, band[0], width, band[1]), (135, 745, width - 135, 1930)) == []
    assert off((0, band[0] - 5, width, band[1]))
    assert off((0, band[0], width, band[1] + 5))
    assert off((130, 745, 600, 1930))
    assert off((width - 600, 745, width - 130, 1930))
    assert off() == []


def test_npc_that_leaves_the_band_stops_the_build(monkeypatch):
    monkeypatch.setattr(layout, "npc_rects", lambda licons, width: [(0, 745, width, 1930)])
    with pytest.raises(layout.LayoutError, match="npc at .* outside the band"):
        layout.build("kh_lp__dfxtp_tg_1")


def test_cell_shows_no_edge_form_of_the_kit_survey(tg):
    polygons = tg.library.top_level()[0].polygons
    shapes = {layer: [p for p in polygons if (p.layer, p.datatype) == number]
              for layer, number in edges.KIT_LAYERS.items()}
    assert edges.forms(shapes, round(tg.width * 1000)) == set()
