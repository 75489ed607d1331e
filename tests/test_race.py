from pathlib import Path

import numpy as np
import pytest

from kappa_hold import race
from kappa_hold.characterise.run import ROLES, Part
from kappa_hold.measure import captured
from kappa_hold.race import RACE_CASES, HoldRace, Pool, RaceError, kept, phase_fall, race_verdict

VDD = 1.8
PS = 1e-12
FF = 1e-15
TIME = np.linspace(0.0, race.timeline()[3], 20001)


def part(name):
    return Part(name, ("CLK", "D"), Path("unused.spice"), ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
                {r: r for r in ROLES})


def step(at, before, after):
    """A wave at one level until a time and at another after it, with a 1 ps ramp."""
    return np.interp(TIME, [at - 0.5 * PS, at + 0.5 * PS], [before, after])


def test_a_node_just_inside_its_rail_share_is_kept_and_one_just_past_it_is_not():
    q = np.full_like(TIME, VDD)
    start, stop = 1e-9, 2e-9
    assert kept(TIME, q - 0.179, VDD, 1.0, start, stop)
    assert not kept(TIME, q - 0.181, VDD, 1.0, start, stop)
    assert kept(TIME, np.full_like(TIME, 0.179), VDD, 0.0, start, stop)
    assert not kept(TIME, np.full_like(TIME, 0.181), VDD, 0.0, start, stop)


def test_a_node_at_the_opposite_rail_or_a_glitch_past_the_share_is_not_kept():
    start, stop = 1e-9, 2e-9
    assert not kept(TIME, np.zeros_like(TIME), VDD, 1.0, start, stop)
    glitch = np.full_like(TIME, VDD) - 0.3 * ((TIME > 1.5e-9) & (TIME < 1.51e-9))
    assert not kept(TIME, glitch, VDD, 1.0, start, stop)


def test_capture_needs_the_crossing_no_return_and_the_rail_at_the_end():
    start, stop = 1e-9, race.timeline()[3]
    assert captured(TIME, step(2e-9, VDD, 0.0), VDD, 0.0, start, stop)
    assert not captured(TIME, np.full_like(TIME, VDD), VDD, 0.0, start, stop)
    back = step(2e-9, VDD, 0.0) + step(3e-9, 0.0, VDD)
    assert not captured(TIME, back, VDD, 0.0, start, stop)
    assert not captured(TIME, step(2e-9, VDD, 0.25), VDD, 0.0, start, stop)


def test_a_race_copy_whose_q_had_not_the_value_before_the_edge_is_unsettled():
    assert race_verdict(TIME, np.zeros_like(TIME), VDD, "rise_d_fall") == (False, False)
    assert race_verdict(TIME, np.full_like(TIME, VDD), VDD, "rise_d_fall") == (True, True)


def test_a_phase_that_is_not_high_at_the_edge_or_does_not_fall_gives_no_crossing():
    _, f0, r1, _ = race.timeline()
    assert phase_fall(TIME, step(r1 + 100 * PS, VDD, 0.0), VDD, "rise_d_fall") == pytest.approx(r1 + 100 * PS, abs=0.1 * PS)
    assert phase_fall(TIME, step(r1 + 100 * PS, 1.5, 0.0), VDD, "rise_d_fall") is None
    assert phase_fall(TIME, np.full_like(TIME, VDD), VDD, "rise_d_fall") is None
    assert phase_fall(TIME, step(f0 + 100 * PS, VDD, 0.0), VDD, "fall_d_rise") == pytest.approx(f0 + 100 * PS, abs=0.1 * PS)


def test_the_pool_places_each_part_on_its_own_copies_in_rounds():
    pool = Pool([2, 1])
    plan = [(0, "a"), (1, "b"), (0, "c"), (0, "d"), (1, "e")]
    assert pool.rounds(plan) == [[(0, (0, "a")), (2, (1, "b")), (1, (0, "c"))], [(0, (0, "d")), (2, (1, "e"))]]
    with pytest.raises(RaceError, match="no copy of part 2"):
        pool.rounds([(2, "x")])


