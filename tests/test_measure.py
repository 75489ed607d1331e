import numpy as np
import pytest

from kappa_hold.measure import (Bisection, MeasureError, Search, boundary, charge, crossing, crosses, delay, off_rail, slew,
                                strays, window)

VDD = 1.8


def ramp(t0, t1, rising=True):
    """A wave from rail to rail between t0 and t1, on a 1 ps grid over 0 to 1 ns."""
    t = np.linspace(0, 1e-9, 1001)
    y = np.clip((t - t0) / (t1 - t0), 0, 1) * VDD
    return t, (y if rising else VDD - y)


def test_crossing_interpolates_between_points():
    t = np.array([0.0, 1e-10, 2e-10])
    y = np.array([0.0, 0.6, 1.8])
    # 0.9 V lies a quarter of the way from 0.6 V to 1.8 V
    assert crossing(t, y, 0.9, True) == pytest.approx(1.25e-10, rel=1e-9, abs=0)


def test_crossing_in_each_sense():
    t, y = ramp(2e-10, 4e-10)
    assert crossing(t, y, 0.9, True) == pytest.approx(3e-10, abs=1e-15)
    t, y = ramp(2e-10, 4e-10, rising=False)
    assert crossing(t, y, 0.9, False) == pytest.approx(3e-10, abs=1e-15)


def test_a_falling_wave_has_no_rising_crossing():
    t, y = ramp(2e-10, 4e-10, rising=False)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, y, 0.9, True)
    assert not crosses(t, y, 0.9, True)


def test_crossing_before_the_window_is_not_taken():
    t, y = ramp(2e-10, 4e-10)
    with pytest.raises(MeasureError):
        crossing(t, y, 0.9, True, after=3.01e-10)
    with pytest.raises(MeasureError):
        crossing(t, y, 0.9, True, before=2.9e-10)


def test_garbled_waves_fail():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.5, True)


def test_delay_and_slew_of_known_ramps():
    t, a = ramp(1e-10, 2e-10)
    _, b = ramp(4e-10, 6e-10, rising=False)
    # 50% of a at 150 ps, 50% of b at 500 ps
    assert delay(t, a, b, VDD, True, False, 0.0) == pytest.approx(3.5e-10, abs=1e-15)
    # 20% to 80% of a 200 ps full ramp is 120 ps
    assert slew(t, b, VDD, False, 0.0) == pytest.approx(1.2e-10, abs=1e-15)
    assert slew(t, a, VDD, True, 0.0) == pytest.approx(6e-11, abs=1e-15)


def test_charge_of_a_square_pulse():
    t = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 3e-9])
    i = np.array([0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0])
    # 1 mA for 1 ns is 1 pC; the ends are interpolated
    assert charge(t, i, 0.0, 3e-9) == pytest.approx(1e-12, rel=1e-5, abs=0)
    assert charge(t, i, 1.5e-9, 3e-9) == pytest.approx(0.5e-12, rel=1e-5, abs=0)


def test_charge_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        charge(t, np.zeros(11), 0.0, 1.1e-9)


def test_boundary_in_both_orders_of_verdicts():
    c = [1.0, 2.0, 3.0, 4.0]
    assert boundary(c, [False, False, True, True], True) == (2.0, 3.0)
    assert boundary(c, [False, True, True, True], True) == (1.0, 2.0)
    # a working candidate below a failing one does not count: every larger one must work
    assert boundary(c, [True, False, True, True], True) == (2.0, 3.0)
    assert boundary(c, [True, True, True, True], True) == (None, 1.0)
    assert boundary(c, [True, True, True, False], True) == (4.0, None)


def test_boundary_needs_ascending_candidates_and_one_verdict_each():
    with pytest.raises(MeasureError):
        boundary([2.0, 1.0], [False, True], True)
    with pytest.raises(MeasureError):
        boundary([1.0, 2.0], [True], True)


def run(search, true):
    while True:
        candidates = search.candidates()
        if not search.record(candidates, [c >= true for c in candidates]):
            break
    return search.result()


@pytest.mark.parametrize("true", [37.3e-12, 0.0, -120e-12, 290e-12])
def test_search_lands_just_above_the_true_boundary(true):
    search = Search(-300e-12, 300e-12, 6, 3)
    found = run(search, true)
    assert true <= found <= true + search.resolution()
    assert search.resolution() < 6e-12


def test_search_moves_down_a_span_when_every_candidate_works():
    search = Search(200e-12, 600e-12, 6, 3)
    found = run(search, 50e-12)
    assert 50e-12 <= found <= 50e-12 + search.resolution()


def test_search_moves_up_a_span_when_every_candidate_fails():
    search = Search(-900e-12, -500e-12, 6, 3)
    found = run(search, -300e-12)
    assert -300e-12 <= found <= -300e-12 + search.resolution()


def test_search_fails_when_no_pass_brackets_the_boundary():
    search = Search(0.0, 100e-12, 6, 2)
    with pytest.raises(MeasureError, match="no bracket"):
        run(search, 1e-9)


def test_search_of_bad_arguments_fails():
    with pytest.raises(MeasureError):
        Search(1.0, 1.0, 6, 3)
    with pytest.raises(MeasureError):
        Search(0.0, 1.0, 2, 3)


def bisect(search, works):
    while True:
        candidates = search.candidates()
        if not search.record(candidates, [works(c) for c in candidates]):
            break
    return search.result()


