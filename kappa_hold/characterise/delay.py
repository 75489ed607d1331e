"""Delay tables: CLK to Q and RESET_B to Q, with the transitions and the Q internal power of
each arc, by input slew and load."""

from ..grid import SLEWS
from ..measure import crossing, slew
from .run import (COARSE_STEP, EARLY, FINE_COLUMNS, FINE_STEP, NS, PF, QUIET, SET_SLEW, Copy, Wave, expect_settled,
                  held_waves, q_of, ramp, settle, supply_energy)


def _groups(loads):
    return [list(range(FINE_COLUMNS)), list(range(FINE_COLUMNS, len(loads)))]


def clk_q_times(r, wait):
    """Edge times of the CLK to Q transient: CLK pulses high to set the latches, falls, D rises
    with the master open, CLK rises (Q rises and settles), CLK falls, D falls with the master
    open, and CLK rises again (Q falls). Each measured edge comes EARLY after its D edge, which
    comes QUIET / 2 after the CLK fall that opens the master."""
    t = {"init": 0.2 * NS}
    t["low"] = t["init"] + QUIET
    t["d1"] = t["low"] + QUIET / 2
    t["rise"] = max(t["d1"] + EARLY, t["init"] + wait) + r / 2
    t["settled"] = t["rise"] + r / 2 + wait
    t["low2"] = t["settled"] + ramp(SET_SLEW) / 2
    t["d0"] = t["low2"] + QUIET / 2
    t["fall"] = t["d0"] + EARLY + r / 2
    t["stop"] = t["fall"] + r / 2 + wait
    return t


def clk_q_waves(t, s):
    clk = Wave(0.0).edge(t["init"], SET_SLEW, 1.0).edge(t["low"], SET_SLEW, 0.0)
    clk.edge(t["rise"], s, 1.0).edge(t["low2"], SET_SLEW, 0.0).edge(t["fall"], s, 1.0)
    d = Wave(0.0).edge(t["d1"], SET_SLEW, 1.0).edge(t["d0"], SET_SLEW, 0.0)
    return clk, d


def table_clk_q(run, loads):
    """cell_rise, cell_fall, rise and fall transition, and Q internal power, by CLK slew and
    load. Each copy is clocked three times: D low, then high, then low."""
    vdd = run.corner.vdd
    out = {k: [[None] * len(loads) for _ in SLEWS] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "rise_window", "fall_window")}
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        for group in _groups(loads):
            wait = settle(max(loads[j] for j in group))
            step = FINE_STEP if group[0] == 0 else COARSE_STEP
            times = clk_q_times(r, wait)
            t_rise, t_settled, t_fall, stop = times["rise"], times["settled"], times["fall"], times["stop"]
            copies = []
            for j in group:
                waves = held_waves(run.cell)
                waves["CLK"], waves["D"] = clk_q_waves(times, s)
                copies.append(Copy(waves, loads[j]))
            data = run.transient(copies, stop, step)
            t = data["time"]
            for k, j in enumerate(group):
                q = q_of(data, k)
                name = f"{run.cell.name} CLK to Q at slew {s} ns, load {loads[j]} pF"
                expect_settled(t, q, vdd, t_rise - r / 2, False, name)
                rise = crossing(t, q, 0.5 * vdd, True, t_rise - r / 2, t_settled, name) - t_rise
                fall = crossing(t, q, 0.5 * vdd, False, t_fall - r / 2, stop, name) - t_fall
                expect_settled(t, q, vdd, t_settled, True, name)
                expect_settled(t, q, vdd, t_fall - r / 2, True, name)
                expect_settled(t, q, vdd, stop, False, name)
                out["cell_rise"][i][j] = rise
                out["cell_fall"][i][j] = fall
                out["rise_transition"][i][j] = slew(t, q, vdd, True, t_rise - r / 2, t_settled, name)
                out["fall_transition"][i][j] = slew(t, q, vdd, False, t_fall - r / 2, stop, name)
                share = 0.5 * loads[j] * PF * vdd * vdd
                out["rise_power"][i][j] = supply_energy(data, k, t_rise - r / 2, t_settled, vdd) - share
                out["fall_power"][i][j] = supply_energy(data, k, t_fall - r / 2, stop, vdd) - share
                out["rise_window"][i][j] = t_settled - (t_rise - r / 2)
                out["fall_window"][i][j] = stop - (t_fall - r / 2)
    return out


def table_clear(run, loads):
    """RESET_B to Q: cell_fall, fall transition and Q fall power by RESET_B slew and load, the
    slower of CLK low and CLK high at each point."""
    vdd = run.corner.vdd
    out = {k: [[None] * len(loads) for _ in SLEWS] for k in ("cell_fall", "fall_transition", "fall_power", "fall_window")}
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        for group in _groups(loads):
            wait = settle(max(loads[j] for j in group))
            step = FINE_STEP if group[0] == 0 else COARSE_STEP
            t_init = 0.2 * NS
            t_low = t_init + QUIET
            t_clear = max(t_low + QUIET, t_init + wait) + r / 2
            stop = t_clear + r / 2 + wait
            copies = []
            for clock in (0.0, 1.0):
                for j in group:
                    clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0)
                    if clock == 0.0:
                        clk.edge(t_low, SET_SLEW, 0.0)
                    waves = held_waves(run.cell, D=1.0)
                    waves["CLK"] = clk
                    waves["RESET_B"] = Wave(1.0).edge(t_clear, s, 0.0)
                    copies.append(Copy(waves, loads[j], {"clock": clock}))
            data = run.transient(copies, stop, step)
            t = data["time"]
            for k, copy in enumerate(copies):
                j = group[k % len(group)]
                q = q_of(data, k)
                name = f"{run.cell.name} RESET_B to Q at slew {s} ns, load {loads[j]} pF, CLK {copy.role['clock']:g}"
                expect_settled(t, q, vdd, t_clear - r / 2, True, name)
                fall = crossing(t, q, 0.5 * vdd, False, t_clear - r / 2, stop, name) - t_clear
                expect_settled(t, q, vdd, stop, False, name)
                if out["cell_fall"][i][j] is None or fall > out["cell_fall"][i][j]:
                    share = 0.5 * loads[j] * PF * vdd * vdd
                    energy = supply_energy(data, k, t_clear - r / 2, stop, vdd)
                    out["fall_window"][i][j] = stop - (t_clear - r / 2)
                    out["cell_fall"][i][j] = fall
                    out["fall_transition"][i][j] = slew(t, q, vdd, False, t_clear - r / 2, stop, name)
                    out["fall_power"][i][j] = energy - share
    return out