class Cell:
    """A flip-flop of known hold and race margin: each trial's Q and loaded phase, as a
    simulation would give them. The phase lags by slope per farad of added load."""

    def __init__(self, hold, margin, slope=5.3 * PS / FF, base=90 * PS):
        self.hold, self.margin, self.slope, self.base = hold, margin, slope, base

    def waves(self, trial):
        _, kind, name, value = trial
        r0, f0, r1, stop = race.timeline()
        if kind == "hold":
            keep = race.HOLD_CASES[name]
            # R0 clocks the late value in, R1 the kept one unless D moved before the hold
            final = keep if value >= self.hold[name] else 1.0 - keep
            return step(r0 + 0.3e-9, 0.0, (1.0 - keep) * VDD) + step(r1 + 0.3e-9, 0.0, (final - (1.0 - keep)) * VDD), None
        edge, _, level = RACE_CASES[name]
        start = r1 if edge == "rise" else f0
        lag = self.slope * value
        phase = step(start + self.base + lag, VDD, 0.0)
        q = np.full_like(TIME, level * VDD)
        if lag > self.margin[name]:
            q = step(start + self.base + lag + 0.2e-9, level * VDD, (1.0 - level) * VDD)
        return q, phase

    def nodes(self, trial):
        """The storage nodes of a race trial: where Q is lost, master moves 100 ps before Q and
        slave 50 ps before it; else both hold."""
        _, _, name, value = trial
        _, f0, r1, _ = race.timeline()
        edge, _, level = RACE_CASES[name]
        at = (r1 if edge == "rise" else f0) + self.base + self.slope * value
        lost = self.slope * value > self.margin[name]
        return {role: step(at + shift, level * VDD, (1.0 - level) * VDD) if lost else np.full_like(TIME, level * VDD)
                for role, shift in (("master", 0.1e-9), ("slave", 0.15e-9))}


def searched(cell, with_nodes=False):
    """The figures and searches of a Cell; with_nodes hands each race trial its storage nodes."""
    searches = HoldRace([part("kh_lp__dfxtp_tg_1")], VDD)
    while True:
        plan = searches.plan()
        if not plan:
            break
        judged = []
        for trial in plan:
            q, phase = cell.waves(trial)
            nodes = cell.nodes(trial) if with_nodes and trial[1] == "race" else None
            judged.append((trial, searches.judge(trial, TIME, q, phase, nodes)))
        searches.record(judged)
    return dict((name, value) for _, name, value in searches.figures()), searches


MARGINS = {"rise_d_fall": 300 * PS, "rise_d_rise": 300 * PS, "fall_d_fall": 300 * PS, "fall_d_rise": 300 * PS}
HOLDS = {"rise": -21.9 * PS, "fall": -14.1 * PS}


@pytest.mark.parametrize("case", list(RACE_CASES))
def test_a_margin_just_past_the_40_ps_limit_reads_on_its_own_side(case):
    short, _ = searched(Cell(HOLDS, dict(MARGINS, **{case: 39.9 * PS})))
    assert short["race_lag_margin_ps"] < 40.0
    assert short["race_lag_margin_ps"] > 39.9 - 1.5
    clear, _ = searched(Cell(HOLDS, dict(MARGINS, **{case: 41.5 * PS})))
    assert clear["race_lag_margin_ps"] >= 40.0


def test_the_least_margin_is_picked_in_either_order():
    first, _ = searched(Cell(HOLDS, dict(MARGINS, rise_d_fall=60 * PS, fall_d_rise=90 * PS)))
    second, _ = searched(Cell(HOLDS, dict(MARGINS, rise_d_fall=90 * PS, fall_d_rise=60 * PS)))
    assert 58.5 < first["race_lag_margin_ps"] <= 60 and 58.5 < second["race_lag_margin_ps"] <= 60
    assert race.least([3.0, 1.0, 2.0]) == race.least([1.0, 3.0, 2.0]) == 1.0
    with pytest.raises(RaceError):
        race.least([])


