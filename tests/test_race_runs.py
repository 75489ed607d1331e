"""Second simulations of the hold and race figures of the studies' last signoff run, on the
extracted netlists in build/, and the signoff rows on the hold difference.

These run after `make all` (the `built` mark), which leaves the study's output in the signoff
run folder. Each figure is checked at one point with plain ngspice -b decks written here.
"""

import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kappa_hold import race
from kappa_hold.characterise.run import NS, ramp
from kappa_hold.comparison import read_log
from kappa_hold.ngspice import models, settings
from plain import run_plain

pytestmark = pytest.mark.built

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
CELL = "kh_lp__dfxtp_tg_1"
RUNS = BUILD / "signoff" / "kh_lp" / "spec" / "hold_race_dfxtp_tg_1"
PS = 1e-12


def study(corner="tt"):
    """The figures that the hold and race study printed at a corner, and its trials."""
    run = RUNS / corner
    figures = read_log(run / "command.log")
    lines = (run / "hold_race" / "trials.csv").read_text().splitlines()
    names = lines[0].split(",")
    trials = [dict(zip(names, line.split(","))) for line in lines[1:]]
    return figures, trials


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edges(level, moves, slew_ns):
    """Points of a wave that starts at a level and takes each (50% time, level) in turn."""
    r = ramp(slew_ns)
    points = [(0.0, level)]
    for at, to in moves:
        points += [(at - r / 2, level), (at + r / 2, to)]
        level = to
    return points


def plain(folder, copies, measures, corner="tt"):
    """A plain ngspice -b deck of the extracted cell at a corner, with a capacitor on clkb of each
    copy. copies: (D points, clkb load in F); measures: .meas lines. Returns the measures."""
    options, _, corners = settings()
    vdd, temp, process = corners[corner]["vdd"], corners[corner]["temp"], corners[corner]["process"]
    netlist = (BUILD / "extracted" / f"{CELL}.spice").read_text()
    netlist = netlist.replace(".ends", "Cplain clkb VGND {cload}\n.ends", 1)
    netlist = netlist.replace(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q", f".subckt {CELL} CLK D VGND VNB VPB VPWR Q cload=0", 1)
    (folder / "cell.spice").write_text(netlist)
    r0, f0, r1, stop = race.timeline()
    clock = edges(0.0, [(r0, 1.0), (f0, 0.0), (r1, 1.0)], race.CLK_SLEW)
    lines = ["plain hold and race decks", f".lib {models()} {process}", ".include cell.spice", f".option {options}", f".temp {temp:g}",
             f"vp p 0 {vdd}", f"vc c 0 {pwl([(t, v * vdd) for t, v in clock])}"]
    for k, (d, load) in enumerate(copies):
        lines += [f"vd{k} d{k} 0 {pwl([(t, v * vdd) for t, v in d])}",
                  f"x{k} c d{k} 0 0 p p q{k} {CELL} cload={load:.6g}", f"cq{k} q{k} 0 5f"]
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.6g}"] + measures + ["quit", ".endc", ".end"]
    log = run_plain(folder, lines)
    assert "failed" not in log.lower(), log[-2000:]
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}


def test_hold_agrees_with_plain_transients(tmp_path):
    """At tt a D change 2 ps after the study's hold of each sense keeps Q in a plain deck, and
    one 5 ps before it loses Q. The 2 ps allow for the study's resolution of 0.8 ps and for the
    time steps of a shared transient, which differ from those of a deck of four copies."""
    figures, _ = study()
    r0, f0, r1, stop = race.timeline()
    copies, measures = [], []
    for sense, keep in race.HOLD_CASES.items():
        hold = figures[f"hold_{sense}_ps"] * PS
        for th in (hold + 2 * PS, hold - 5 * PS):
            d = edges(1.0 - keep, [(f0 + race.LEVEL / 2, keep), (r1 + th, 1.0 - keep)], race.D_SLEW)
            measures.append(f"meas tran qend{len(copies)} find v(q{len(copies)}) at={stop:.6g}")
            copies.append((d, 0.0))
    found = plain(tmp_path, copies, measures)
    for k, (sense, keep) in enumerate(race.HOLD_CASES.items()):
        at_hold, earlier = found[f"qend{2 * k}"], found[f"qend{2 * k + 1}"]
        assert abs(at_hold - keep * 1.8) < 0.18, (sense, at_hold)
        assert abs(earlier - (1.0 - keep) * 1.8) < 0.18, (sense, earlier)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_the_liberty_hold_table_lies_near_the_study(sense):
    """The Liberty hold table of kh_lp__dfxtp_tg_1 at tt, read between its points at 0.01 and
    0.5 ns for CLK slew 0.15 ns and D slew 0.05 ns, lies within 12 ps of the study's hold, which
    is as close as that coarse grid allowed when the test was written."""
    figures, _ = study()
    library = parse_liberty((BUILD / "lib" / "kh_lp__tt_025C_1v80.lib").read_text())
    group = next(c for c in library.get_groups("cell") if c.args[0] == CELL)
    pin = next(p for p in group.get_groups("pin") if p.args[0] == "D")
    timing = next(t for t in pin.get_groups("timing") if t["timing_type"] == "hold_rising")
    # rows are CLK slew, columns D slew, at 0.01, 0.5 and 1.5 ns
    a, b = (0.15 - 0.01) / (0.5 - 0.01), (0.05 - 0.01) / (0.5 - 0.01)
    table = {"rise": "rise_constraint", "fall": "fall_constraint"}[sense]
    v = np.array(timing.get_groups(table)[0].get_array("values"), dtype=float) * NS
    between = (1 - a) * (1 - b) * v[0][0] + (1 - a) * b * v[0][1] + a * (1 - b) * v[1][0] + a * b * v[1][1]
    assert abs(between - figures[f"hold_{sense}_ps"] * PS) < 12 * PS, (sense, between, figures[f"hold_{sense}_ps"])


