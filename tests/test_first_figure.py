from pathlib import Path

import pytest

from kappa_hold import catalogue, first_figure
from kappa_hold.first_figure import Device, FigureError, evaluate, figure, parse, seeds
from kappa_hold.sizes import Size
from kappa_hold.sweep import drain

CASES = Path(__file__).parent / "cases" / "first_figure"
SUPPLIES = {"VGND": 0, "VNB": 0, "VPWR": 1, "VPB": 1}


def sweep(nfet=1e-12, pfet=2e-12, per_area=1e-13, per_perimeter=2e-14, widths=(0.42, 0.65, 1.0)):
    """A sweep in which each drawn device leaks its drain junction, area and perimeter less the gate
    edge, more than the bare one."""
    out = {}
    for kind, bare in (("nfet", nfet), ("pfet", pfet)):
        for w in widths:
            area, perimeter = drain(w)
            added = per_area * area + per_perimeter * (perimeter - w)
            out[f"{kind} {w:g} 0.15"] = {"tt": {"bare": bare, "drawn": bare + added}}
    return out


def refitted(per_area, per_perimeter, held):
    """The term left free when the other, held, is held at zero: the least-squares fit of the
    sweep's currents over the free column alone."""
    rows = [drain(w) for w in (0.42, 0.65, 1.0)]
    columns = [(area, perimeter - w) for (area, perimeter), w in zip(rows, (0.42, 0.65, 1.0))]
    currents = [per_area * a + per_perimeter * p for a, p in columns]
    free = [column[1 - held] for column in columns]
    return sum(x * y for x, y in zip(free, currents)) / sum(x * x for x in free)


def latch():
    return parse((CASES / "latch.spice").read_text())


def test_levels_follow_the_conducting_devices():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 1, "ENB": 0})
    assert values["Y"] == 0 and values["Z"] == 0


def test_a_closed_pass_gate_leaves_its_far_side_floating():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 1})
    assert values["Y"] == 0 and "Z" not in values
    channel, diffusion, floating = figure(latch(), values, sweep(), "tt")
    # the inverter's PMOS has its drain low; so has the pass PMOS, whose other end floats, and the
    # pass NMOS, whose low end is at its body's level, adds nothing
    assert channel == pytest.approx(2e-12 + 2e-12, rel=1e-9, abs=0)
    assert floating == 2


def test_an_off_pmos_with_both_ends_low_counts_twice():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 1, "Z": 0})
    channel, diffusion, floating = figure(latch(), values, sweep(), "tt")
    # the pass PMOS counts at Y and at Z, the pass NMOS at neither, the inverter PMOS at Y
    assert channel == pytest.approx(2e-12 + 2 * 2e-12, rel=1e-9, abs=0)
    assert floating == 0


def test_a_held_node_opposite_a_closed_pass_gate_counts_both_pass_devices():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 1, "Z": 1})
    channel, diffusion, floating = figure(latch(), values, sweep(), "tt")
    assert channel == pytest.approx(2e-12 + 1e-12 + 2e-12, rel=1e-9, abs=0)
    assert floating == 0
    assert diffusion > 0


def test_two_levels_on_one_net_stop_the_evaluation():
    with pytest.raises(FigureError, match="joins"):
        evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 1, "ENB": 0, "Z": 1})


def test_the_junction_fit_returns_the_leakage_per_area_and_perimeter():
    per_area, per_perimeter = first_figure.junction(sweep(), "nfet", "tt")
    assert per_area == pytest.approx(1e-13, rel=1e-6, abs=0)
    assert per_perimeter == pytest.approx(2e-14, rel=1e-6, abs=0)


def test_a_junction_fit_below_zero_gives_no_junction_current():
    per_area, per_perimeter = first_figure.junction(sweep(per_area=-1e-13, per_perimeter=-2e-14), "nfet", "tt")
    assert (per_area, per_perimeter) == (0.0, 0.0)


def test_a_negative_area_term_is_refitted_not_only_clamped():
    per_area, per_perimeter = first_figure.junction(sweep(per_area=-1e-13, per_perimeter=1e-12), "nfet", "tt")
    assert per_area == 0.0
    assert per_perimeter == pytest.approx(refitted(-1e-13, 1e-12, held=0), rel=1e-9, abs=0)
    assert per_perimeter < 1e-12 - 1e-14


