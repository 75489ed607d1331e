"""The characteriser's plan, budget, stimulus and inputs, without simulation."""

import shutil
from pathlib import Path

import pytest

from kappa_hold import catalogue
from kappa_hold.characterise import constraint, delay, leakage, pool, run
from kappa_hold.characterise.leakage import judged, leakage_states, opaque, when
from kappa_hold.characterise.plan import BUDGET_LOADS, BUDGET_PER_ASYNC, BUDGET_TRANSIENTS, budget_errors, planned
from kappa_hold.characterise.run import CharacteriseError, Wave, ramp
from kappa_hold.grid import SLEWS
from kappa_hold.ngspice import NgspiceError, settings

CASES = Path(__file__).parent / "cases" / "characterise"


@pytest.mark.parametrize("cell", catalogue.drawn(), ids=lambda c: c.name)
def test_planned_counts_keep_to_the_budget(cell):
    counts = planned(cell)
    assert budget_errors(cell, counts) == []
    assert counts["loads"] <= BUDGET_LOADS


def test_a_count_just_past_each_limit_is_over_the_budget():
    plain = catalogue.get("kh_lp__dfxtp_tg_1")
    reset = catalogue.get("kh_lp__dfrtp_tg_1")
    at = {"transients": BUDGET_TRANSIENTS, "async_transients": 0, "loads": BUDGET_LOADS}
    assert budget_errors(plain, at) == []
    assert budget_errors(plain, {**at, "transients": BUDGET_TRANSIENTS + 1})
    assert budget_errors(plain, {**at, "loads": BUDGET_LOADS + 1})
    # a cell with no asynchronous pin has no allowance for them
    assert budget_errors(plain, {**at, "async_transients": 1})
    at = {**at, "async_transients": BUDGET_PER_ASYNC}
    assert budget_errors(reset, at) == []
    assert budget_errors(reset, {**at, "async_transients": BUDGET_PER_ASYNC + 1})


def test_the_ramp_of_a_table_slew_is_its_full_swing():
    # 20% to 80% in 0.6 of the full ramp, as the kit's driver waveform has it (1.5 ns in 2.5 ns)
    assert ramp(1.5) == pytest.approx(2.5e-9, rel=1e-9, abs=0)


def test_wave_edges_lie_on_the_grid_and_may_not_overlap():
    wave = Wave(0.0).edge(1e-9 + 3e-17, 0.06, 1.0)
    assert wave.points == [(0.0, 0.0), (pytest.approx(0.95e-9, rel=1e-9, abs=0), 0.0), (pytest.approx(1.05e-9, rel=1e-9, abs=0), 1.0)]
    assert all(abs(t / 1e-13 - round(t / 1e-13)) < 1e-6 for t, _ in wave.points)
    with pytest.raises(CharacteriseError, match="overlaps"):
        wave.edge(1.0e-9, 0.06, 0.0)
    with pytest.raises(CharacteriseError, match="already has"):
        Wave(1.0).edge(1e-9, 0.06, 1.0)


def test_a_pulse_as_wide_as_its_ramp_is_a_triangle():
    wave = Wave(0.0).edge(1e-9, 0.6, 1.0).edge(2e-9, 0.6, 0.0)
    assert [v for _, v in wave.points] == [0.0, 0.0, 1.0, 0.0]


def test_leakage_states_are_those_the_kit_writes():
    plain = leakage_states(catalogue.get("kh_lp__dfxtp_tg_1"))
    assert len(plain) == 8
    assert {when(s, ("CLK", "D")) for s in plain} == {
        a + "CLK&" + b + "D&" + c + "Q" for a in ("", "!") for b in ("", "!") for c in ("", "!")}
    reset = leakage_states(catalogue.get("kh_lp__dfrtp_tg_1"))
    assert len(reset) == 12
    cleared = [s for s in reset if s["RESET_B"] == 0.0]
    assert len(cleared) == 4 and all(s["Q"] == 0.0 for s in cleared)
    assert when(cleared[0], ("CLK", "D", "RESET_B")) == "!RESET_B&!CLK&!D&!Q"


def test_the_opaque_latch_is_the_slave_with_the_clock_low_and_the_master_with_it_high():
    assert opaque({"CLK": 0.0, "D": 1.0, "Q": 0.0}) == ("slave", "slave_b")
    assert opaque({"CLK": 1.0, "D": 1.0, "Q": 0.0}) == ("master", "master_b")
    assert set(opaque({"CLK": 1.0, "D": 1.0, "Q": 0.0, "RESET_B": 0.0})) == {"master", "master_b", "slave", "slave_b"}
    assert opaque({"CLK": 0.0, "D": 1.0, "Q": 0.0, "RESET_B": 0.0}) == ("slave", "slave_b")