LIST = [k * 50e-12 for k in range(-3, 2)]


@pytest.mark.parametrize("true", [-123.4e-12, -21.9e-12, 0.0, 37.3e-12])
def test_bisection_lands_just_on_the_working_side_above(true):
    search = Bisection(LIST, 7, works_above=True)
    found = bisect(search, lambda c: c >= true)
    assert true <= found <= true + search.resolution()
    assert search.resolution() <= 1.001 * 50e-12 / 64


@pytest.mark.parametrize("true", [3.1e-15, 17.9e-15, 40.0e-15])
def test_bisection_lands_just_on_the_working_side_below(true):
    search = Bisection([0.0, 6e-15, 18e-15, 54e-15], 7, works_above=False)
    found = bisect(search, lambda c: c <= true)
    assert true - search.resolution() <= found <= true


def test_bisection_steps_a_span_beyond_the_end_that_the_list_missed():
    # works above: every candidate works, so the search goes down; every one fails, so up
    for true in (-330e-12, 260e-12):
        search = Bisection(LIST, 7, works_above=True)
        found = bisect(search, lambda c: c >= true)
        assert true <= found <= true + search.resolution()
    search = Bisection([0.0, 6e-15, 18e-15, 54e-15], 7, works_above=False)
    found = bisect(search, lambda c: c <= 100e-15)
    assert 100e-15 - search.resolution() <= found <= 100e-15


def test_bisection_keeps_to_the_working_side_of_every_failure():
    # a working island beyond a failure does not count, in either sense
    search = Bisection([1.0, 2.0, 3.0, 4.0], 1, works_above=True)
    search.record([1.0, 2.0, 3.0, 4.0], [True, False, True, True])
    assert (search.fail, search.result()) == (2.0, 3.0)
    search = Bisection([1.0, 2.0, 3.0, 4.0], 1, works_above=False)
    search.record([1.0, 2.0, 3.0, 4.0], [True, True, False, True])
    assert (search.fail, search.result()) == (3.0, 2.0)


def test_bisection_with_no_boundary_fails():
    search = Bisection(LIST, 2, works_above=True)
    with pytest.raises(MeasureError, match="every candidate works"):
        bisect(search, lambda c: True)
    search = Bisection(LIST, 2, works_above=False)
    with pytest.raises(MeasureError, match="every candidate fails"):
        bisect(search, lambda c: False)


def test_bisection_of_garbled_input_fails():
    with pytest.raises(MeasureError):
        Bisection([2.0, 1.0], 3)
    with pytest.raises(MeasureError):
        Bisection([1.0], 3)
    with pytest.raises(MeasureError):
        Bisection([1.0, 2.0], 0)
    search = Bisection([1.0, 2.0], 1)
    with pytest.raises(MeasureError):
        search.record([1.0, 2.0], [True])
    search.record([1.0, 2.0], [False, True])
    with pytest.raises(MeasureError, match="beyond"):
        search.record([1.5], [True])


def test_a_node_just_inside_its_rail_share_holds_and_one_just_past_is_lost():
    rails = {"slave": 0.0, "Q": 1.0}
    assert off_rail({"slave": 0.179, "Q": 1.621}, rails, 1.8) == {}
    assert off_rail({"slave": 0.181, "Q": 1.619}, rails, 1.8) == {"slave": 0.181, "Q": 1.619}


def test_a_node_at_the_other_rail_is_lost():
    assert off_rail({"slave": 1.8}, {"slave": 0.0}, 1.8) == {"slave": 1.8}
    assert off_rail({"slave": np.array([1.8, 1.8])}, {"slave": 1.0}, 1.8) == {}
    assert off_rail({"slave": np.array([1.8, 0.0, 1.8])}, {"slave": 1.0}, 1.8) == {"slave": 0.0}


def test_the_farthest_point_of_a_window_is_taken_on_either_side_of_the_rail():
    assert strays({"n": np.array([0.0, -0.2, 0.1])}, {"n": 0.0}, 1.6) == {"n": (pytest.approx(0.2), -0.2)}
    assert strays({"n": np.array([0.1, -0.2, 0.3])}, {"n": 0.0}, 1.6) == {"n": (pytest.approx(0.3), 0.3)}


@pytest.mark.parametrize("values, rails", [
    ({"slave": 0.0}, {"slave": 0.0, "Q": 1.0}),
    ({"slave": 0.0, "Q": 1.8}, {"slave": 0.0}),
    ({"slave": np.array([])}, {"slave": 0.0}),
    ({"slave": np.array([0.0, np.nan])}, {"slave": 0.0}),
    ({"slave": 0.0}, {"slave": 0.5}),
    ({}, {}),
])
def test_missing_or_garbled_levels_fail(values, rails):
    with pytest.raises(MeasureError):
        off_rail(values, rails, 1.8)


def test_a_window_holds_its_points_and_its_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(window(t, np.array([0.0, 1.0, 2.0, 3.0]), 0.5, 2.5)) == [0.5, 1.0, 2.0, 2.5]
    with pytest.raises(MeasureError):
        window(t, np.array([0.0, 1.0, 2.0, 3.0]), 0.5, 3.5)
    with pytest.raises(MeasureError):
        window(t, np.array([0.0, 1.0]), 0.5, 2.5)