@pytest.mark.parametrize("terms, held", [((-1e-16, 1e-12), 0), ((1e-13, -1e-16), 1)])
def test_a_term_just_below_zero_is_held_at_zero_and_the_other_refitted(terms, held):
    fit = first_figure.junction(sweep(per_area=terms[0], per_perimeter=terms[1]), "nfet", "tt")
    assert fit[held] == 0.0
    assert fit[1 - held] == pytest.approx(refitted(*terms, held=held), rel=1e-9, abs=0)
    assert fit[1 - held] != pytest.approx(terms[1 - held], rel=1e-12, abs=0)


@pytest.mark.parametrize("terms", [(1e-16, 1e-12), (1e-13, 1e-16)])
def test_a_term_just_above_zero_is_kept(terms):
    fit = first_figure.junction(sweep(per_area=terms[0], per_perimeter=terms[1]), "nfet", "tt")
    assert fit == pytest.approx(terms, rel=1e-6, abs=1e-22)


def test_the_junction_fit_needs_two_widths():
    with pytest.raises(FigureError, match="too few nfet widths"):
        first_figure.junction(sweep(widths=(0.42,)), "nfet", "tt")
    fit = first_figure.junction(sweep(widths=(0.42, 0.65)), "nfet", "tt")
    assert fit == pytest.approx((1e-13, 2e-14), rel=1e-6, abs=0)


@pytest.mark.parametrize("entries, message", [
    ({"nfet 0.42": {"tt": {"bare": 1e-12, "drawn": 2e-12}}}, "unread sweep entry"),
    ({"nfet x 0.15": {"tt": {"bare": 1e-12, "drawn": 2e-12}}}, "unread sweep entry"),
    ({"nfet 0.42 0.15": {"tt": {"bare": 1e-12}}}, "no drawn and bare current of nfet 0.42 0.15 at tt"),
    ({"nfet 0.42 0.15": {"ss": {"bare": 1e-12, "drawn": 2e-12}}}, "no drawn and bare current"),
    ({"nfet 0.42 0.15": {"tt": {"bare": 1e-12, "drawn": "x"}}}, "no drawn and bare current"),
    ({"nfet 0.42 0.15": {"tt": {"bare": 1e-12, "drawn": float("nan")}}}, "a drawn current of nan"),
    ({"nfet 0.42 0.15": {"tt": {"bare": float("inf"), "drawn": 2e-12}}}, "a bare one of inf"),
])
def test_a_missing_or_garbled_sweep_entry_fails_the_junction_fit(entries, message):
    with pytest.raises(FigureError, match=message):
        first_figure.junction({**sweep(), **entries}, "nfet", "tt")


def test_the_junction_counts_the_perimeter_less_the_gate_edge():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 1, "Z": 1})
    channel, diffusion, floating = figure(latch(), values, sweep(), "tt")
    # Y low at the drain of the inverter PMOS and the source of the pass PMOS, Z high at the drain
    # of the pass NMOS, each 0.1 um2 and 1.0 um round a gate 0.42 um wide
    assert diffusion == pytest.approx(3 * (1e-13 * 0.1 + 2e-14 * (1.0 - 0.42)), rel=1e-6, abs=0)


@pytest.mark.parametrize("perimeter, expected", [(0.42 - 0.0101, 0.0), (0.42 - 0.0099, 1e-16)])
def test_a_junction_below_zero_leaks_nothing_as_in_the_models(perimeter, expected):
    assert first_figure.leak((1e-12, 1e-12), 0.01, perimeter, 0.42) == pytest.approx(expected, rel=1e-6, abs=1e-22)


@pytest.mark.parametrize("line, message", [
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.05 ps=0.5 w=0.42 l=0.15", "X0: no pd"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "X0: no ad, pd, as, ps"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=nan as=0.05 ps=0.5 w=0.42 l=0.15", "unread device line"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=-0.1 pd=1.0 as=0.05 ps=0.5 w=0.42 l=0.15", "unread device line"),
])
def test_a_device_without_its_diffusion_fails(line, message):
    with pytest.raises(FigureError, match=message):
        parse(line)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "unread device line"),
    ("special.spice", "no first figure for the model sky130_fd_pr__special_nfet_01v8"),
])
def test_a_garbled_netlist_or_an_unknown_model_fails(case, message):
    with pytest.raises(FigureError, match=message):
        parse((CASES / case).read_text())