def test_a_case_lost_with_no_added_lag_clears_race_kept_and_zeroes_its_margin():
    figures, searches = searched(Cell(HOLDS, dict(MARGINS, fall_d_fall=-1 * PS)))
    assert figures["race_kept"] == 0.0
    assert figures["race_margin_fall_d_fall_ps"] == 0.0 and figures["race_lag_margin_ps"] == 0.0
    assert any("no added lag" in line for line in searches.notes())


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_a_hold_just_past_20_ps_over_the_counterpart_reads_on_its_own_side(sense):
    kit = -17.2 * PS
    late, _ = searched(Cell(dict(HOLDS, **{sense: kit + 20.5 * PS}), MARGINS))
    assert late[f"hold_{sense}_ps"] - kit / PS > 20.0
    early, _ = searched(Cell(dict(HOLDS, **{sense: kit + 19.0 * PS}), MARGINS))
    assert early[f"hold_{sense}_ps"] - kit / PS <= 20.0
    assert early[f"hold_{sense}_ps"] >= (kit + 19.0 * PS) / PS


def test_a_q_that_never_held_its_value_stops_the_search():
    searches = HoldRace([part("kh_lp__dfxtp_tg_1")], VDD)
    trial = (0, "race", "rise_d_fall", 0.0)
    with pytest.raises(RaceError, match="did not hold the value"):
        searches.judge(trial, TIME, np.zeros_like(TIME), step(race.timeline()[2] + 90 * PS, VDD, 0.0))


def test_an_unloaded_phase_that_never_falls_stops_the_search():
    searches = HoldRace([part("kh_lp__dfxtp_tg_1")], VDD)
    trial = (0, "race", "rise_d_fall", 0.0)
    with pytest.raises(RaceError, match="did not settle high"):
        searches.judge(trial, TIME, np.full_like(TIME, VDD), np.full_like(TIME, VDD))


def test_a_netlist_with_no_single_ends_line_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt kh_lp__dfxtp_tg_1 CLK D VGND VNB VPB VPWR Q\nX0 a b c d e\n")
    each = Part("kh_lp__dfxtp_tg_1", ("CLK", "D"), netlist, (), {r: r for r in ROLES})
    with pytest.raises(RaceError, match="0 .ends lines"):
        race.race_part(each, tmp_path / "out")
    netlist.write_text(netlist.read_text() + ".ends\n")
    loaded = race.race_part(each, tmp_path / "out")
    lines = loaded.netlist.read_text().splitlines()
    assert lines[-3:] == ["Crace_clkb clkb VGND 0", "Crace_clkp clkp VGND 0", ".ends"]


def test_the_path_records_the_first_crossing_of_each_storage_node_and_the_phase_then():
    _, _, r1, _ = race.timeline()
    phase = np.interp(TIME, [r1, r1 + 400 * PS], [VDD, 0.0])
    # master crosses 50% upward 200 ps after the edge and comes back; slave falls 300 ps after it
    master = step(r1 + 200 * PS, 0.0, VDD) + step(r1 + 600 * PS, 0.0, -VDD)
    slave = step(r1 + 300 * PS, VDD, 0.0)
    first, second, level = race.path_crossings(TIME, {"master": master, "slave": slave}, phase, VDD, "rise_d_fall")
    assert first == pytest.approx(200 * PS, abs=0.1 * PS)
    assert second == pytest.approx(300 * PS, abs=0.1 * PS)
    assert level == pytest.approx(0.5 * VDD, abs=0.01)
    still = np.zeros_like(TIME)
    assert race.path_crossings(TIME, {"master": still, "slave": still}, phase, VDD, "rise_d_fall") == (None, None, None)


