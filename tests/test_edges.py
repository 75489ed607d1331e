import tomllib
from pathlib import Path

import gdstk
import pytest

from kappa_hold import edges
from kappa_hold.edges import ABOVE, APART, BELOW, EdgeError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "edges"
WIDTH = 1380


def rect(x0, y0, x1, y1):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


def shown(layer, *rects, width=WIDTH):
    return edges.forms({layer: [rect(*r) for r in rects]}, width)


def test_a_shape_just_inside_half_its_rule_of_either_edge_shows_a_form():
    form = "poly within half of poly.2 of the edge"
    assert shown("poly", (104, 500, 300, 800)) == {form}
    assert shown("poly", (105, 500, 300, 800)) == set()
    assert shown("poly", (WIDTH - 300, 500, WIDTH - 104, 800)) == {form}
    assert shown("poly", (WIDTH - 300, 500, WIDTH - 105, 800)) == set()
    assert shown("met1", (69, 500, 300, 800)) == {"met1 within half of m1.2 of the edge"}
    assert shown("met1", (70, 500, 300, 800)) == set()


def test_rails_show_no_form_but_a_shape_beside_them_does():
    assert shown("li1", (0, -85, WIDTH, 85), (0, 2635, WIDTH, 2805)) == set()
    assert shown("met1", (0, -240, WIDTH, 240)) == set()
    assert shown("li1", (0, -85, 100, 90)) == {"li1 within half of li.3 of the edge"}
    assert shown("met1", (0, 2475, 100, 2960)) == {"met1 within half of m1.2 of the edge"}


def test_npc_in_the_band_shows_no_form_and_just_past_either_end_does():
    assert shown("npc", (0, 975, WIDTH, 1345)) == set()
    assert shown("npc", (0, 970, WIDTH, 1345)) == {BELOW}
    assert shown("npc", (0, 975, WIDTH, 1350)) == {ABOVE}
    assert shown("npc", (0, 975, 400, 1345), (WIDTH - 400, 975, WIDTH, 1350)) == {ABOVE}


def test_npc_outside_the_band_counts_within_half_its_rule_of_the_edge():
    assert shown("npc", (135, 700, 600, 1900)) == {APART}
    assert shown("npc", (130, 700, 600, 1900)) == {BELOW, ABOVE, APART}


def test_npc_apart_from_the_edge_counts_within_its_rule():
    assert shown("npc", (269, 1500, 600, 1800)) == {APART}
    assert shown("npc", (270, 1500, 600, 1800)) == set()
    assert shown("npc", (WIDTH - 600, 1500, WIDTH - 269, 1800)) == {APART}
    assert shown("npc", (WIDTH - 600, 1500, WIDTH - 270, 1800)) == set()


def test_unknown_layer_fails():
    with pytest.raises(EdgeError, match="unknown layer"):
        edges.forms({"nwell": [rect(0, 0, 10, 10)]}, WIDTH)


def test_the_cell_showing_more_new_forms_is_chosen_in_either_order():
    wide = {"fixed": set(), "two": {"a", "b"}, "one": {"a"}}
    sites = {"fixed": 1, "two": 9, "one": 1}
    assert edges.choose(wide, sites, ("fixed",)) == (["fixed", "two"], [])
    assert edges.choose(dict(reversed(wide.items())), sites, ("fixed",)) == (["fixed", "two"], [])


def test_of_two_cells_showing_the_same_form_the_narrower_is_chosen_in_either_order():
    cells = {"fixed": set(), "broad": {"a"}, "slim": {"a"}}
    assert edges.choose(cells, {"fixed": 1, "broad": 3, "slim": 2}, ("fixed",))[0] == ["fixed", "slim"]
    assert edges.choose(cells, {"fixed": 1, "broad": 2, "slim": 3}, ("fixed",))[0] == ["fixed", "broad"]


def test_forms_shown_by_the_fixed_neighbours_add_no_cell():
    cells = {"fixed": {"a"}, "other": {"a"}}
    assert edges.choose(cells, {"fixed": 1, "other": 1}, ("fixed",)) == (["fixed"], [])


def test_forms_past_the_last_place_are_left_out():
    cells = {f"c{k}": {f"form{k}"} for k in range(edges.MOST_NEIGHBOURS + 2)}
    sites = {name: 1 for name in cells}
    chosen, left_out = edges.choose(cells, sites, ())
    assert len(chosen) == edges.MOST_NEIGHBOURS
    assert len(left_out) == 2


def test_a_fixed_neighbour_that_is_not_a_row_cell_fails():
    with pytest.raises(EdgeError, match="not a row cell"):
        edges.choose({"a": set()}, {"a": 1}, ("nokit_cell",))


def test_junctions_agree_with_the_counts_that_signoff_printed():
    # signoff's abutment check printed 81 junctions with five neighbours, and "500 of 501" laid with forty
    assert edges.junctions(3, 5) == 81
    assert edges.junctions(3, 40) == 501
    assert edges.junctions(9, 9) == 495


def test_row_cells_are_core_cells_on_the_unithd_site_at_the_row_height():
    found = edges.macros((CASES / "two_cells.lef").read_text())
    assert set(found) == {"test_wide", "test_narrow", "test_tall", "test_block"}
    assert found["test_wide"].width == 1380 and found["test_wide"].height == 2720
    assert [m.name for m in edges.row_cells(found)] == ["test_narrow", "test_wide"]


def test_macro_without_size_and_lef_without_macro_fail():
    with pytest.raises(EdgeError, match="no CLASS or SIZE"):
        edges.macros((CASES / "no_size.lef").read_text())
    with pytest.raises(EdgeError, match="no MACRO"):
        edges.macros((CASES / "no_macro.lef").read_text())


def write_gds(path, names):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in names:
        cell = library.new_cell(name)
        if name == "test_wide":
            cell.add(gdstk.rectangle((0, 0.97), (1.38, 1.345), layer=95, datatype=20))
    library.write_gds(str(path))
    return path


def test_survey_reads_each_row_cell_of_the_lef_from_the_gds(tmp_path):
    gds = write_gds(tmp_path / "cells.gds", ["test_wide", "test_narrow"])
    cell_forms, sites = edges.survey(CASES / "two_cells.lef", gds)
    assert cell_forms == {"test_wide": {BELOW}, "test_narrow": set()}
    assert sites == {"test_wide": 3, "test_narrow": 1}


def test_survey_of_a_cell_missing_from_the_gds_or_of_a_missing_file_fails(tmp_path):
    gds = write_gds(tmp_path / "cells.gds", ["test_wide"])
    with pytest.raises(EdgeError, match="test_narrow is in the LEF but not in the GDS"):
        edges.survey(CASES / "two_cells.lef", gds)
    with pytest.raises(EdgeError, match="does not exist"):
        edges.survey(CASES / "two_cells.lef", tmp_path / "none.gds")
    with pytest.raises(EdgeError, match="does not exist"):
        edges.survey(tmp_path / "none.lef", gds)


def test_kit_paths_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(EdgeError, match="PDK_ROOT"):
        edges.kit_paths()


@pytest.fixture(scope="module")
def kit():
    return edges.survey(*edges.kit_paths())


def test_abutment_neighbours_are_the_survey_choice(kit):
    config = tomllib.loads((ROOT / "signoff" / "kh_lp.toml").read_text())
    chosen, left_out = edges.choose(*kit, edges.DEFAULTS + edges.NAMED)
    assert config["library"]["abuts"] == chosen
    assert left_out == []


def test_committed_report_is_the_one_the_survey_writes(kit):
    assert (ROOT / "doc" / "kit_edges.rst").read_text() == edges.report(*kit)
