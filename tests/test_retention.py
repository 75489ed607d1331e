"""The retention bench's cases and verdicts on made-up waves, without simulation."""

from pathlib import Path

import numpy as np
import pytest

from kappa_hold import catalogue, retention
from kappa_hold.characterise.run import Part
from kappa_hold.retention import CASES, HOLD, MOVE, RetentionError, hold_window, judge

VDD = 1.8
ROLES = {"master": "a_466_413", "master_b": "a_634_159", "slave": "a_891_413", "slave_b": "a_1059_315"}
PART = Part("sky130_fd_sc_hd__dfxtp_1", ("CLK", "D"), Path("none"), (), ROLES)


def run(case, k=0, **levels):
    """A run whose judged nodes sit at the rails of the case's value, over times that straddle
    the hold; levels sets a node's wave (role: volts at each time)."""
    _, stop = hold_window()
    t = np.array([0.0, 3e-9, MOVE, 1e-6, 0.5e-3, stop])
    value = case[1]
    rails = {"master": 1.0 - value, "master_b": value, "slave": value, "slave_b": 1.0 - value}
    data = {"time": t, f"v(q{k})": np.full(len(t), value * VDD), f"i(vvpwr{k})": np.full(len(t), -5e-12)}
    for role, rail in rails.items():
        data[f"v(x{k}.{ROLES[role]})"] = np.full(len(t), rail * VDD)
    for role, wave in levels.items():
        data[f"v(q{k})" if role == "Q" else f"v(x{k}.{ROLES[role]})"] = np.asarray(wave, dtype=float)
    return data


def test_the_four_cases_stop_the_clock_low_then_high_with_q_at_0_and_1():
    assert [retention.case_name(case) for case in CASES] == ["clk0_q0", "clk0_q1", "clk1_q0", "clk1_q1"]
    cell = catalogue.get("kh_lp__dfrtp_tg_1")
    for clk, value in CASES:
        waves = retention.case_waves(cell, (clk, value))
        assert waves["CLK"].level == clk and waves["CLK"].end() < MOVE
        assert waves["D"].points[0][1] == value and waves["D"].level == 1.0 - value
        assert waves["RESET_B"].level == 1.0
    start, stop = hold_window()
    assert stop - start == pytest.approx(HOLD + 0.05e-9 / 0.6)


def test_a_held_case_gives_its_end_levels_and_the_supply_current_at_the_end():
    result = judge(run((0.0, 1.0)), 0, PART, (0.0, 1.0), VDD)
    assert result["held"] and result["lost"] == {}
    assert result["ends"] == {"slave": VDD, "slave_b": 0.0, "Q": VDD}
    assert result["current"] == pytest.approx(5e-12)


def test_a_node_just_inside_its_rail_share_holds_and_one_just_past_it_is_lost():
    inside = judge(run((0.0, 0.0), slave=[0, 0, 0, 0.1, 0.179, 0.05]), 0, PART, (0.0, 0.0), VDD)
    assert inside["held"] and inside["stray"] == pytest.approx(0.179)
    past = judge(run((0.0, 0.0), slave=[0, 0, 0, 0.1, 0.181, 0.05]), 0, PART, (0.0, 0.0), VDD)
    assert not past["held"] and past["lost"] == {"slave": 0.181}


def test_a_latch_at_the_other_rail_at_the_end_is_lost():
    flipped = judge(run((1.0, 1.0), master=[0, 0, 0, 0, 1.8, 1.8], master_b=[1.8, 1.8, 1.8, 1.8, 0, 0]),
                    0, PART, (1.0, 1.0), VDD)
    assert set(flipped["lost"]) == {"master", "master_b"}


def test_the_transparent_latch_is_not_judged():
    result = judge(run((0.0, 1.0), master=[0, 0, 0, 1.8, 1.8, 1.8]), 0, PART, (0.0, 1.0), VDD)
    assert result["held"] and "master" not in result["ends"]


def test_a_stray_before_the_hold_is_not_judged_and_one_during_it_is():
    before = judge(run((0.0, 0.0), slave=[0, 0.5, 0, 0, 0, 0]), 0, PART, (0.0, 0.0), VDD)
    assert before["held"]
    during = judge(run((0.0, 0.0), slave=[0, 0, 0, 0.5, 0, 0]), 0, PART, (0.0, 0.0), VDD)
    assert not during["held"]


def test_q_that_never_settled_before_the_hold_fails():
    with pytest.raises(RetentionError, match="never clocked in"):
        judge(run((0.0, 1.0), Q=[0, 0, 0, 1.8, 1.8, 1.8]), 0, PART, (0.0, 1.0), VDD)


def test_a_missing_vector_or_a_garbled_wave_fails():
    data = run((1.0, 0.0))
    del data["v(x0.a_466_413)"]
    with pytest.raises(RetentionError, match="no v.x0.a_466_413."):
        judge(data, 0, PART, (1.0, 0.0), VDD)
    data = run((1.0, 0.0))
    del data["i(vvpwr0)"]
    with pytest.raises(RetentionError, match="no i.vvpwr0."):
        judge(data, 0, PART, (1.0, 0.0), VDD)
    with pytest.raises(RetentionError):
        judge(run((1.0, 0.0), master_b=[0, 0, 0, np.nan, 0, 0]), 0, PART, (1.0, 0.0), VDD)
    short = run((1.0, 0.0))
    short["time"] = short["time"][:-1]
    with pytest.raises(RetentionError):
        judge(short, 0, PART, (1.0, 0.0), VDD)


def test_the_worst_case_is_the_farthest_stray_in_either_order():
    low, high = {"stray": 0.01}, {"stray": 0.2}
    assert retention.worst({(0.0, 0.0): low, (1.0, 1.0): high}) == (1.0, 1.0)
    assert retention.worst({(1.0, 1.0): high, (0.0, 0.0): low}) == (1.0, 1.0)
    assert retention.worst({(0.0, 0.0): high, (1.0, 1.0): low}) == (0.0, 0.0)
    with pytest.raises(RetentionError):
        retention.worst({})


def test_one_lost_case_clears_retention_held_of_its_part_only():
    held = {"held": True, "lost": {}, "ends": {"Q": 0.0}, "stray": 0.01, "current": 5e-12}
    results = {(p, case): dict(held) for p in (0, 1) for case in CASES}
    results[(0, (0.0, 1.0))] = dict(held, held=False, lost={"slave": 1.0}, stray=0.8)
    points = {key: 4e-12 for key in results}
    figures = {(p, name): value for p, name, value in retention.figures([PART, PART], results, points)}
    assert figures[(0, "retention_held")] == 0.0 and figures[(1, "retention_held")] == 1.0
    assert figures[(0, "retention_clk0_q1_held")] == 0.0
    assert figures[(0, "retention_stray_mv")] == pytest.approx(800)
    assert figures[(1, "retention_clk1_q1_op_pa")] == pytest.approx(4)
    assert retention.notes([PART, PART], results) == [f"{PART.name} retention clk0_q1: slave reached 1.000 V"]
