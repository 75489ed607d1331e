import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kappa_hold import catalogue, study
from kappa_hold.measure import Bisection
from kappa_hold.ngspice import NgspiceError, read_vectors
from kappa_hold.study import ROLE_MAPS, StudyError, clk_to_q, setup_of, setup_works, sweep_text

CASES = Path(__file__).parent / "cases" / "study"
FIXTURES = Path(__file__).parent / "fixtures" / "study"
PS = 1e-12
VDD = 1.8
EDGE = 2000 * PS


def test_a_trial_works_up_to_10_percent_over_the_reference():
    assert setup_works(439.999 * PS, 400 * PS)
    assert not setup_works(440.001 * PS, 400 * PS)
    assert not setup_works(None, 400 * PS)


@pytest.mark.parametrize("reference", [None, math.nan, 0.0])
def test_a_missing_or_garbled_reference_fails(reference):
    with pytest.raises(StudyError, match="no CLK to Q with D 1000 ps early"):
        setup_works(400 * PS, reference)


def test_setup_is_the_working_end_of_a_2_ps_bracket_in_either_order():
    for candidates, verdicts in (([100 * PS, 102 * PS], [False, True]), ([102 * PS, 100 * PS], [True, False])):
        search = Bisection([100 * PS, 102 * PS], 1, True, "setup")
        search.record(candidates, verdicts)
        assert setup_of(search) == 102 * PS


def test_a_bracket_just_over_2_ps_fails():
    search = Bisection([100 * PS, 102.01 * PS], 1, True, "kh_lp setup rise")
    search.record([100 * PS, 102.01 * PS], [False, True])
    with pytest.raises(StudyError, match="kh_lp setup rise: a bracket of 2.01 ps after 1 passes, wider than 2 ps"):
        setup_of(search)


def q_wave(old, new, at, end=None):
    """Q from old to new over 20 ps centred on at, then to end where given, 500 ps later."""
    t = [0.0, at - 10 * PS, at + 10 * PS]
    q = [old, old, new]
    if end is not None:
        t += [at + 490 * PS, at + 510 * PS]
        q += [new, end]
    t.append(EDGE + 2000 * PS)
    q.append(q[-1])
    return np.array(t), np.array(q) * VDD


def test_clk_to_q_is_read_at_half_the_supply_in_either_sense():
    for old, new in ((0.0, 1.0), (1.0, 0.0)):
        t, q = q_wave(old, new, EDGE + 400 * PS)
        assert clk_to_q(t, q, VDD, new, EDGE, t[-1]) == pytest.approx(400 * PS, rel=1e-9)


def test_q_that_crosses_back_or_ends_just_short_of_the_rail_is_not_captured():
    t, q = q_wave(0.0, 1.0, EDGE + 400 * PS, end=0.0)
    assert clk_to_q(t, q, VDD, 1.0, EDGE, t[-1]) is None
    t, q = q_wave(0.0, 1.0, EDGE + 400 * PS, end=0.89)
    assert clk_to_q(t, q, VDD, 1.0, EDGE, t[-1]) is None
    t, q = q_wave(0.0, 1.0, EDGE + 400 * PS, end=0.91)
    assert clk_to_q(t, q, VDD, 1.0, EDGE, t[-1]) == pytest.approx(400 * PS, rel=1e-9)


def test_q_not_at_its_old_level_before_the_edge_fails():
    t, q = q_wave(0.0, 1.0, EDGE - 400 * PS)
    with pytest.raises(StudyError, match="cell setup rise at 100.0 ps: Q was not at its old level"):
        clk_to_q(t, q, VDD, 1.0, EDGE, t[-1], "cell setup rise at 100.0 ps")


def test_the_sweep_file_is_in_descending_order_of_ts_with_gaps():
    rise = {100 * PS: 450e-12, 1000 * PS: 400e-12, 50 * PS: None}
    fall = {1000 * PS: 410e-12, 120 * PS: 430e-12}
    assert sweep_text([("a_rise_ps", rise), ("a_fall_ps", fall)]).splitlines() == [
        "ts_ps,a_rise_ps,a_fall_ps", "1000.0,400.000,410.000", "120.0,,430.000", "100.0,450.000,", "50.0,,"]