def test_a_size_missing_from_the_sweep_fails():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 1, "Z": 1})
    partial = {k: v for k, v in sweep().items() if k != "pfet 0.42 0.15"}
    with pytest.raises(FigureError, match="the sweep has no pfet 0.42 0.15"):
        figure(latch(), values, partial, "tt")


def test_the_seeds_hold_the_opaque_latch():
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    low = seeds(cell, {"CLK": 0.0, "D": 1.0, "Q": 0.0})
    assert (low["slave"], low["slave_b"], low["CLK"], low["D"]) == (0, 1, 0, 1) and "master" not in low
    high = seeds(cell, {"CLK": 1.0, "D": 1.0, "Q": 1.0})
    assert (high["master"], high["master_b"]) == (0, 1) and "slave" not in high
    cleared = seeds(catalogue.get("kh_lp__dfrtp_tg_1"), {"CLK": 1.0, "D": 1.0, "Q": 0.0, "RESET_B": 0.0})
    assert "master" not in cleared and "slave" not in cleared


def test_a_pmos_passes_a_weak_0_that_adds_nothing():
    strong = {}
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 0}, strong)
    assert values["Z"] == 0 and strong["Z"] is False and strong["Y"] is True
    channel, diffusion, floating = figure(latch(), values, sweep(), "tt", strong)
    # the inverter PMOS counts at Y; the off pass NMOS sees Y at its body's level and a weak Z
    assert channel == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert floating == 1


def test_an_nmos_passes_a_weak_1_and_both_pass_devices_give_it_full_strength():
    strong = {}
    values = evaluate(latch(), {**SUPPLIES, "A": 0, "EN": 1, "ENB": 1}, strong)
    assert values["Z"] == 1 and strong["Z"] is False
    channel, diffusion, floating = figure(latch(), values, sweep(), "tt", strong)
    assert channel == pytest.approx(1e-12, rel=1e-9, abs=0)
    strong = {}
    values = evaluate(latch(), {**SUPPLIES, "A": 0, "EN": 1, "ENB": 0}, strong)
    assert values["Z"] == 1 and strong["Z"] is True


def floor_sweep(pfet=(2e-12, 1.99e-12), nfet=(1e-12, 0.99e-12)):
    """The sweep above, with a longer size of each kind whose bare off current is the second value."""
    out = sweep(nfet=nfet[0], pfet=pfet[0])
    out["pfet 1 0.25"] = {"tt": {"bare": pfet[1], "drawn": pfet[1]}}
    out["nfet 0.42 0.18"] = {"tt": {"bare": nfet[1], "drawn": nfet[1]}}
    return out


def stack(*extra):
    """Two NMOS in series from OUT to VGND through mid, and any extra devices."""
    def nfet(name, drain, gate, source):
        return Device(name, drain, gate, source, "nfet", 0.42, 0.15, 0, 0, 0, 0)
    return [nfet("top", "OUT", "A", "mid"), nfet("bottom", "mid", "B", "VGND")] + [nfet(*d) for d in extra]


PORTS = ("A", "B", "EN", "ENB", "OUT", "Z", *SUPPLIES)


def test_the_least_diffusions_follow_the_rules():
    assert (first_figure.BETWEEN_GATES, first_figure.STRIP_END, first_figure.STACK) == pytest.approx((0.28, 0.265, 0.21))


@pytest.mark.parametrize("values, picked", [((2e-12, 1.99e-12), (1.99e-12, 1.0, 0.25)),
                                            ((1.99e-12, 2e-12), (1.99e-12, 0.42, 0.15))])
def test_the_least_bare_off_current_is_taken_in_either_order(values, picked):
    assert first_figure.least_bare(floor_sweep(pfet=values), "pfet", "tt") == picked