def load_for(trials, case, lag_ps):
    """The clkb load that gives a lag, on the line between the study's trials around it."""
    points = sorted((float(t["value"]), float(t["lag_ps"])) for t in trials
                    if t["cell"] == CELL and t["kind"] == "race" and t["case"] == case and t["lag_ps"])
    loads, lags = zip(*points)
    assert lags[0] < lag_ps < lags[-1], (case, lag_ps, lags)
    return float(np.interp(lag_ps, lags, loads))


def test_race_margin_agrees_with_two_plain_transients(tmp_path):
    """The least race case of kh_lp__dfxtp_tg_1 at tt in plain decks: clkb loaded for the
    margin less 5 ps of lag keeps Q, and for the margin plus 5 ps loses it. The lag is read
    against an unloaded copy in the same deck."""
    figures, trials = study()
    margins = {case: figures[f"race_margin_{case}_ps"] for case in race.RACE_CASES}
    case = min(margins, key=margins.get)
    assert margins[case] == pytest.approx(figures["race_lag_margin_ps"], abs=0, rel=1e-6)
    edge, phase, value = race.RACE_CASES[case]
    assert (edge, phase) == ("rise", "clkb"), "the second simulation covers a rising-edge case"
    r0, f0, r1, stop = race.timeline()
    d = edges(value, [(r1 + race.RACE_AFTER, 1.0 - value)], race.D_SLEW)
    targets = (figures["race_lag_margin_ps"] - 5, figures["race_lag_margin_ps"] + 5)
    copies = [(d, 0.0)] + [(d, load_for(trials, case, lag)) for lag in targets]
    start = r1 - ramp(race.CLK_SLEW) / 2
    measures = []
    for k in range(len(copies)):
        measures += [f"meas tran fall{k} when v(x{k}.clkb)=0.9 fall=1 td={start:.6g}",
                     f"meas tran qmax{k} max v(q{k}) from={start:.6g} to={stop:.6g}",
                     f"meas tran qmin{k} min v(q{k}) from={start:.6g} to={stop:.6g}"]
    found = plain(tmp_path, copies, measures)
    rail = value * 1.8
    for k, target in ((1, targets[0]), (2, targets[1])):
        lag = (found[f"fall{k}"] - found["fall0"]) / PS
        assert abs(lag - target) < 2.0, (k, lag, target)
    keeps = [max(abs(found[f"qmax{k}"] - rail), abs(found[f"qmin{k}"] - rail)) <= 0.18 for k in range(3)]
    assert keeps == [True, True, False], found


