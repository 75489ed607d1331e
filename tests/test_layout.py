import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
from ortools.sat.python import cp_model

from kappa_hold import catalogue, circuits, edges, layout, netlist, rules, sticks
from kappa_hold.netlist import Device

ROOT = Path(__file__).parent.parent
diffusion = sys.modules["kappa_hold.layout.diffusion"]
place = sys.modules["kappa_hold.layout.place"]
model = sys.modules["kappa_hold.layout.model"]


def devices(name="kh_lp__dfxtp_tg_1"):
    return {d.name: d for d in netlist.devices(circuits.module(name))}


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


# a chain of two inverters, D to x to Q, on one strip that shares its supply contact
SMALL = catalogue.Cell("kh_lp__small", "small", 1, ("D",), "none", True, 4)
SMALL_DEVICES = {d.name: d for d in (
    Device("a_p", "sky130_fd_pr__pfet_01v8_hvt", "x", "D", "VPWR", "VPB", 0.42, 0.15),
    Device("a_n", "sky130_fd_pr__nfet_01v8", "x", "D", "VGND", "VNB", 0.42, 0.15),
    Device("b_p", "sky130_fd_pr__pfet_01v8_hvt", "Q", "x", "VPWR", "VPB", 0.42, 0.15),
    Device("b_n", "sky130_fd_pr__nfet_01v8", "Q", "x", "VGND", "VNB", 0.42, 0.15))}
SMALL_STICK = sticks.Stick((sticks.Strip((sticks.Gate("a_p", "a_n"), sticks.Gate("b_p", "b_n"))),))


def small(sites, limit=model.DETERMINISTIC_LIMIT):
    placement = layout.place(SMALL, SMALL_STICK, SMALL_DEVICES)
    return layout.solve(placement, sites * layout.SITE, catalogue.ports(SMALL), limit)


def test_small_stick_routes_and_one_site_narrower_is_infeasible():
    assert small(4).status == "OPTIMAL"
    assert small(3).status == "INFEASIBLE"


def test_small_stick_joins_x_from_its_contacts_to_the_second_gate():
    solved = small(4)
    li1 = [rect for layer, rect, net in solved.shapes if layer == "li1" and net == "x"]
    assert li1
    assert set(solved.landings) == {"D", "Q"}


def test_limit_too_small_for_a_verdict_stops_the_build():
    assert small(4, limit=1e-6).status == "UNKNOWN"
    with pytest.raises(layout.LayoutError, match="UNKNOWN"):
        layout.solve_cell("kh_lp__dfxtp_tg_1", limit=1e-6)


def test_a_rule_missing_from_the_rule_table_fails(monkeypatch):
    table = dict(rules.RULES)
    del table["li.3"]
    monkeypatch.setattr(rules, "RULES", table)
    with pytest.raises(KeyError, match="li.3"):
        small(4)


def test_contacts_stand_at_licon_11_from_their_gates():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    placement = layout.place(cell, sticks.TG, devices())
    least = {(i, j): gap for i, j, gap in placement.gaps}
    # clkb's 0.18 um PMOS and 0.15 um NMOS: the longer gate sets the contact
    assert least[(0, 1)] == 90 + rules.rule("licon.11") + 85
    # the stack node between the master feedback gates keeps poly.2 between them
    assert least[(7, 8)] + least[(8, 9)] == 90 + rules.rule("poly.2") + 90


