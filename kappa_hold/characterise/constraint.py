"""Constraint searches: setup and hold of D, recovery and removal of RESET_B, each a 3 by 3
table of searches by CLK slew and the constrained pin's slew."""

import numpy as np

from ..grid import CONSTRAINT_SLEWS, LOADS
from ..measure import Search, captured, crossing, crosses, level_at
from .run import (COARSE_STEP, EARLY, GRADED_STEP, NS, QUIET, RAIL_SHARE, SET_SLEW, CharacteriseError, Copy, Wave,
                  expect_settled, held_waves, q_of, ramp, settle)

# setup and recovery: where CLK to Q has grown by this share over its value with early data
DEGRADE = 0.10


# searches: candidates per pass and passes per table point. Setup and recovery read CLK to Q
# at every candidate and interpolate within the last bracket, so they take fewer passes than
# the searches that only see Q right or wrong.
CANDIDATES = 5
PASSES = 3
GRADED_CANDIDATES = 6
GRADED_PASSES = 2


def _search_points():
    """Table points in an order where each has a finished neighbour: row by row."""
    return [(i, j) for i in range(len(CONSTRAINT_SLEWS)) for j in range(len(CONSTRAINT_SLEWS))]


def _run_search(run, kinds, start, span, trial, name, graded=()):
    """One 3 by 3 table for each kind, each point a search whose first pass spans the bracket
    that the neighbouring points foretell. trial(i, j, candidates, limits) runs one transient for
    a pass of every kind at once and returns {kind: verdicts}, and for the graded kinds
    {kind + "_delay": CLK to Q of each candidate}. In the first pass of a point limits is None,
    and the trial runs the references of the graded kinds too and returns each limit as
    "limit_" + kind; the later passes take those limits and run no reference."""
    graded_kinds = [kind for kind in kinds if kind in graded]
    count = GRADED_CANDIDATES if graded_kinds else CANDIDATES
    passes = GRADED_PASSES if graded_kinds else PASSES
    result = {kind: [[None] * 3 for _ in range(3)] for kind in kinds}
    resolution = {kind: [[None] * 3 for _ in range(3)] for kind in kinds}
    for i, j in _search_points():
        searches = {}
        for kind in kinds:
            centre = _centre(result[kind], i, j, start[kind])
            width = FIRST_SPAN if (i, j) == (0, 0) else span
            searches[kind] = Search(centre - width / 2, centre + width / 2, count, passes,
                                    f"{run.cell.name} {name} {kind} at point {i},{j}")
        limits = None
        for _ in range(passes):
            candidates = {kind: searches[kind].candidates() for kind in kinds}
            verdicts = trial(i, j, candidates, limits)
            if limits is None:
                missing = [kind for kind in graded_kinds if "limit_" + kind not in verdicts]
                if missing:
                    raise CharacteriseError(f"{run.cell.name} {name} at point {i},{j}: the first pass gave no limit "
                                            f"of {', '.join(missing)}")
                limits = {kind: verdicts["limit_" + kind] for kind in graded_kinds}
            for kind in kinds:
                searches[kind].record(candidates[kind], verdicts[kind], verdicts.get(kind + "_delay"))
        for kind in kinds:
            if kind in graded_kinds:
                result[kind][i][j] = searches[kind].interpolated(limits[kind])
            else:
                result[kind][i][j] = searches[kind].result()
            resolution[kind][i][j] = searches[kind].resolution()
    return result, resolution


# the first pass spans this much about the point that the finished neighbours foretell, or
# FIRST_SPAN about a fixed start at the table's first point
SEARCH_SPAN = 0.3 * NS
FIRST_SPAN = 0.6 * NS


def _centre(done, i, j, start):
    """The value that the finished points foretell at (i, j): the first point takes the start;
    along a row the last two points are carried on in a line, and in later rows the row above
    is shifted by the step that this row has taken from it so far."""
    if (i, j) == (0, 0):
        return start
    if i == 0:
        return done[0][j - 1] if j == 1 else 2 * done[0][j - 1] - done[0][j - 2]
    if j == 0:
        return done[i - 1][0] if i == 1 else 2 * done[i - 1][0] - done[i - 2][0]
    return done[i - 1][j] + done[i][j - 1] - done[i - 1][j - 1]