def test_the_path_note_names_the_earlier_node_in_either_order():
    assert race.path_note((200 * PS, 300 * PS, 0.9), "rise_d_fall").startswith(
        "in the first lost trial master crossed 50% first, 200.0 ps after the CLK edge, with clkb at 0.900 V, and slave at 300.0 ps")
    assert race.path_note((300 * PS, 200 * PS, 0.9), "rise_d_rise").startswith(
        "in the first lost trial slave crossed 50% first, 200.0 ps after the CLK edge, and master at 300.0 ps")
    assert race.path_note((None, 200 * PS, None), "fall_d_rise").endswith("and master did not cross")
    assert race.path_note((None, None, None), "rise_d_fall").endswith("neither master nor slave crossed 50%")


def test_a_race_trial_without_a_storage_node_wave_or_with_a_short_one_fails():
    phase = np.full_like(TIME, VDD)
    with pytest.raises(RaceError, match="no wave of slave"):
        race.path_crossings(TIME, {"master": np.zeros_like(TIME)}, phase, VDD, "rise_d_fall")
    with pytest.raises(RaceError, match="no wave of master"):
        race.path_crossings(TIME, {"master": np.zeros(10), "slave": np.zeros_like(TIME)}, phase, VDD, "rise_d_fall")
    with pytest.raises(RaceError, match="loaded phase"):
        race.path_crossings(TIME, {"master": np.zeros_like(TIME), "slave": np.zeros_like(TIME)}, None, VDD, "rise_d_fall")


def test_the_search_notes_the_path_of_each_case_at_its_first_lost_trial():
    """The Cell above with its storage nodes, master moving first."""
    _, searches = searched(Cell(HOLDS, dict(MARGINS, rise_d_fall=60 * PS, rise_d_rise=60 * PS)), with_nodes=True)
    notes = {line.split(":")[0].split()[-1]: line for line in searches.notes() if "first lost trial" in line}
    assert set(notes) == set(RACE_CASES), searches.notes()
    for case, line in notes.items():
        assert "master crossed 50% first" in line and f"with {RACE_CASES[case][1]} at 0.000 V" in line, line
    rows = [t for t in searches.trials if t[1] == "race" and not t[4]]
    assert rows and all(t[6] is not None and t[7] is not None and t[6] < t[7] for t in rows if t[5] is not None)


def test_a_storage_node_just_short_of_half_the_rail_has_not_crossed_and_one_just_past_has():
    _, _, r1, _ = race.timeline()
    phase = np.full_like(TIME, VDD)
    still = np.zeros_like(TIME)
    short = step(r1 + 200 * PS, 0.0, 0.49 * VDD)
    past = step(r1 + 200 * PS, 0.0, 0.51 * VDD)
    assert race.path_crossings(TIME, {"master": short, "slave": still}, phase, VDD, "rise_d_fall")[0] is None
    # the 1 ps ramp reaches half the rail near its top, within one step of the time grid
    assert race.path_crossings(TIME, {"master": past, "slave": still}, phase, VDD, "rise_d_fall")[0] == pytest.approx(
        200 * PS, abs=1 * PS)


def test_the_first_crossing_is_the_earlier_sense_in_either_order():
    _, _, r1, _ = race.timeline()
    phase = np.full_like(TIME, VDD)
    still = np.zeros_like(TIME)
    up_first = step(r1 + 100 * PS, 0.0, VDD) + step(r1 + 300 * PS, 0.0, -VDD)
    down_first = step(r1 + 100 * PS, VDD, 0.0) + step(r1 + 300 * PS, 0.0, VDD)
    for wave in (up_first, down_first):
        got = race.path_crossings(TIME, {"master": wave, "slave": still}, phase, VDD, "rise_d_rise")[0]
        assert got == pytest.approx(100 * PS, abs=0.1 * PS)