@pytest.mark.parametrize("widths", [(0.43, 0.42), (0.42, 0.43)])
def test_the_least_width_is_taken_in_either_order(widths):
    table = [Size("nfet", w, 0.15) for w in widths]
    assert first_figure.least_width("nfet", table) == 0.42


@pytest.mark.parametrize("rows", [[("a", 1e-12, 2e-12), ("b", 2e-12, 1.01e-12)],
                                  [("b", 2e-12, 1.01e-12), ("a", 1e-12, 2e-12)]])
def test_the_worst_state_is_taken_in_either_order(rows):
    assert first_figure.worst(rows)[0] == "b"


def test_two_terminals_share_a_region_and_a_third_takes_a_strip_end():
    forms = first_figure.diffusions(latch(), PORTS)
    assert forms[("Y", "nfet")] == [0.28] and forms[("Z", "pfet")] == [0.265]
    assert first_figure.diffusions(stack(), PORTS)[("mid", "nfet")] == [0.21]
    assert first_figure.diffusions(stack(("third", "mid", "C", "VGND")), PORTS)[("mid", "nfet")] == [0.28, 0.265]
    assert first_figure.diffusions(stack(("third", "OUT", "mid", "VGND")), PORTS)[("mid", "nfet")] == [0.28]


def test_the_floor_counts_the_first_figures_terminals_at_the_least_size_and_diffusion():
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 1, "Z": 1})
    channel, diffusion, terminals, nodes = first_figure.floor(latch(), values, floor_sweep(), "tt", PORTS)
    # the inverter and pass PMOS at Y, the pass NMOS at Z; Y low on two PMOS, Z high on one NMOS
    assert terminals == 3 and nodes == [("Y", "pfet"), ("Z", "nfet")]
    assert channel == pytest.approx(2 * 1.99e-12 + 0.99e-12, rel=1e-9, abs=0)
    # a region between two gates has only its sides, a strip end also its far edge
    between = 1e-13 * 0.28 * 0.42 + 2e-14 * 2 * 0.28
    end = 1e-13 * 0.265 * 0.42 + 2e-14 * (2 * 0.265 + 0.42)
    assert diffusion == pytest.approx(between + end, rel=1e-6, abs=0)


def test_the_floor_leaves_out_a_weak_level():
    strong = {}
    values = evaluate(latch(), {**SUPPLIES, "A": 1, "EN": 0, "ENB": 0}, strong)
    channel, diffusion, terminals, nodes = first_figure.floor(latch(), values, floor_sweep(), "tt", PORTS, strong)
    assert terminals == 1 and nodes == [("Y", "pfet")]


@pytest.mark.parametrize("entries, message", [
    ({"pfet 0.42": {"tt": {"bare": 1e-12}}}, "unread sweep entry"),
    ({"pfet 0.42 0.15": {"ss": {"bare": 1e-12}}}, "no bare current of pfet 0.42 0.15 at tt"),
    ({"pfet 0.42 0.15": {"tt": {"bare": "x"}}}, "no bare current"),
    ({"pfet 0.42 0.15": {"tt": {"bare": float("nan")}}}, "a bare current of nan"),
    ({"nfet 0.42 0.15": {"tt": {"bare": 1e-12}}}, "the sweep has no pfet"),
])
def test_a_missing_or_garbled_sweep_entry_fails_the_floor(entries, message):
    with pytest.raises(FigureError, match=message):
        first_figure.least_bare(entries, "pfet", "tt")


def test_no_size_of_a_kind_or_no_state_fails_the_floor():
    with pytest.raises(FigureError, match="the size table has no pfet"):
        first_figure.least_width("pfet", [Size("nfet", 0.42, 0.15)])
    with pytest.raises(FigureError, match="no state"):
        first_figure.worst([])


def test_the_floor_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert first_figure.main(["floor", "kh_lp__dfxtp_tg_1", "ss"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "kh_lp__dfxtp_tg_1.spice").write_text((CASES / "latch.spice").read_text())
    (tmp_path / "build" / "sweep").mkdir()
    (tmp_path / "build" / "sweep" / "leakage.json").write_text("{garbled")
    assert first_figure.main(["floor", "kh_lp__dfxtp_tg_1", "ss"]) == 1
    assert "unread build/sweep/leakage.json" in capsys.readouterr().err