def pair_allowed(first, second, distance, apart):
    """Whether two shapes, each a (layer, owner, x0, y0, x1, y1) on a slot of its own, may both be
    drawn with the second slot apart from the first."""
    m = model.Model.__new__(model.Model)
    m.m = cp_model.CpModel()
    m.right = 3
    m.x = [m.m.NewConstant(0), m.m.NewConstant(1000 // model.GRID),
           m.m.NewConstant((1000 + apart) // model.GRID), m.m.NewConstant(10000 // model.GRID)]
    m.gaps = [(0, 1, 1000), (1, 2, 0), (2, 3, 0)]
    m._bounds()
    m.distances, m.owned = {}, {}
    shapes = []
    for slot, (layer, owner, x0, y0, x1, y1) in ((1, first), (2, second)):
        shape = model.Shape(layer, owner, slot, x0, slot, x1, y0, y1)
        shape.lit = m.m.NewBoolVar("")
        m.m.Add(shape.lit == 1)
        shapes.append(shape)
    m._pair(shapes[0], shapes[1], distance)
    m._pair(shapes[1], shapes[0], distance)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    return solver.StatusName(solver.Solve(m.m)) == "OPTIMAL"


@pytest.mark.parametrize("layer,other,name,half", [
    ("li1", "li1", "li.3", 85),
    ("met1", "met1", "m1.2", 70),
    ("mcon", "mcon", "ct.2", 85),
    ("poly", "poly", "poly.2", 75),
    ("polylicon", "ndiff", "licon.14", 85),
    ("licon", "poly", "licon.11", 85),
])
def test_two_shapes_just_inside_and_just_past_each_rule_in_both_orders(layer, other, name, half):
    distance = rules.rule(name)
    a = (layer, "a", -half, 0, half, 200)
    b = (other, "b", -half, 0, half, 200)
    assert model._spacing()[(layer, other)] == distance
    for first, second in ((a, b), (b, a)):
        assert pair_allowed(first, second, distance, 2 * half + distance)
        assert not pair_allowed(first, second, distance, 2 * half + distance - model.GRID)


def test_shapes_of_one_owner_that_overlap_merge():
    a = ("li1", "a", -85, 0, 85, 200)
    assert pair_allowed(a, ("li1", "a", -85, 0, 85, 200), rules.rule("li.3"), 100)


def test_digest_follows_the_netlist_and_the_layout_source(monkeypatch, tmp_path):
    name = "kh_lp__dfxtp_tg_1"
    first = layout.digest(name)
    assert layout.digest(name) == first
    spice = netlist.spice
    monkeypatch.setattr(netlist, "spice", lambda cell: spice(cell).replace("w=1 ", "w=0.84 "))
    assert layout.digest(name) != first
    monkeypatch.setattr(netlist, "spice", spice)
    for path in layout.SOURCE.glob("*.py"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    monkeypatch.setattr(layout, "SOURCE", tmp_path)
    assert layout.digest(name) == first
    (tmp_path / "draw.py").write_text((tmp_path / "draw.py").read_text() + "\n")
    assert layout.digest(name) != first


DRAWN = [cell.name for cell in catalogue.drawn()]
DEVICES = {"kh_lp__dfxtp_tg_1": 24, "kh_lp__dfxtp_c2mos_1": 26, "kh_lp__dfrtp_tg_1": 28}


@pytest.fixture(scope="module", params=DRAWN)
def tg(request):
    # the build's own folders, so that make finds these cells solved
    drawn, _ = layout.write(request.param, "build/gds")
    return drawn


def test_unchanged_digest_is_not_solved_again(tg, monkeypatch, tmp_path):
    calls = []
    solved = tg.solved

    def counted(name, sites=None, limit=None):
        calls.append(name)
        return solved, [(round(solved.width / layout.SITE), solved, 0.0)]
    monkeypatch.setattr(layout, "solve_cell", counted)
    layout.write(tg.name, tmp_path / "gds", reports=tmp_path / "layout")
    layout.write(tg.name, tmp_path / "gds", reports=tmp_path / "layout")
    assert calls == [tg.name]
    spice = netlist.spice
    monkeypatch.setattr(netlist, "spice", lambda cell: spice(cell) + "* changed\n")
    layout.write(tg.name, tmp_path / "gds", reports=tmp_path / "layout")
    assert calls == [tg.name, tg.name]


def test_one_cell_solved_into_two_empty_folders_gives_the_same_gds(tmp_path):
    # two processes with different hash seeds, so that no set order can reach the layout
    script = ("import sys; from kappa_hold import layout; "
              "layout.write('kh_lp__dfxtp_tg_1', sys.argv[1], reports=sys.argv[2])")
    runs = []
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=seed)
        runs.append(subprocess.Popen([sys.executable, "-c", script, str(tmp_path / f"gds{seed}"), str(tmp_path / f"layout{seed}")],
                                     env=env, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    for run in runs:
        _, err = run.communicate(timeout=600)
        assert run.returncode == 0, err
    first, second = (tmp_path / f"gds{seed}" / "kh_lp__dfxtp_tg_1.gds" for seed in ("1", "2"))
    assert first.read_bytes() == second.read_bytes()


def test_cell_is_whole_sites_on_the_row_height(tg):
    assert round(tg.width * 1000) % layout.SITE == 0
    assert round(tg.width * 1000) // layout.SITE == catalogue.get(tg.name).sites
    assert tg.height == 2.72
    assert tg.devices == DEVICES[tg.name]


def test_pins_land_on_router_track_crossings(tg):
    for net in catalogue.get(tg.name).pins + ("Q",):
        x, y = [label for label in tg.library.cells[0].labels if label.text == net][0].origin
        kx = (round(x * 1000) - layout.ACCESS_X[0]) / layout.ACCESS_X[1]
        ky = (round(y * 1000) - layout.ACCESS_Y[0]) / layout.ACCESS_Y[1]
        assert kx == int(kx) and ky == int(ky), (net, x, y)
        # room for the block router's stacked vias: no met1 of the cell within m1.2 of the met1
        # of M1M2_PR (0.32 by 0.26 um) or of L1M1_PR turned (0.23 by 0.29 um), as the kit's decks
        # measure it, corner to corner
        pad = layout.box(round(x * 1000), round(y * 1000), 160, 145)
        for rect in tg.shapes["met1"]:
            assert layout.gap(pad, tuple(round(v * 1000) for v in rect)) >= 140, (net, rect)


def test_internal_nets_are_labelled_on_li1(tg):
    texts = {label.text for label in tg.library.cells[0].labels if label.layer == 67}
    assert set(layout.INTERNAL_LABELS) <= texts


def test_metal_keeps_half_its_spacing_inside_the_cell_edges(tg):
    width = tg.width
    for layer, space in (("li1", 0.17), ("met1", 0.14)):
        for rect in tg.shapes[layer]:
            if rect[1] < 0 or rect[3] > tg.height:
                continue
            assert rect[0] >= space / 2 - 1e-9 and rect[2] <= width - space / 2 + 1e-9, (layer, rect)


def test_stack_nodes_take_no_contact():
    cell = catalogue.get("kh_lp__dfxtp_c2mos_1")
    stacks = place.stack_nets(cell, devices("kh_lp__dfxtp_c2mos_1"))
    expected = {f"{latch}_{kind}_{side}" for latch in ("master", "slave") for kind in ("pass", "hold")
                for side in ("pm", "nm")}
    assert stacks == expected


def test_a_third_terminal_makes_a_node_a_contact():
    cell = catalogue.get("kh_lp__dfxtp_c2mos_1")
    found = devices("kh_lp__dfxtp_c2mos_1")
    found["extra_n"] = dataclasses.replace(found["q_n"], name="extra_n", d="master_pass_nm")
    assert "master_pass_nm" not in place.stack_nets(cell, found)
    assert "master_pass_pm" in place.stack_nets(cell, found)


def test_single_device_strip_turns_either_way():
    chains = place._chains(devices("kh_lp__dfxtp_c2mos_1"), ["q_p"], "PMOS")
    assert chains == [["VPWR", "Q"], ["Q", "VPWR"]]


def test_nand_strips_end_on_a_signal_in_one_diffusion_only():
    cell = catalogue.get("kh_lp__dfrtp_tg_1")
    found = devices(cell.name)
    stacks = place.stack_nets(cell, found)
    # the clocked NAND's parallel PMOS end on master_fb_pm, and its three NMOS run in series
    p_nets, n_nets = place.orient(found, sticks.TG_RESET.strips[0], stacks)
    assert p_nets[-4:] == ["master", "master_fb_pm", "VPWR", "master_fb_pm"]
    assert n_nets[-4:] == ["master", None, None, "VGND"]
    p_nets, n_nets = place.orient(found, sticks.TG_RESET.strips[2], stacks)
    assert p_nets[-3:] == ["VPWR", "slave_b", "VPWR"]
    assert n_nets[-3:] == ["VGND", None, "slave_b"]


def test_a_wider_neighbour_keeps_poly_7_past_its_gate_and_poly_4_from_the_next():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    placement = layout.place(cell, sticks.TG, devices())
    least = {(i, j): gap for i, j, gap in placement.gaps}
    # data_b's 1.0 um PMOS (0.25 um long) beside master_pass's 0.42 um PMOS (0.18 um long)
    assert least[(3, 5)] == 125 + rules.rule("poly.7") + rules.rule("poly.4") + 90


def test_every_vertex_is_on_the_manufacturing_grid(tg):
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


def test_npc_that_leaves_the_band_stops_the_drawing(monkeypatch, tg):
    draw = sys.modules["kappa_hold.layout.draw"]
    monkeypatch.setattr(draw, "npc_rects", lambda licons, width: [(0, 745, width, 1930)])
    cell, _, found = layout.inputs(tg.name)
    with pytest.raises(layout.LayoutError, match="npc at .* outside the band"):
        draw.draw(cell, found, tg.solved)


def test_cell_shows_no_edge_form_of_the_kit_survey(tg):
    polygons = tg.library.top_level()[0].polygons
    shapes = {layer: [p for p in polygons if (p.layer, p.datatype) == number]
              for layer, number in edges.KIT_LAYERS.items()}
    assert edges.forms(shapes, round(tg.width * 1000)) == set()


CASES = Path(__file__).parent / "cases" / "layout"


def test_extracted_diffusion_sums_drains_and_sources_by_net_and_kind():
    found = diffusion.extracted((CASES / "two_devices.spice").read_text())
    assert found[("x", "pfet")] == pytest.approx((0.2, 1.4))
    assert found[("x", "nfet")] == pytest.approx((0.1, 1.2))
    assert found[("VGND", "nfet")] == pytest.approx((0.05 + 0.05, 0.8 + 0.8))


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(diffusion.DiffusionError, match="no number for ad"):
        diffusion.extracted((CASES / "garbled.spice").read_text())
    with pytest.raises(diffusion.DiffusionError, match="no device"):
        diffusion.extracted("* nothing\n")
    with pytest.raises(diffusion.DiffusionError, match="not a device"):
        diffusion.extracted("X0 x A VPWR sky130_fd_pr__pfet_01v8_hvt\n")


def test_a_node_just_past_the_tolerance_disagrees_in_either_direction():
    netlist_side = {("x", "nfet"): (0.2, 2.0)}
    assert diffusion.disagreements({("x", "nfet"): (0.2098, 2.0)}, netlist_side, 0.05) == []
    for area in (0.2102 * 1.0, 0.2 * 0.9495):
        assert diffusion.disagreements({("x", "nfet"): (area, 2.0)}, netlist_side, 0.05)
    for perimeter in (2.102, 1.898):
        assert diffusion.disagreements({("x", "nfet"): (0.2, perimeter)}, netlist_side, 0.05)
    assert diffusion.disagreements({("y", "nfet"): (0.2, 2.0)}, netlist_side, 0.05)