class FakeRun:
    """Copies whose CLK to Q is 400 ps where D is at least the part's setup of the sense
    before the edge, and 500 ps where it is later."""

    def __init__(self, parts, boundaries):
        self.parts, self.count, self.boundaries = parts, len(parts), boundaries
        self.sim = SimpleNamespace(transients=0, loads=1)

    def transient(self, copies, stop, step):
        assert len(copies) <= self.count
        self.sim.transients += 1
        data = {"time": np.arange(0.0, stop, PS)}
        for k, copy in enumerate(copies):
            clk, d = copy.waves["CLK"].points, copy.waves["D"].points
            edge = (clk[-2][0] + clk[-1][0]) / 2
            ts = edge - (d[-2][0] + d[-1][0]) / 2
            sense = "rise" if copy.waves["D"].level > 0 else "fall"
            late = ts < self.boundaries[(self.parts[k].name, sense)]
            new = copy.waves["D"].level
            t, q = q_wave(1.0 - new, new, edge + (500 if late else 400) * PS)
            data[f"v(q{k})"] = np.interp(data["time"], t, q)
        return data

    def close(self):
        pass


def test_the_setup_search_reads_each_part_and_sense_to_half_a_ps(monkeypatch, tmp_path, capsys):
    parts = [study.Part(name, ("CLK", "D"), Path("none"), (), {}) for name in ("cell", "kit")]
    boundaries = {("cell", "rise"): 201 * PS, ("cell", "fall"): 333 * PS, ("kit", "rise"): 51 * PS, ("kit", "fall"): 87 * PS}
    runs = []

    def fake(first, corner, copies_parts, head, init, folder):
        runs.append(FakeRun(copies_parts, boundaries))
        return runs[-1]

    monkeypatch.setattr(study, "_run", fake)
    corner = study.Corner("tt", "tt", VDD, 25.0)
    figures = {(p, name): value for p, name, value in study.setup_sweep(parts, corner, [], [], tmp_path)}
    assert [each.name for each in runs[0].parts] == ["cell", "cell", "kit", "kit"]
    assert "note: 13 transients of 4 copies" in capsys.readouterr().out
    # within the first list ten passes close the bracket to 0.5 ps
    expected = {(0, "rise"): 201, (0, "fall"): 333, (1, "rise"): 51, (1, "fall"): 87}
    for (p, sense), setup in expected.items():
        assert setup <= figures[(p, f"setup_{sense}_ps")] <= setup + 0.5
        # the corners of the waves lie on a 0.1 ps grid
        assert figures[(p, f"clk_to_q_{sense}_ps")] == pytest.approx(400, abs=0.1)
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0] == "ts_ps,cell_rise_ps,cell_fall_ps,kit_rise_ps,kit_fall_ps"
    times = [float(line.split(",")[0]) for line in lines[1:]]
    assert times[0] == 1000.0 and times == sorted(times, reverse=True) and len(set(times)) == len(times)


def test_the_worst_state_is_the_greatest_in_either_order():
    assert study.worst([1.0, 3.0, 2.0]) == 3.0
    assert study.worst([3.0, 1.0]) == study.worst([1.0, 3.0]) == 3.0
    with pytest.raises(StudyError):
        study.worst([])


def test_ratios_set_the_cell_over_its_counterpart():
    figures = [(0, "setup_rise_ps", 60.0), (0, "clk_to_q_rise_ps", 400.0), (0, "setup_fall_ps", 80.0),
               (0, "clk_to_q_fall_ps", 480.0), (1, "setup_rise_ps", 40.0), (1, "clk_to_q_rise_ps", 360.0),
               (1, "setup_fall_ps", 90.0), (1, "clk_to_q_fall_ps", 360.0)]
    out = dict(study.ratios("setup", figures))
    assert out["ratio_clk_to_q_rise"] == pytest.approx(400 / 360)
    assert out["ratio_setup_plus_clk_to_q_fall"] == pytest.approx(560 / 450)


def test_the_role_map_holds_on_the_counterpart():
    roles = ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"]
    study.check_roles("sky130_fd_sc_hd__dfxtp_1", (FIXTURES / "counterpart.spice").read_text(), roles)


def test_a_role_not_driven_by_its_expected_devices_fails():
    roles = ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"]
    text = (FIXTURES / "counterpart_no_master.spice").read_text()
    with pytest.raises(StudyError, match="master .a_466_413. is not driven"):
        study.check_roles("sky130_fd_sc_hd__dfxtp_1", text, roles)