def test_a_hold_difference_of_minus_30_ps_meets_its_row(tmp_path):
    """Each hold row of the configuration, with its bench's as_printed, judged by signoff on a
    deck that prints -30 ps: the earlier hold must pass, not fail on its sign."""
    config = tomllib.loads((ROOT / "signoff" / "kh_lp.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    benches = {b["name"]: b for b in config["bench"]}
    rows = [r for r in config.get("spec", []) + limits.get("spec", []) if "_less_kit_ps" in r["figure"] and "max" in r]
    assert len(rows) == 6, [r["name"] for r in rows]
    for row in rows:
        bench, figure = row["figure"].split(".")
        deck = tmp_path / f"{row['name']}.sp"
        deck.write_text("* prints a hold difference of -30 ps beside one kh_lp cell\n"
                        f"vdd vpwr 0 {{vdd}}\nx1 0 0 0 0 vpwr vpwr q {CELL}\n"
                        f".control\nop\necho \"{figure} = -30\"\n.endc\n.end\n")
        scratch = tmp_path / "minus_30.toml"
        scratch.write_text(
            'kind = "cells"\nkit = "sky130"\n'
            '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
            f'[library]\ncells = ["{CELL}"]\nlayout = "build/gds/{{cell}}.gds"\nschematic = "build/spice/{{cell}}.spice"\n'
            f'[[bench]]\nname = "{bench}"\ndeck = "{deck}"\nas_printed = {benches[bench].get("as_printed", [])!r}\n'
            f'[[spec]]\nname = "{row["name"]}"\nfigure = "{row["figure"]}"\nmax = {row["max"]}\n')
        run = subprocess.run(["signoff", "sim", str(scratch), bench], cwd=ROOT, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
        out = run.stdout + run.stderr
        assert f"row {row['name']}, met: -30" in out, out[-2000:]


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the cells drawn by the layout model (commit 57113b3), the plain deck at the clkb lag "
    "of the first lost rising-edge trial with D rising at ss kept Q within 41 mV of 0 (within 1 mV in the "
    "run at 5264531, in the kit's compatibility mode), where the study's shared transient lost it, so the "
    "two decks disagree at the race boundary"))
def test_master_crosses_first_in_the_first_lost_rising_edge_races_at_ss(tmp_path):
    """At ss the study records, for each race trial, when master and slave first cross 50% and
    the level of clkb when master does. A plain deck at the loads of the first lost trial of each
    rising-edge case finds master crossing first, within 10 ps of the study's time and 0.1 V of
    its clkb level, and slave after it; a copy without the load keeps Q. With D falling master
    rises through the pass gate's PMOS half and with D rising falls through its NMOS half, so the
    two clkb levels lie far apart, and a swapped edge or D sense would fall outside the bounds."""
    figures, trials = study("ss")
    vdd = settings()[2]["ss"]["vdd"]
    r0, f0, r1, stop = race.timeline()
    start = r1 - ramp(race.CLK_SLEW) / 2
    cases = [case for case, (edge, _, _) in race.RACE_CASES.items() if edge == "rise"]
    copies, measures, read = [], [], {}
    for case in cases:
        lost = min((t for t in trials if t["cell"] == CELL and t["kind"] == "race" and t["case"] == case
                    and t["works"] == "0" and t["master_ps"]), key=lambda t: float(t["value"]))
        read[case] = lost
        value = race.RACE_CASES[case][2]
        d = edges(value, [(r1 + race.RACE_AFTER, 1.0 - value)], race.D_SLEW)
        for load in (0.0, float(lost["value"])):
            k = len(copies)
            copies.append((d, load))
            # master takes the inverse of the new D, down for D rising and up for D falling, and
            # slave, which follows master_b, the new D itself
            master_sense = "fall" if value == 0.0 else "rise"
            slave_sense = "rise" if value == 0.0 else "fall"
            measures += [f"meas tran qmax{k} max v(q{k}) from={start:.6g} to={stop:.6g}",
                         f"meas tran qmin{k} min v(q{k}) from={start:.6g} to={stop:.6g}"]
            if load:
                measures += [f"meas tran master{k} when v(x{k}.master)={0.5 * vdd:g} {master_sense}=1 td={start:.6g}",
                             f"meas tran slave{k} when v(x{k}.slave)={0.5 * vdd:g} {slave_sense}=1 td={start:.6g}",
                             f"meas tran clkb{k} find v(x{k}.clkb) when v(x{k}.master)={0.5 * vdd:g} {master_sense}=1 td={start:.6g}"]
    found = plain(tmp_path, copies, measures, corner="ss")
    for n, case in enumerate(cases):
        value = race.RACE_CASES[case][2]
        rail = value * vdd
        unloaded, loaded = 2 * n, 2 * n + 1
        assert max(abs(found[f"qmax{unloaded}"] - rail), abs(found[f"qmin{unloaded}"] - rail)) <= 0.1 * vdd, (case, found)
        assert max(abs(found[f"qmax{loaded}"] - rail), abs(found[f"qmin{loaded}"] - rail)) > 0.1 * vdd, (case, found)
        master = found[f"master{loaded}"] - r1
        assert abs(master / PS - float(read[case]["master_ps"])) < 10, (case, master / PS, read[case])
        assert found[f"slave{loaded}"] - r1 > master, (case, found)
        assert abs(found[f"clkb{loaded}"] - float(read[case]["phase_at_master_v"])) < 0.1, (case, found, read[case])