def table_setup(run, load):
    """setup_rising for D rising and falling: the least D-to-CLK time at which CLK to Q has
    grown by no more than 10% over its value with D early, its ramp ending 1 ns before the
    clock's begins. The reference runs in the first pass of each point. A later pass puts the
    CLK edge at least EARLY after the quiet time that follows the clock-in pulse, about as far
    as the reference of the table's first point has it, or later where its latest D needs it,
    so that the cell has settled as far as there."""
    vdd = run.corner.vdd

    def trial(i, j, candidates, limits):
        sc, sd = CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]
        rc, rd = ramp(sc), ramp(sd)
        early = EARLY + rd / 2 + rc / 2
        latest = max(max(c) for c in candidates.values())
        earliest = min(min(c) for c in candidates.values())
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        lead = max(early, latest) if limits is None else max(EARLY - rd / 2 - rc / 2, latest)
        t_edge = t_low + ramp(SET_SLEW) / 2 + QUIET / 2 + lead + rd / 2 + rc / 2
        wait = settle(LOADS[1][load])
        stop = t_edge + rc / 2 + max(0.0, -earliest) + rd / 2 + wait
        references = [early] if limits is None else []
        copies = []
        for kind, to in (("rise", 1.0), ("fall", 0.0)):
            for ts in references + candidates[kind]:
                waves = held_waves(run.cell, D=1.0 - to)
                waves["CLK"] = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_low, SET_SLEW, 0.0).edge(t_edge, sc, 1.0)
                waves["D"] = Wave(1.0 - to).edge(t_edge - ts, sd, to)
                copies.append(Copy(waves, LOADS[1][load], {"kind": kind, "to": to}))
        data = run.transient(copies, stop, GRADED_STEP)
        t = data["time"]
        verdicts = {}
        k = 0
        for kind, to in (("rise", 1.0), ("fall", 0.0)):
            name = f"{run.cell.name} setup {kind} at {sc},{sd} ns"
            if limits is None:
                reference = crossing(t, q_of(data, k), 0.5 * vdd, to > 0, t_edge - rc / 2, stop,
                                     name + " reference") - t_edge
                expect_settled(t, q_of(data, k), vdd, stop, to > 0, name + " reference")
                k += 1
                limit = verdicts["limit_" + kind] = (1 + DEGRADE) * reference
            else:
                limit = limits[kind]
            verdicts[kind], verdicts[kind + "_delay"] = [], []
            for _ in candidates[kind]:
                q = q_of(data, k)
                d = np.inf
                if crosses(t, q, 0.5 * vdd, to > 0, t_edge - rc / 2, stop) and \
                        abs(level_at(t, q, stop) - to * vdd) <= RAIL_SHARE * vdd:
                    d = crossing(t, q, 0.5 * vdd, to > 0, t_edge - rc / 2, stop) - t_edge
                verdicts[kind].append(d <= limit)
                verdicts[kind + "_delay"].append(d)
                k += 1
        return verdicts

    start = {"rise": 0.1 * NS, "fall": 0.1 * NS}
    return _run_search(run, ("rise", "fall"), start, SEARCH_SPAN, trial, "setup", graded=("rise", "fall"))


def table_hold(run, load):
    """hold_rising for D rising and falling: the earliest D change after the CLK edge that
    leaves Q at the value clocked in, with no crossing back."""
    vdd = run.corner.vdd

    def trial(i, j, candidates, limits):
        sc, sd = CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]
        rc, rd = ramp(sc), ramp(sd)
        earliest = min(min(c) for c in candidates.values())
        latest = max(max(c) for c in candidates.values())
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        t_set = t_low + QUIET
        t_edge = t_set + ramp(SET_SLEW) / 2 + EARLY + max(0.0, -earliest) + rd / 2 + rc / 2
        wait = settle(LOADS[1][load])
        stop = t_edge + rc / 2 + max(0.0, latest) + rd / 2 + wait
        copies = []
        # kind names the sense of the late D change; Q must keep the value clocked in before it
        for kind, late in (("rise", 1.0), ("fall", 0.0)):
            for th in candidates[kind]:
                waves = held_waves(run.cell, D=late)
                waves["CLK"] = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_low, SET_SLEW, 0.0).edge(t_edge, sc, 1.0)
                waves["D"] = Wave(late).edge(t_set, SET_SLEW, 1.0 - late).edge(t_edge + th, sd, late)
                copies.append(Copy(waves, LOADS[1][load], {"kind": kind, "late": late}))
        data = run.transient(copies, stop, COARSE_STEP)
        t = data["time"]
        verdicts = {"rise": [], "fall": []}
        for k, copy in enumerate(copies):
            q = q_of(data, k)
            keep = 1.0 - copy.role["late"]
            verdicts[copy.role["kind"]].append(captured(t, q, vdd, keep, t_edge - rc / 2, stop, RAIL_SHARE))
        return verdicts

    start = {"rise": 0.0, "fall": 0.0}
    return _run_search(run, ("rise", "fall"), start, SEARCH_SPAN, trial, "hold")