def test_a_role_map_naming_a_missing_net_fails():
    roles = dict(ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"], slave="a_999_999")
    with pytest.raises(StudyError, match="a_999_999 that the map gives slave is missing"):
        study.check_roles("sky130_fd_sc_hd__dfxtp_1", (FIXTURES / "counterpart.spice").read_text(), roles)


def test_a_counterpart_missing_from_build_extracted_fails(monkeypatch):
    cell = dataclasses.replace(catalogue.get("kh_lp__dfxtp_tg_1"), counterpart="sky130_fd_sc_hd__nocell")
    with pytest.raises(StudyError, match="no role map for the counterpart sky130_fd_sc_hd__nocell"):
        study.counterpart_part(cell)
    monkeypatch.setitem(ROLE_MAPS, "sky130_fd_sc_hd__nocell", ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"])
    with pytest.raises(StudyError, match="no extracted netlist build/extracted/sky130_fd_sc_hd__nocell.spice"):
        study.counterpart_part(cell)


def test_a_leakage_table_with_fewer_states_fails(monkeypatch):
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    part = study.Part(cell.name, ("CLK", "D"), Path("none"), (), {})
    states = [{"state": {"CLK": 0.0, "D": 0.0, "Q": 0.0}, "power": 1e-11}] * 8

    def fake(parts, corner, head, init, folder):
        return {part.name: states}, {}

    monkeypatch.setattr(study, "leakage", fake)
    with pytest.raises(StudyError, match="1 distinct leakage states, not 8"):
        study.sleep_leakage([part], None, [], [], "none")


def test_a_lost_state_clears_leakage_held_and_is_noted(monkeypatch, capsys):
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    part = study.Part(cell.name, ("CLK", "D"), Path("none"), (), {})
    states = [{"state": {"CLK": clk, "D": d, "Q": q}, "when": f"{clk}{d}{q}", "power": 1e-11, "held": True, "lost": []}
              for clk in (0.0, 1.0) for d in (0.0, 1.0) for q in (0.0, 1.0)]

    def fake(parts, corner, head, init, folder):
        return {part.name: states}, {}

    monkeypatch.setattr(study, "leakage", fake)
    assert (0, "leakage_held", 1.0) in study.sleep_leakage([part], None, [], [], "none")
    states[2] = dict(states[2], held=False, lost=["the operating point has slave at 1.062 V"])
    figures = study.sleep_leakage([part], None, [], [], "none")
    assert (0, "leakage_held", 0.0) in figures
    assert (0, "leakage_clk0_d1_q0_held", 0.0) in figures and (0, "leakage_clk0_d1_q1_held", 1.0) in figures
    assert "lost the state 0.01.00.0: the operating point has slave at 1.062 V" in capsys.readouterr().out


def test_vectors_are_read_and_a_garbled_or_short_line_fails():
    data = read_vectors(CASES / "wrdata_good.txt", ["v(q0)", "i(vvpwr0)"])
    assert list(data["time"]) == [0.0, 1e-11, 2e-11]
    for case in ("wrdata_garbled.txt", "wrdata_short_line.txt", "none.txt"):
        with pytest.raises(NgspiceError):
            read_vectors(CASES / case, ["v(q0)", "i(vvpwr0)"])


def test_the_bench_outside_signoff_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert study.main(["setup", "kh_lp__dfxtp_tg_1"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def _setup_search(boundary):
    search = Bisection(study.SETUP_LIST, study.SETUP_PASSES, True, "setup")
    while search.done < search.passes:
        times = search.candidates()
        search.record(times, [ts >= boundary for ts in times])
    return search


def test_setup_search_closes_within_the_first_list_and_one_step_beyond_it():
    # the falling setup of kh_lp__dfxtp_c2mos_1 at ss lay near 470 ps, above the first list
    for boundary in (100e-12, 470e-12, 448e-12 + 511e-12):
        search = _setup_search(boundary)
        assert study.setup_of(search) >= boundary
        assert study.setup_of(search) - boundary <= study.SETUP_RESOLUTION


def test_setup_search_fails_more_than_one_step_beyond_the_first_list():
    for boundary in (448e-12 + 513e-12, -64e-12 - 513e-12):
        with pytest.raises(study.StudyError, match="wider than"):
            study.setup_of(_setup_search(boundary))