def test_each_judged_node_takes_the_rail_of_the_value_clocked_in():
    assert judged({"CLK": 0.0, "D": 0.0, "Q": 1.0}) == {"slave": 1.0, "slave_b": 0.0, "Q": 1.0}
    assert judged({"CLK": 0.0, "D": 1.0, "Q": 0.0}) == {"slave": 0.0, "slave_b": 1.0, "Q": 0.0}
    assert judged({"CLK": 1.0, "D": 0.0, "Q": 1.0}) == {"master": 0.0, "master_b": 1.0, "Q": 1.0}
    assert judged({"CLK": 1.0, "D": 1.0, "Q": 0.0}) == {"master": 1.0, "master_b": 0.0, "Q": 0.0}
    assert judged({"CLK": 1.0, "D": 1.0, "Q": 0.0, "RESET_B": 0.0}) == {
        "master": 1.0, "master_b": 0.0, "slave": 0.0, "slave_b": 1.0, "Q": 0.0}


def test_the_characteriser_stops_on_a_state_that_was_not_held(monkeypatch, tmp_path):
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    states = [{"when": "!CLK&!D&!Q", "held": True, "lost": []},
              {"when": "!CLK&D&!Q", "held": False, "lost": ["the operating point has slave at 1.062 V"]}]

    def fake(parts, corner, head, init, folder):
        return {cell.name: states}, {}

    monkeypatch.setattr(leakage, "leakage", fake)
    monkeypatch.setattr(leakage, "part", lambda cell: run.Part(cell.name, (), Path("none"), (), {}))
    corner = run.Corner("tt", "tt", 1.8, 25)
    with pytest.raises(leakage.MeasureError, match="state !CLK&D&!Q at tt: the operating point has slave at 1.062 V"):
        leakage.table_leakage(cell, corner, "gmin=1e-15", [], tmp_path)
    states[1] = states[0]
    assert leakage.table_leakage(cell, corner, "gmin=1e-15", [], tmp_path)[0] == states


def test_the_state_waves_end_where_they_start():
    cell = catalogue.get("kh_lp__dfrtp_tg_1")
    for state in leakage_states(cell):
        for pin, wave in leakage.state_waves(cell, state).items():
            assert wave.points[0][1] == wave.level == state[pin]


def test_settings_come_from_the_limits_file():
    options, init, corners = settings()
    assert "gmin=1e-15" in options
    assert "set num_threads=1" in init
    assert {"tt", "ss"} <= set(corners)


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no limits file"):
        settings(tmp_path / "none.toml")