def recovery_removal_times(rc, rr, recovery, removal, wait):
    """The CLK edge and the stop of a recovery and removal transient. A recovery candidate releases
    RESET_B that long before the edge and a removal candidate that long after it, and either may lie
    on the other side of the edge, so the edge leaves room for the earliest release and the stop
    waits for the latest."""
    releases = [-v for v in recovery] + list(removal)
    t_edge = 0.2 * NS + max([0.0] + [-r for r in releases]) + rr / 2 + rc / 2 + QUIET
    stop = t_edge + rc / 2 + max([0.0] + releases) + rr / 2 + wait
    return t_edge, stop


def table_recovery_removal(run, load):
    """recovery_rising and removal_rising of RESET_B against CLK. Recovery: the least time from
    the release of RESET_B to the CLK edge at which CLK to Q (D high) grows by no more than 10%
    over its value with RESET_B released early, its ramp ending 1 ns before the clock's begins;
    the reference runs in the first pass of each point. Removal: the earliest release after the
    edge that leaves Q low, with no crossing."""
    vdd = run.corner.vdd

    def trial(i, j, candidates, limits):
        sc, sr = CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]
        rc, rr = ramp(sc), ramp(sr)
        early = EARLY + rr / 2 + rc / 2
        references = [early] if limits is None else []
        t_edge, stop = recovery_removal_times(rc, rr, candidates["recovery"] + references, candidates["removal"],
                                              settle(LOADS[1][load]))
        copies = []
        for kind in ("recovery", "removal"):
            values = (references + candidates[kind]) if kind == "recovery" else candidates[kind]
            for v in values:
                waves = held_waves(run.cell, D=1.0)
                waves["CLK"] = Wave(0.0).edge(t_edge, sc, 1.0)
                release = t_edge - v if kind == "recovery" else t_edge + v
                waves["RESET_B"] = Wave(0.0).edge(release, sr, 1.0)
                copies.append(Copy(waves, LOADS[1][load], {"kind": kind}))
        data = run.transient(copies, stop, GRADED_STEP)
        t = data["time"]
        name = f"{run.cell.name} recovery at {sc},{sr} ns"
        verdicts = {"recovery": [], "removal": [], "recovery_delay": []}
        if limits is None:
            reference = crossing(t, q_of(data, 0), 0.5 * vdd, True, t_edge - rc / 2, stop, name + " reference") - t_edge
            limit = verdicts["limit_recovery"] = (1 + DEGRADE) * reference
        else:
            limit = limits["recovery"]
        for k, copy in enumerate(copies[len(references):], start=len(references)):
            q = q_of(data, k)
            if copy.role["kind"] == "recovery":
                d = np.inf
                if crosses(t, q, 0.5 * vdd, True, t_edge - rc / 2, stop) and \
                        level_at(t, q, stop) >= (1 - RAIL_SHARE) * vdd:
                    d = crossing(t, q, 0.5 * vdd, True, t_edge - rc / 2, stop) - t_edge
                verdicts["recovery_delay"].append(d)
                ok = d <= limit
            else:
                ok = (not crosses(t, q, 0.5 * vdd, True, 0.0, stop)) and level_at(t, q, stop) <= RAIL_SHARE * vdd
            verdicts[copy.role["kind"]].append(ok)
        return verdicts

    start = {"recovery": 0.2 * NS, "removal": 0.1 * NS}
    return _run_search(run, ("recovery", "removal"), start, SEARCH_SPAN, trial, "recovery and removal",
                       graded=("recovery",))
