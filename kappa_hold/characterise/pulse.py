"""Pulse width searches: the narrowest CLK pulse, high and low, and the narrowest RESET_B low
pulse, by the pin's own slew."""

from ..grid import CONSTRAINT_SLEWS, LOADS
from ..measure import Search, level_at
from .constraint import CANDIDATES, FIRST_SPAN, PASSES
from .run import COARSE_STEP, NS, QUIET, RAIL_SHARE, SET_SLEW, Copy, Wave, held_waves, q_of, ramp, settle


def _pulse_search(run, kinds, slews, trial, name):
    """Minimum pulse widths by the pin's own slew. A pulse narrower than its own ramp does not
    reach the rail, so the least candidate is the full ramp, and a cell that works there
    takes that value, as sky130_fd_sc_hd writes it. trial(s, candidates) takes the candidates of
    the kinds whose search goes on, and returns their verdicts."""
    result = {kind: [None] * len(slews) for kind in kinds}
    resolution = {kind: [None] * len(slews) for kind in kinds}
    for i, s in enumerate(slews):
        floor = ramp(s)
        searches = {kind: Search(floor, floor + FIRST_SPAN, CANDIDATES, PASSES, f"{run.cell.name} {name} {kind} at {s} ns")
                    for kind in kinds}
        done = {kind: False for kind in kinds}
        for _ in range(PASSES):
            if all(done.values()):
                break
            candidates = {kind: searches[kind].candidates() for kind in kinds if not done[kind]}
            verdicts = trial(s, candidates)
            for kind in candidates:
                if candidates[kind][0] <= floor and all(verdicts[kind]):
                    result[kind][i], resolution[kind][i] = floor, 0.0
                    done[kind] = True
                    continue
                searches[kind].record(candidates[kind], verdicts[kind])
        for kind in kinds:
            if not done[kind]:
                result[kind][i] = searches[kind].result()
                resolution[kind][i] = searches[kind].resolution()
    return result, resolution


def table_clock_pulse(run, load):
    """Minimum CLK pulse, high and low: the narrowest pulse after which Q holds the new value,
    the worse of D rising to 1 and falling to 0 before it. Each kind runs a transient of its
    own, with a copy for each width and data value."""
    vdd = run.corner.vdd

    def kind_trial(s, kind, widths):
        r = ramp(s)
        wait = settle(LOADS[1][load])
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        t_d = t_low + QUIET
        t_start = t_d + QUIET + r / 2
        stop = t_start + max(widths) + r + wait
        copies = []
        for to in (1.0, 0.0):
            for w in widths:
                waves = held_waves(run.cell, D=1.0 - to)
                if kind == "high":
                    clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_low, SET_SLEW, 0.0)
                    clk.edge(t_start, s, 1.0).edge(t_start + w, s, 0.0)
                else:
                    clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_start, s, 0.0).edge(t_start + w, s, 1.0)
                waves["CLK"] = clk
                waves["D"] = Wave(1.0 - to).edge(t_d, SET_SLEW, to)
                copies.append(Copy(waves, LOADS[1][load], {"to": to}))
        data = run.transient(copies, stop, COARSE_STEP)
        t = data["time"]
        works = []
        for k, copy in enumerate(copies):
            q = q_of(data, k)
            to = copy.role["to"]
            before = abs(level_at(t, q, t_start - r / 2) - (1.0 - to) * vdd) <= RAIL_SHARE * vdd
            after = abs(level_at(t, q, stop) - to * vdd) <= RAIL_SHARE * vdd
            works.append(before and after)
        n = len(widths)
        return [works[m] and works[m + n] for m in range(n)]

    def trial(s, candidates):
        return {kind: kind_trial(s, kind, widths) for kind, widths in candidates.items()}

    return _pulse_search(run, ("high", "low"), CONSTRAINT_SLEWS, trial, "CLK pulse")


def table_reset_pulse(run, load):
    """Minimum RESET_B low pulse: the narrowest pulse after which Q stays low, the worse of CLK
    low and CLK high."""
    vdd = run.corner.vdd

    def trial(s, candidates):
        r = ramp(s)
        wait = settle(LOADS[1][load])
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        t_start = t_low + QUIET + r / 2
        stop = t_start + max(candidates["low"]) + r + wait
        copies = []
        for clock in (0.0, 1.0):
            for w in candidates["low"]:
                waves = held_waves(run.cell, D=1.0)
                clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0)
                if clock == 0.0:
                    clk.edge(t_low, SET_SLEW, 0.0)
                waves["CLK"] = clk
                waves["RESET_B"] = Wave(1.0).edge(t_start, s, 0.0).edge(t_start + w, s, 1.0)
                copies.append(Copy(waves, LOADS[1][load]))
        data = run.transient(copies, stop, COARSE_STEP)
        t = data["time"]
        n = len(candidates["low"])
        verdicts = []
        for k in range(n):
            both = True
            for m in (k, k + n):
                q = q_of(data, m)
                high_before = level_at(t, q, t_start - r / 2) >= (1 - RAIL_SHARE) * vdd
                both &= high_before and level_at(t, q, stop) <= RAIL_SHARE * vdd
            verdicts.append(both)
        return {"low": verdicts}

    return _pulse_search(run, ("low",), CONSTRAINT_SLEWS, trial, "RESET_B pulse")
