from pathlib import Path

import pytest

from kappa_hold import catalogue, first_figure
from kappa_hold.first_figure import FigureError, evaluate, figure, parse, seeds

CASES = Path(__file__).parent / "cases" / "first_figure"
SUPPLIES = {"VGND": 0, "VNB": 0, "VPWR": 1, "VPB": 1}


def sweep(nfet=1e-12, pfet=2e-12, per_area=1e-13, per_perimeter=2e-14):
    """A sweep in which each drawn device leaks its drain junction more than the bare one."""
    from kappa_hold.sweep import drain
    out = {}
    for kind, bare in (("nfet", nfet), ("pfet", pfet)):
        for w in (0.42, 0.65, 1.0):
            area, perimeter = drain(w)
            added = per_area * area + per_perimeter * perimeter
            out[f"{kind} {w:g} 0.15"] = {"tt": {"bare": bare, "drawn": bare + added}}
    return out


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