def test_a_limits_file_without_simulation_options_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(NgspiceError, match="options and init"):
        settings(path)


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "BUILD", tmp_path)
    monkeypatch.setattr(pool, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    return tmp_path


def test_a_missing_extracted_netlist_stops_the_run(build):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        run.netlist("kh_lp__dfxtp_tg_1")


@pytest.mark.parametrize("case, message", [
    ("no_subckt.spice", "no .subckt"),
    ("wrong_cell.spice", "not kh_lp__dfxtp_tg_1"),
    ("wrong_ports.spice", "are not the cell's"),
])
def test_a_garbled_extracted_netlist_stops_the_run(build, case, message):
    shutil.copy(CASES / case, build / "extracted" / "kh_lp__dfxtp_tg_1.spice")
    path = run.netlist("kh_lp__dfxtp_tg_1")
    with pytest.raises(CharacteriseError, match=message):
        run.subckt_ports(path, "kh_lp__dfxtp_tg_1")


def test_a_cell_with_no_load_index_is_refused():
    cell = catalogue.get("kh_lp__dfxtp_tg_4")
    with pytest.raises(CharacteriseError, match="no load index"):
        pool.characterise([cell.name], 1)


def failed_task(args):
    """Stands in for a task whose measurement found no crossing."""
    cell_name, corner, table, _, _ = args
    return {"cell": cell_name, "corner": corner.name, "table": table,
            "error": f"{cell_name} CLK to Q: no rising crossing of 0.9 V"}


def test_a_failed_measurement_in_any_task_stops_the_run(build, monkeypatch, capsys):
    shutil.copy(CASES / "wrong_ports.spice", build / "extracted" / "kh_lp__dfxtp_tg_1.spice")
    monkeypatch.setattr(pool, "task", failed_task)
    with pytest.raises(CharacteriseError, match="task\\(s\\) failed"):
        pool.characterise(["kh_lp__dfxtp_tg_1"], 1)
    assert "no rising crossing" in capsys.readouterr().err


class FakeRun:
    class cell:
        name = "kh_lp__dfxtp_tg_1"


def test_a_graded_search_runs_its_reference_in_the_first_pass_only_and_keeps_its_limit():
    # CLK to Q of 100 ps that grows by 1000 ps squared over (setup - 50 ps); the reference of each
    # point gives the limit of 110 ps, which the second pass takes without running it again
    asked = []

    def trial(i, j, candidates, limits):
        asked.append((i, j, limits))
        delays = [100e-12 + 1e-21 / (c - 50e-12) if c > 50e-12 else float("inf") for c in candidates["rise"]]
        verdicts = {"rise": [d <= 110e-12 for d in delays], "rise_delay": delays}
        if limits is None:
            verdicts["limit_rise"] = 110e-12
        return verdicts

    result, _ = constraint._run_search(FakeRun, ("rise",), {"rise": 0.1e-9}, constraint.SEARCH_SPAN, trial, "setup",
                                       graded=("rise",))
    assert len(asked) == 9 * constraint.GRADED_PASSES
    for k, (i, j, limits) in enumerate(asked):
        assert limits == (None if k % constraint.GRADED_PASSES == 0 else {"rise": 110e-12})
    # 100 ps plus 1000 ps squared over 100 ps is 110 ps at 150 ps; the line lies on the working side
    assert all(150e-12 <= value < 152e-12 for row in result["rise"] for value in row)


def test_a_graded_trial_that_gives_no_limit_in_its_first_pass_fails():
    def trial(i, j, candidates, limits):
        return {"rise": [True] * len(candidates["rise"]), "rise_delay": [1e-10] * len(candidates["rise"])}

    with pytest.raises(CharacteriseError, match="setup at point 0,0: the first pass gave no limit of rise"):
        constraint._run_search(FakeRun, ("rise",), {"rise": 0.1e-9}, constraint.SEARCH_SPAN, trial, "setup",
                               graded=("rise",))


def test_the_hold_task_runs_the_pulse_searches_and_counts_reset_pulses_on_the_asynchronous_pins():
    plain, reset = catalogue.get("kh_lp__dfxtp_tg_1"), catalogue.get("kh_lp__dfrtp_tg_1")
    assert [(name, on_async) for name, _, on_async in pool.steps(None, plain, "hold_and_pulses")] == [
        ("hold", False), ("clock_pulse", False)]
    assert [(name, on_async) for name, _, on_async in pool.steps(None, reset, "hold_and_pulses")] == [
        ("hold", False), ("clock_pulse", False), ("reset_pulse", True)]
    assert [on_async for _, _, on_async in pool.steps(None, reset, "clear")] == [True]
    with pytest.raises(CharacteriseError, match="no table pulses"):
        pool.steps(None, plain, "pulses")


def _edges(wave):
    """(start, end, level) of each edge of a wave."""
    points = wave.points
    return [(a[0], b[0], b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[-1]])
@pytest.mark.parametrize("wait", [run.settle(0.0005), run.settle(0.1620583)])
def test_each_clk_to_q_edge_comes_early_after_its_data_with_the_master_open(slew, wait):
    times = delay.clk_q_times(ramp(slew), wait)
    clk, d = delay.clk_q_waves(times, slew)
    clk_edges, d_edges = _edges(clk), _edges(d)
    rises = [e for e in clk_edges if e[2] == 1.0][1:]
    falls = [e for e in clk_edges if e[2] == 0.0]
    assert len(rises) == 2 and len(falls) == 2 and len(d_edges) == 2
    for rise, fall, data in zip(rises, falls, d_edges):
        # the CLK fall that opens the master ends before D moves, and the measured edge comes at
        # least EARLY after D, 50% point to 50% point
        assert fall[1] <= data[0]
        assert (rise[0] + rise[1]) / 2 - (data[0] + data[1]) / 2 >= run.EARLY - run.GRID
    # Q rises and settles before CLK falls again
    assert times["settled"] <= falls[1][0] + run.GRID


@pytest.mark.parametrize("recovery, removal", [([0.1e-9, 0.3e-9], [-3e-9, 0.2e-9]),
                                               ([-2e-9, 0.1e-9], [-0.1e-9, 0.2e-9])])
def test_each_reset_release_lies_within_the_recovery_and_removal_deck(recovery, removal):
    # a removal candidate far before the edge, and a recovery candidate after it
    rc, rr = ramp(SLEWS[-1]), ramp(SLEWS[-1])
    wait = run.settle(0.0005)
    t_edge, stop = constraint.recovery_removal_times(rc, rr, recovery, removal, wait)
    releases = [t_edge - v for v in recovery] + [t_edge + v for v in removal]
    for release in releases:
        wave = run.Wave(0.0).edge(release, SLEWS[-1], 1.0)
        assert wave.points[1][0] >= 0.2e-9 + run.QUIET - run.GRID
        assert stop >= wave.end() + wait - run.GRID
    assert t_edge - rc / 2 >= 0.2e-9 + run.QUIET - run.GRID
