"""Command line: python -m kappa_hold.characterise [CELL ...]"""

import json
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from . import catalogue
from .measure import MeasureError, Search, captured, charge, crossing, crosses, level_at, off_rail, settled, slew
from .ngspice import Ngspice, NgspiceError, models, settings

BUILD = Path("build")
NS = 1e-9
PF = 1e-12

# index of every 7-point table, from sky130_fd_sc_hd: input slew in ns, and load in pF by drive
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = {
    1: (0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583),
}
# index of the 3 by 3 constraint tables, CLK slew by constrained pin slew, in ns
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# the load on Q while constraints and pulse widths are searched: the third load of the table
CONSTRAINT_LOAD = 2
# setup and recovery: where CLK to Q has grown by this share over its value with early data
DEGRADE = 0.10
# a node is at a rail within this share of the supply
RAIL_SHARE = 0.10

# budget per cell and corner (architecture, Characterisation)
BUDGET_TRANSIENTS = 150
BUDGET_PER_ASYNC = 60
BUDGET_LOADS = 8

# searches: candidates per pass and passes per table point. Setup and recovery read CLK to Q
# at every candidate and interpolate within the last bracket, so they take fewer passes than
# the searches that only see Q right or wrong.
CANDIDATES = 5
PASSES = 3
GRADED_CANDIDATES = 6
GRADED_PASSES = 2

# the slew of the edges that set a state before the one measured
SET_SLEW = 0.05
# simulator step bound: fine where output slews of a few tens of ps are read, coarse elsewhere
FINE_STEP = 5e-12
COARSE_STEP = 40e-12
# setup and recovery read a 10% growth of CLK to Q, which a 40 ps bound moves by a few ps
GRADED_STEP = 20e-12
# columns of the 7 by 7 tables read with the fine step (output slew under about 150 ps)
FINE_COLUMNS = 4
# settling after an edge, before the next input moves: base plus a time per pF of load
SETTLE = 1.5 * NS
SETTLE_PER_PF = 40 * NS
# quiet time after each state-setting edge
QUIET = 0.6 * NS
# data before a measured CLK edge, far beyond any setup time
EARLY = 1.0 * NS


class CharacteriseError(RuntimeError):
    pass


def ramp(slew_ns):
    """Full-swing time of a straight ramp whose 20% to 80% time is slew_ns."""
    return slew_ns * NS / 0.6


def settle(load_pf):
    return SETTLE + SETTLE_PER_PF * load_pf


# every corner of an input wave lies on a 0.1 ps grid, so that no two corners of the deck lie
# closer than that and ngspice never steps between them
GRID = 1e-13


def _grid(t):
    return round(t / GRID) * GRID


class Wave:
    """A piecewise-linear input, built edge by edge. edge() takes the 50% time."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def edge(self, t50, slew_ns, level):
        if level == self.level:
            raise CharacteriseError(f"an edge at {t50:.4g} s to the level the wave already has")
        r = ramp(slew_ns)
        start = _grid(t50 - r / 2)
        last = self.points[-1][0]
        if start < last:
            raise CharacteriseError(f"an edge at {t50:.4g} s overlaps the one before it")
        if start > last:
            self.points.append((start, self.level))
        self.points.append((_grid(t50 + r / 2), level))
        self.level = level
        return self

    def end(self):
        return self.points[-1][0]


@dataclass
class Copy:
    """One instance of the cell in a transient: its input waves, its load and its role."""

    waves: dict
    load: float
    role: dict = field(default_factory=dict)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=None):
    _, _, found = settings(limits) if limits else settings()
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in found.values()]


def netlist(cell_name):
    path = BUILD / "extracted" / f"{cell_name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run signoff extract signoff/kh_lp.toml {cell_name}")
    return path


def subckt_ports(path, cell_name):
    """Port order of the extracted subcircuit, checked against the catalogue's."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 3 or words[1] != cell_name:
                raise CharacteriseError(f"{path}: the subcircuit is {words[1:2]}, not {cell_name}")
            ports = words[2:]
            expected = set(catalogue.ports(catalogue.get(cell_name)))
            if set(ports) != expected:
                raise CharacteriseError(f"{path}: ports {ports} are not the cell's {sorted(expected)}")
            return ports
    raise CharacteriseError(f"{path}: no .subckt line")


def node(pin, k):
    return f"{pin.lower()}{k}"


def source(pin, k):
    return f"v{pin.lower()}{k}"


@dataclass(frozen=True)
class Part:
    """A subcircuit that a deck instantiates: its input pins, netlist, port order, and the net
    that plays each role of the fixed internal names (the same names in a kh_lp cell)."""

    name: str
    pins: tuple
    netlist: Path
    ports: tuple
    roles: dict


ROLES = ("clkb", "clkp", "master", "master_b", "slave", "slave_b")


def part(cell):
    path = netlist(cell.name)
    return Part(cell.name, tuple(cell.pins), path, tuple(subckt_ports(path, cell.name)), {r: r for r in ROLES})


def preamble(corner, options):
    """Models, options and temperature of the characteriser's own decks."""
    return [f".lib {models()} {corner.process}", f".option {options}", f".temp {corner.temp:g}"]


def deck_text(title, parts, vdd, head, nodesets=()):
    """A deck of copies: parts lists the Part of each copy. Each copy has a source per input,
    its own supply and a load on Q. nodesets: roles whose .nodeset is a parameter ns_K_ROLE."""
    lines = [f"* {title}"] + list(head)
    for path in dict.fromkeys(p.netlist for p in parts):
        lines.append(f".include {Path(path).resolve()}")
    if nodesets:
        params = [f"ns_{k}_{role}=0" for k in range(len(parts)) for role in nodesets]
        lines.append(".param " + " ".join(params))
    for k, each in enumerate(parts):
        lines.append(f"vvpwr{k} vpwr{k} 0 {vdd:g}")
        for pin in each.pins:
            lines.append(f"{source(pin, k)} {node(pin, k)} 0 pwl(0 0 1 0)")
        nets = []
        for port in each.ports:
            if port in ("VGND", "VNB"):
                nets.append("0")
            elif port in ("VPWR", "VPB"):
                nets.append(f"vpwr{k}")
            else:
                nets.append(node(port, k))
        lines.append(f"x{k} {' '.join(nets)} {each.name}")
        lines.append(f"cq{k} q{k} 0 1e-15")
        if nodesets:
            lines.append(".nodeset " + " ".join(f"v(x{k}.{each.roles[role]})={{ns_{k}_{role}}}" for role in nodesets))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def deck(cell, corner, count, options, nodesets=()):
    return deck_text(f"kh_lp characterisation of {cell.name} at {corner.name}: {count} copies",
                     [part(cell)] * count, corner.vdd, preamble(corner, options), nodesets)


class Run:
    """One task's ngspice process with the copies of its deck. parts, when given, names the
    Part of each copy, and folder the run folder."""

    def __init__(self, cell, corner, table, count, options, init, nodesets=(), parts=None, head=None, folder=None):
        self.cell, self.corner = cell, corner
        self.parts = parts or [part(cell)] * count
        self.count = len(self.parts)
        self.folder = Path(folder) if folder else BUILD / "characterise" / "runs" / corner.name / cell.name / table
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "deck.sp"
        head = head if head is not None else preamble(corner, options)
        path.write_text(deck_text(f"kh_lp {table} of {cell.name} at {corner.name}: {self.count} copies",
                                  self.parts, corner.vdd, head, nodesets))
        self.sim = Ngspice(path, self.folder, init)

    def close(self):
        self.sim.close()

    def transient(self, copies, stop, step, probes=()):
        """One transient; probes are (copy, role) pairs whose voltage is returned as well."""
        if len(copies) > self.count:
            raise CharacteriseError(f"{len(copies)} copies in a deck of {self.count}")
        vdd = self.corner.vdd
        for k in range(self.count):
            pins = self.parts[k].pins
            copy = copies[k] if k < len(copies) else Copy({pin: Wave(0.0) for pin in pins}, 0.0005)
            for pin in pins:
                wave = copy.waves.get(pin)
                if wave is None:
                    raise CharacteriseError(f"copy {k} has no wave on {pin}")
                if wave.end() >= stop:
                    raise CharacteriseError(f"copy {k}: {pin} moves at {wave.end():.4g} s, after the stop")
                self.sim.alter_pwl(source(pin, k), [(t, v * vdd) for t, v in wave.points] + [(stop, wave.level * vdd)])
            self.sim.alter(f"cq{k}", copy.load * PF)
        vectors = []
        for k in range(len(copies)):
            vectors += [f"v(q{k})", f"i(vvpwr{k})"] + [f"i({source(pin, k)})" for pin in self.parts[k].pins]
        vectors += [f"v(x{k}.{self.parts[k].roles[role]})" for k, role in probes]
        return self.sim.tran(step, stop, vectors)


def _q(data, k):
    return data[f"v(q{k})"]


def _supply_energy(data, k, start, end, vdd):
    """Energy drawn from VPWR over a window. The leakage over the window is taken off when the
    Liberty is written, from the leakage table; each window is stored beside its energy."""
    return -vdd * charge(data["time"], data[f"i(vvpwr{k})"], start, end)


def _pin_charge(data, k, pin, start, end):
    return -charge(data["time"], data[f"i({source(pin, k)})"], start, end)


def held_waves(cell, **levels):
    """Waves held at fixed levels for the pins not given."""
    base = {pin: 1.0 if pin in ("RESET_B", "SET_B") else 0.0 for pin in cell.pins}
    base.update(levels)
    return {pin: Wave(level) for pin, level in base.items()}


# delay tables

def _groups(loads):
    return [list(range(FINE_COLUMNS)), list(range(FINE_COLUMNS, len(loads)))]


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
            t_init = 0.2 * NS
            t_low = t_init + QUIET
            t_d1 = t_low + QUIET / 2
            t_rise = max(t_d1 + EARLY, t_init + wait) + r / 2
            t_d0 = t_rise + r / 2 + wait
            t_low2 = t_d0 + QUIET / 2
            t_fall = t_d0 + EARLY + r / 2
            stop = t_fall + r / 2 + wait
            copies = []
            for j in group:
                clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_low, SET_SLEW, 0.0)
                clk.edge(t_rise, s, 1.0).edge(t_low2 - ramp(SET_SLEW), SET_SLEW, 0.0).edge(t_fall, s, 1.0)
                waves = held_waves(run.cell)
                waves["CLK"] = clk
                waves["D"] = Wave(0.0).edge(t_d1, SET_SLEW, 1.0).edge(t_d0, SET_SLEW, 0.0)
                copies.append(Copy(waves, loads[j]))
            data = run.transient(copies, stop, step)
            t = data["time"]
            for k, j in enumerate(group):
                q = _q(data, k)
                name = f"{run.cell.name} CLK to Q at slew {s} ns, load {loads[j]} pF"
                _expect_settled(t, q, vdd, t_rise - r / 2, False, name)
                rise = crossing(t, q, 0.5 * vdd, True, t_rise - r / 2, t_d0, name) - t_rise
                fall = crossing(t, q, 0.5 * vdd, False, t_fall - r / 2, stop, name) - t_fall
                _expect_settled(t, q, vdd, t_d0, True, name)
                _expect_settled(t, q, vdd, t_fall - r / 2, True, name)
                _expect_settled(t, q, vdd, stop, False, name)
                out["cell_rise"][i][j] = rise
                out["cell_fall"][i][j] = fall
                out["rise_transition"][i][j] = slew(t, q, vdd, True, t_rise - r / 2, t_d0, name)
                out["fall_transition"][i][j] = slew(t, q, vdd, False, t_fall - r / 2, stop, name)
                share = 0.5 * loads[j] * PF * vdd * vdd
                out["rise_power"][i][j] = _supply_energy(data, k, t_rise - r / 2, t_d0, vdd) - share
                out["fall_power"][i][j] = _supply_energy(data, k, t_fall - r / 2, stop, vdd) - share
                out["rise_window"][i][j] = t_d0 - (t_rise - r / 2)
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
                q = _q(data, k)
                name = f"{run.cell.name} RESET_B to Q at slew {s} ns, load {loads[j]} pF, CLK {copy.role['clock']:g}"
                _expect_settled(t, q, vdd, t_clear - r / 2, True, name)
                fall = crossing(t, q, 0.5 * vdd, False, t_clear - r / 2, stop, name) - t_clear
                _expect_settled(t, q, vdd, stop, False, name)
                if out["cell_fall"][i][j] is None or fall > out["cell_fall"][i][j]:
                    share = 0.5 * loads[j] * PF * vdd * vdd
                    energy = _supply_energy(data, k, t_clear - r / 2, stop, vdd)
                    out["fall_window"][i][j] = stop - (t_clear - r / 2)
                    out["cell_fall"][i][j] = fall
                    out["fall_transition"][i][j] = slew(t, q, vdd, False, t_clear - r / 2, stop, name)
                    out["fall_power"][i][j] = energy - share
    return out


def _expect_settled(t, q, vdd, at, high, name):
    if not settled(t, q, vdd, at, high, RAIL_SHARE):
        raise MeasureError(f"{name}: Q is {level_at(t, q, at):.3f} V at {at:.4g} s, not settled "
                           f"{'high' if high else 'low'}; the window is too short")


# constraint searches

def _search_points():
    """Table points in an order where each has a finished neighbour: row by row."""
    return [(i, j) for i in range(len(CONSTRAINT_SLEWS)) for j in range(len(CONSTRAINT_SLEWS))]


def _run_search(run, kinds, start, span, trial, name, graded=()):
    """One 3 by 3 table for each kind, each point a search whose first pass spans the bracket
    that the neighbouring points foretell. trial(i, j, candidates) runs one transient for a pass
    of every kind at once and returns {kind: verdicts}, and for the graded kinds
    {kind + "_delay": CLK to Q of each candidate, "limit_" + kind: its limit}."""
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
        limits = {}
        for _ in range(passes):
            candidates = {kind: searches[kind].candidates() for kind in kinds}
            verdicts = trial(i, j, candidates)
            for kind in kinds:
                searches[kind].record(candidates[kind], verdicts[kind], verdicts.get(kind + "_delay"))
                if kind in graded_kinds:
                    limits[kind] = verdicts["limit_" + kind]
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
    clock's begins."""
    vdd = run.corner.vdd

    def trial(i, j, candidates):
        sc, sd = CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]
        rc, rd = ramp(sc), ramp(sd)
        early = EARLY + rd / 2 + rc / 2
        latest = max(max(c) for c in candidates.values())
        earliest = min(min(c) for c in candidates.values())
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        t_edge = t_low + ramp(SET_SLEW) / 2 + QUIET / 2 + max(early, latest) + rd / 2 + rc / 2
        wait = settle(LOADS[1][load])
        stop = t_edge + rc / 2 + max(0.0, -earliest) + rd / 2 + wait
        copies = []
        for kind, to in (("rise", 1.0), ("fall", 0.0)):
            for ts in [early] + candidates[kind]:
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
            reference = crossing(t, _q(data, k), 0.5 * vdd, to > 0, t_edge - rc / 2, stop, name + " reference") - t_edge
            _expect_settled(t, _q(data, k), vdd, stop, to > 0, name + " reference")
            k += 1
            verdicts[kind], verdicts[kind + "_delay"] = [], []
            verdicts["limit_" + kind] = (1 + DEGRADE) * reference
            for _ in candidates[kind]:
                q = _q(data, k)
                d = np.inf
                if crosses(t, q, 0.5 * vdd, to > 0, t_edge - rc / 2, stop) and \
                        abs(level_at(t, q, stop) - to * vdd) <= RAIL_SHARE * vdd:
                    d = crossing(t, q, 0.5 * vdd, to > 0, t_edge - rc / 2, stop) - t_edge
                verdicts[kind].append(d <= (1 + DEGRADE) * reference)
                verdicts[kind + "_delay"].append(d)
                k += 1
        return verdicts

    start = {"rise": 0.1 * NS, "fall": 0.1 * NS}
    return _run_search(run, ("rise", "fall"), start, SEARCH_SPAN, trial, "setup", graded=("rise", "fall"))


def table_hold(run, load):
    """hold_rising for D rising and falling: the earliest D change after the CLK edge that
    leaves Q at the value clocked in, with no crossing back."""
    vdd = run.corner.vdd

    def trial(i, j, candidates):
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
            q = _q(data, k)
            keep = 1.0 - copy.role["late"]
            verdicts[copy.role["kind"]].append(captured(t, q, vdd, keep, t_edge - rc / 2, stop, RAIL_SHARE))
        return verdicts

    start = {"rise": 0.0, "fall": 0.0}
    return _run_search(run, ("rise", "fall"), start, SEARCH_SPAN, trial, "hold")


def table_recovery_removal(run, load):
    """recovery_rising and removal_rising of RESET_B against CLK. Recovery: the least time from
    the release of RESET_B to the CLK edge at which CLK to Q (D high) grows by no more than 10%
    over its value with RESET_B released early, its ramp ending 1 ns before the clock's begins.
    Removal: the earliest release after the
    edge that leaves Q low, with no crossing."""
    vdd = run.corner.vdd

    def trial(i, j, candidates):
        sc, sr = CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]
        rc, rr = ramp(sc), ramp(sr)
        early = EARLY + rr / 2 + rc / 2
        latest = max(max(candidates["recovery"]), early)
        late_release = max(0.0, max(candidates["removal"]))
        t_edge = 0.2 * NS + latest + rr / 2 + rc / 2 + QUIET
        wait = settle(LOADS[1][load])
        stop = t_edge + rc / 2 + late_release + rr / 2 + wait
        copies = []
        for kind in ("recovery", "removal"):
            values = ([early] + candidates[kind]) if kind == "recovery" else candidates[kind]
            for v in values:
                waves = held_waves(run.cell, D=1.0)
                waves["CLK"] = Wave(0.0).edge(t_edge, sc, 1.0)
                release = t_edge - v if kind == "recovery" else t_edge + v
                waves["RESET_B"] = Wave(0.0).edge(release, sr, 1.0)
                copies.append(Copy(waves, LOADS[1][load], {"kind": kind}))
        data = run.transient(copies, stop, GRADED_STEP)
        t = data["time"]
        name = f"{run.cell.name} recovery at {sc},{sr} ns"
        reference = crossing(t, _q(data, 0), 0.5 * vdd, True, t_edge - rc / 2, stop, name + " reference") - t_edge
        verdicts = {"recovery": [], "removal": [], "recovery_delay": [], "limit_recovery": (1 + DEGRADE) * reference}
        for k, copy in enumerate(copies[1:], start=1):
            q = _q(data, k)
            if copy.role["kind"] == "recovery":
                d = np.inf
                if crosses(t, q, 0.5 * vdd, True, t_edge - rc / 2, stop) and \
                        level_at(t, q, stop) >= (1 - RAIL_SHARE) * vdd:
                    d = crossing(t, q, 0.5 * vdd, True, t_edge - rc / 2, stop) - t_edge
                verdicts["recovery_delay"].append(d)
                ok = d <= (1 + DEGRADE) * reference
            else:
                ok = (not crosses(t, q, 0.5 * vdd, True, 0.0, stop)) and level_at(t, q, stop) <= RAIL_SHARE * vdd
            verdicts[copy.role["kind"]].append(ok)
        return verdicts

    start = {"recovery": 0.2 * NS, "removal": 0.1 * NS}
    return _run_search(run, ("recovery", "removal"), start, SEARCH_SPAN, trial, "recovery and removal",
                       graded=("recovery",))


# pulse widths

def _pulse_search(run, kinds, slews, trial, name):
    """Minimum pulse widths by the pin's own slew. A pulse narrower than its own ramp does not
    reach the rail, so the least candidate is the full ramp, and a cell that works there
    takes that value, as sky130_fd_sc_hd writes it."""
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
            candidates = {kind: searches[kind].candidates() for kind in kinds}
            verdicts = trial(s, candidates)
            for kind in kinds:
                if done[kind]:
                    continue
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
    the worse of D rising to 1 and falling to 0 before it."""
    vdd = run.corner.vdd

    def trial(s, candidates):
        r = ramp(s)
        widest = max(max(c) for c in candidates.values())
        wait = settle(LOADS[1][load])
        copies = []
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        t_d = t_low + QUIET
        t_start = t_d + QUIET + r / 2
        stop = t_start + widest + r + wait
        for kind in ("high", "low"):
            for to in (1.0, 0.0):
                for w in candidates[kind]:
                    waves = held_waves(run.cell, D=1.0 - to)
                    if kind == "high":
                        clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_low, SET_SLEW, 0.0)
                        clk.edge(t_start, s, 1.0).edge(t_start + w, s, 0.0)
                    else:
                        clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0).edge(t_start, s, 0.0).edge(t_start + w, s, 1.0)
                    waves["CLK"] = clk
                    waves["D"] = Wave(1.0 - to).edge(t_d, SET_SLEW, to)
                    copies.append(Copy(waves, LOADS[1][load], {"kind": kind, "to": to}))
        data = run.transient(copies, stop, COARSE_STEP)
        t = data["time"]
        works = {}
        for k, copy in enumerate(copies):
            q = _q(data, k)
            to = copy.role["to"]
            before = abs(level_at(t, q, t_start - r / 2) - (1.0 - to) * vdd) <= RAIL_SHARE * vdd
            after = abs(level_at(t, q, stop) - to * vdd) <= RAIL_SHARE * vdd
            works.setdefault(copy.role["kind"], []).append(before and after)
        verdicts = {}
        for kind, flags in works.items():
            n = len(candidates[kind])
            verdicts[kind] = [flags[m] and flags[m + n] for m in range(n)]
        return verdicts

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
                q = _q(data, m)
                high_before = level_at(t, q, t_start - r / 2) >= (1 - RAIL_SHARE) * vdd
                both &= high_before and level_at(t, q, stop) <= RAIL_SHARE * vdd
            verdicts.append(both)
        return {"low": verdicts}

    return _pulse_search(run, ("low",), CONSTRAINT_SLEWS, trial, "RESET_B pulse")


# input power and capacitance

CAPACITANCE_SLEW = 2  # index into SLEWS of the slew at which pin capacitance is read


def table_inputs(run):
    """Internal power of each input by its own slew, with Q steady, and pin capacitance as
    charge over swing. CLK is read with D and Q low and with both high, and their mean is
    written; D with CLK low and with CLK high, each under its own `when`."""
    vdd = run.corner.vdd
    cell = run.cell
    inner = 1.0 * NS
    roles = [("CLK", {"D": 0.0}), ("CLK", {"D": 1.0}), ("D", {"CLK": 0.0}), ("D", {"CLK": 1.0})]
    if "RESET_B" in cell.pins:
        roles.append(("RESET_B", {"CLK": 0.0}))
    out = {}
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        # the cell settles from its last clock edge for 1 ns before the measured edge, so that
        # the clock's own current stays out of the window
        t_up = t_low + inner + r / 2
        t_down = t_up + r / 2 + inner + r / 2
        stop = t_down + r / 2 + inner
        copies = []
        for pin, side in roles:
            waves = held_waves(cell, D=side.get("D", 0.0))
            clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0)
            if side.get("CLK") != 1.0:
                clk.edge(t_low, SET_SLEW, 0.0)
            if pin == "CLK":
                clk.edge(t_up, s, 1.0).edge(t_down, s, 0.0)
            waves["CLK"] = clk
            if pin == "D":
                waves["D"] = Wave(0.0).edge(t_up, s, 1.0).edge(t_down, s, 0.0)
            if pin == "RESET_B":
                waves["RESET_B"] = Wave(1.0).edge(t_up, s, 0.0).edge(t_down, s, 1.0)
            copies.append(Copy(waves, LOADS[1][CONSTRAINT_LOAD]))
        data = run.transient(copies, stop, FINE_STEP if s < 0.1 else COARSE_STEP)
        t = data["time"]
        for k, (pin, side) in enumerate(roles):
            q = _q(data, k)
            expect = side.get("D", 0.0) if pin == "CLK" else 0.0
            name = f"{cell.name} {pin} power at {s} ns"
            if abs(level_at(t, q, t_up - r / 2) - expect * vdd) > RAIL_SHARE * vdd or \
                    crosses(t, q, 0.5 * vdd, expect == 0.0, t_up - r / 2, stop):
                raise MeasureError(f"{name}: Q moved while only {pin} toggled")
            windows = {"rise": (t_up - r / 2, t_up + r / 2 + inner), "fall": (t_down - r / 2, stop)}
            if pin == "RESET_B":
                windows = {"fall": windows["rise"], "rise": windows["fall"]}
            key = pin if pin != "D" else f"D_clk{int(side['CLK'])}"
            entry = out.setdefault(key, {"rise_power": [[] for _ in SLEWS], "fall_power": [[] for _ in SLEWS],
                                         "rise_window": [0.0] * len(SLEWS), "fall_window": [0.0] * len(SLEWS),
                                         "rise_capacitance": [], "fall_capacitance": []})
            for sense, (start, end) in windows.items():
                entry[f"{sense}_power"][i].append(_supply_energy(data, k, start, end, vdd))
                entry[f"{sense}_window"][i] = end - start
                if i == CAPACITANCE_SLEW:
                    moved = _pin_charge(data, k, pin, start, end)
                    entry[f"{sense}_capacitance"].append(abs(moved) / vdd / PF)
    result = {}
    for key, entry in out.items():
        result[key] = {
            "rise_power": [float(np.mean(v)) for v in entry["rise_power"]],
            "fall_power": [float(np.mean(v)) for v in entry["fall_power"]],
            "rise_window": entry["rise_window"],
            "fall_window": entry["fall_window"],
            "rise_capacitance": float(np.mean(entry["rise_capacitance"])),
            "fall_capacitance": float(np.mean(entry["fall_capacitance"])),
        }
    return result


# leakage

STORAGE = ("master", "master_b", "slave", "slave_b")


def leakage_states(cell):
    """The states of the kit's leakage_power groups: CLK, D and Q, and RESET_B where the cell
    has it (held low, Q is 0)."""
    states = []
    resets = (1.0, 0.0) if "RESET_B" in cell.pins else (1.0,)
    for rb in resets:
        for clk in (0.0, 1.0):
            for d in (0.0, 1.0):
                for q in ((0.0, 1.0) if rb else (0.0,)):
                    state = {"CLK": clk, "D": d, "Q": q}
                    if "RESET_B" in cell.pins:
                        state["RESET_B"] = rb
                    states.append(state)
    return states


def when(state, pins):
    names = [p for p in ("RESET_B", "CLK", "D") if p in pins] + ["Q"]
    return "&".join(("" if state[n] else "!") + n for n in names)


def opaque(state):
    """The nodes of the latches that hold in a state: the slave with CLK low and the master with
    CLK high. Clear forces the slave at either level, and the master through its feedback gate
    with CLK high, while with CLK low the master follows D."""
    if state.get("RESET_B", 1.0) == 0.0:
        return ("slave", "slave_b") if state["CLK"] == 0.0 else STORAGE
    return ("slave", "slave_b") if state["CLK"] == 0.0 else ("master", "master_b")


# the level of each storage node, as a share of the supply, while the cell stores 1; each is the
# other rail while it stores 0. The kit's counterparts agree through their role maps.
STORES_ONE = {"master": 0.0, "master_b": 1.0, "slave": 1.0, "slave_b": 0.0}


def judged(state):
    """Q and each node of the opaque latch, with the rail of the value clocked in as a share of
    the supply: a latch that has lost its value also sits at a rail. Clear stores 0."""
    value = state["Q"]
    rails = {role: STORES_ONE[role] if value else 1.0 - STORES_ONE[role] for role in opaque(state)}
    rails["Q"] = value
    return rails


def leakage_deck(cell, corner, states, options):
    """The leakage deck of one cell: one copy per state."""
    return leakage_deck_parts([(part(cell), state) for state in states], corner, preamble(corner, options),
                              f"kh_lp leakage of {cell.name} at {corner.name}")


def leakage_deck_parts(copies, corner, head, title):
    """One copy per (part, state): its waves clock the state in and end at the state's levels,
    which are also their levels at time 0 and so at the operating point."""
    text = deck_text(title, [p for p, _ in copies], corner.vdd, head, nodesets=STORAGE)
    lines = text.splitlines()
    waves = []
    for k, (each, state) in enumerate(copies):
        waves.append(_state_waves(each, state))
        for pin, wave in waves[-1].items():
            pwl = " ".join(f"{t:.6g} {v * corner.vdd:.6g}" for t, v in wave.points)
            lines = [f"{source(pin, k)} {node(pin, k)} 0 pwl({pwl})" if line.startswith(f"{source(pin, k)} ") else line
                     for line in lines]
    return "\n".join(lines) + "\n", waves


def _state_waves(cell, state):
    clk, d, q = state["CLK"], state["D"], state["Q"]
    rb = state.get("RESET_B", 1.0)
    waves = {}
    if rb == 0.0:
        waves = {"CLK": Wave(clk), "D": Wave(d), "RESET_B": Wave(0.0)}
        return waves
    t_capture = 2.0 * NS
    if clk == 0.0:
        c = Wave(0.0).edge(t_capture, SET_SLEW, 1.0).edge(t_capture + 1.0 * NS, SET_SLEW, 0.0)
    else:
        c = Wave(1.0).edge(0.3 * NS, SET_SLEW, 0.0).edge(t_capture, SET_SLEW, 1.0)
    dw = Wave(d)
    if d != q:
        dw.edge(0.5 * NS, SET_SLEW, q).edge(t_capture + 0.5 * NS, SET_SLEW, d)
    waves = {"CLK": c, "D": dw}
    if "RESET_B" in cell.pins:
        waves["RESET_B"] = Wave(1.0)
    return waves


LEAKAGE_STOP = 5.0 * NS


def table_leakage(cell, corner, options, init, folder=None):
    """Leakage power of every state of one cell (see leakage)."""
    folder = Path(folder) if folder else BUILD / "characterise" / "runs" / corner.name / cell.name / "leakage"
    each = part(cell)
    results, counts = leakage([each], corner, preamble(corner, options), init, folder)
    for state in results[each.name]:
        if not state["held"]:
            raise MeasureError(f"{cell.name} leakage state {state['when']} at {corner.name}: {'; '.join(state['lost'])}")
    return results[each.name], counts


def leakage(parts, corner, head, init, folder):
    """Leakage power of every state of each part: each state clocked in by a short transient,
    then a DC operating point with the storage nodes given by .nodeset from the transient's
    end. Each state is held where Q and the opaque latch sit at the rail of the value clocked in
    at the transient's end and at the operating point; lost lists what left it. Returns the
    states of each part by its name."""
    copies = [(each, state) for each in parts for state in leakage_states(each)]
    text, _ = leakage_deck_parts(copies, corner, head, f"kh_lp leakage at {corner.name}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(text)
    vdd = corner.vdd

    def net(k, role):
        return f"v(x{k}.{copies[k][0].roles[role]})" if role != "Q" else f"v(q{k})"

    def strayed(k, level, where):
        rails = judged(copies[k][1])
        found = off_rail({role: level(net(k, role)) for role in rails}, rails, vdd, RAIL_SHARE)
        return [f"{where} {role} at {v:.3f} V" for role, v in found.items()]

    with Ngspice(path, folder, init) as sim:
        vectors = [net(k, role) for k in range(len(copies)) for role in STORAGE + ("Q",)]
        data = sim.tran(COARSE_STEP, LEAKAGE_STOP, vectors)
        lost = [strayed(k, lambda v: data[v][-1], "the transient left") for k in range(len(copies))]
        for k in range(len(copies)):
            for role in STORAGE:
                sim.checked(f"alterparam ns_{k}_{role}={data[net(k, role)][-1]:.6g}")
        sim.checked("reset")
        point = sim.op([f"i(vvpwr{k})" for k in range(len(copies))] + vectors)
        results = {each.name: [] for each in parts}
        for k, (each, state) in enumerate(copies):
            lost[k] += strayed(k, lambda v: point[v], "the operating point has")
            current = -point[f"i(vvpwr{k})"]
            results[each.name].append({"when": when(state, each.pins), "state": state, "current": current,
                                       "power": current * vdd, "held": not lost[k], "lost": lost[k]})
        counts = {"transients": sim.transients, "loads": sim.loads, "operating_points": sim.operating_points}
    return results, counts


# tasks and pool

def tables(cell):
    """The tasks of one cell at one corner, and how many copies each deck holds."""
    plan = [("clk_q", FINE_COLUMNS), ("setup", 2 * (GRADED_CANDIDATES + 1)), ("hold", 2 * CANDIDATES),
            ("inputs", 5 if "RESET_B" in cell.pins else 4), ("pulses", 4 * CANDIDATES), ("leakage", None)]
    if "RESET_B" in cell.pins:
        plan += [("recovery_removal", 2 * GRADED_CANDIDATES + 1), ("clear", 2 * FINE_COLUMNS)]
    return plan


def planned(cell):
    """Transients and model loads that the tables of one cell at one corner take, by count."""
    points = len(CONSTRAINT_SLEWS) ** 2
    pulses = len(CONSTRAINT_SLEWS) * PASSES
    transients = {
        "clk_q": (2 * len(SLEWS), 0),
        "setup": (points * GRADED_PASSES, 0),
        "hold": (points * PASSES, 0),
        "inputs": (len(SLEWS), 0),
        "pulses": (pulses, pulses if "RESET_B" in cell.pins else 0),
        "leakage": (1, 0),
        "recovery_removal": (0, points * GRADED_PASSES),
        "clear": (0, 2 * len(SLEWS)),
    }
    plan = [name for name, _ in tables(cell)]
    main = sum(transients[name][0] for name in plan)
    extra = sum(transients[name][1] for name in plan)
    return {"transients": main, "async_transients": extra, "loads": len(plan)}


def budget_errors(cell, counts):
    """What a cell's counts at one corner exceed, by the architecture's budget."""
    asynchronous = len([p for p in cell.pins if p in ("RESET_B", "SET_B")])
    errors = []
    total = counts["transients"] + counts["async_transients"]
    limit = BUDGET_TRANSIENTS + BUDGET_PER_ASYNC * asynchronous
    if counts["transients"] > BUDGET_TRANSIENTS:
        errors.append(f"{counts['transients']} transients against {BUDGET_TRANSIENTS}")
    if counts["async_transients"] > BUDGET_PER_ASYNC * asynchronous:
        errors.append(f"{counts['async_transients']} transients of asynchronous pins against "
                      f"{BUDGET_PER_ASYNC * asynchronous}")
    if total > limit:
        errors.append(f"{total} transients in all against {limit}")
    if counts["loads"] > BUDGET_LOADS:
        errors.append(f"{counts['loads']} model loads against {BUDGET_LOADS}")
    return errors


# tasks whose every transient is counted against the allowance of the asynchronous pins
ASYNC_TABLES = ("recovery_removal", "clear")


def task(args):
    cell_name, corner, table, options, init = args
    cell = catalogue.get(cell_name)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    asynchronous = 0
    try:
        if table == "leakage":
            result, counts = table_leakage(cell, corner, options, init)
        else:
            count = dict(tables(cell))[table]
            run = Run(cell, corner, table, count, options, init)
            try:
                loads = LOADS[cell.drive]
                if table == "clk_q":
                    result = table_clk_q(run, loads)
                elif table == "clear":
                    result = table_clear(run, loads)
                elif table == "setup":
                    result = table_setup(run, CONSTRAINT_LOAD)
                elif table == "hold":
                    result = table_hold(run, CONSTRAINT_LOAD)
                elif table == "recovery_removal":
                    result = table_recovery_removal(run, CONSTRAINT_LOAD)
                elif table == "pulses":
                    result = {"clock": table_clock_pulse(run, CONSTRAINT_LOAD)}
                    clock = run.sim.transients
                    if "RESET_B" in cell.pins:
                        result["reset"] = table_reset_pulse(run, CONSTRAINT_LOAD)
                    asynchronous = run.sim.transients - clock
                elif table == "inputs":
                    result = table_inputs(run)
                else:
                    raise CharacteriseError(f"no table {table}")
                if table in ASYNC_TABLES:
                    asynchronous = run.sim.transients
                counts = {"transients": run.sim.transients - asynchronous, "async_transients": asynchronous,
                          "loads": run.sim.loads, "operating_points": run.sim.operating_points}
            finally:
                run.close()
    except (NgspiceError, MeasureError, CharacteriseError) as error:
        return {"cell": cell_name, "corner": corner.name, "table": table, "error": str(error)}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"cell": cell_name, "corner": corner.name, "table": table, "result": result,
            "counts": counts, "wall": time.time() - started, "cpu": cpu}




def characterise(cell_names, workers, limits=None):
    options, init, _ = settings(limits) if limits else settings()
    run_corners = corners(limits)
    jobs = []
    for cell_name in cell_names:
        cell = catalogue.get(cell_name)
        if cell.drive not in LOADS:
            raise CharacteriseError(f"{cell_name}: no load index for drive {cell.drive}")
        netlist(cell_name)
        for corner in run_corners:
            for table, _ in tables(cell):
                jobs.append((cell_name, corner, table, options, init))
    # the longest tasks first, so that the pool ends together
    order = {"setup": 0, "hold": 1, "recovery_removal": 2, "clk_q": 3, "clear": 4}
    jobs.sort(key=lambda job: order.get(job[2], 9))
    started = time.time()
    with Pool(workers) as pool:
        outcomes = pool.map(task, jobs, chunksize=1)
    wall = time.time() - started
    failures = [o for o in outcomes if "error" in o]
    if failures:
        for f in failures:
            print(f"FAILED {f['cell']} {f['corner']} {f['table']}: {f['error']}", file=sys.stderr)
        raise CharacteriseError(f"{len(failures)} characterisation task(s) failed")

    results = {}
    for o in outcomes:
        entry = results.setdefault((o["cell"], o["corner"]), {"tables": {}, "counts": {}, "cpu": 0.0, "wall": 0.0})
        entry["tables"][o["table"]] = o["result"]
        entry["counts"][o["table"]] = {**o["counts"], "cpu": round(o["cpu"], 1), "wall": round(o["wall"], 1)}
        entry["cpu"] += o["cpu"]
        entry["wall"] = max(entry["wall"], o["wall"])
    over = []
    for (cell_name, corner_name), entry in sorted(results.items()):
        cell = catalogue.get(cell_name)
        counts = {
            "transients": sum(c["transients"] for c in entry["counts"].values()),
            "async_transients": sum(c.get("async_transients", 0) for c in entry["counts"].values()),
            "loads": sum(c["loads"] for c in entry["counts"].values()),
        }
        entry["totals"] = counts
        errors = budget_errors(cell, counts)
        print(f"{cell_name} {corner_name}: {counts['transients']} transients, {counts['async_transients']} "
              f"on asynchronous pins, {counts['loads']} model loads, {entry['cpu']:.0f} CPU-s")
        if errors:
            over.append(f"{cell_name} {corner_name}: " + "; ".join(errors))
        corner = next(c for c in run_corners if c.name == corner_name)
        path = BUILD / "characterise" / corner_name / f"{cell_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell_name, "corner": corner.__dict__, **entry}, indent=1))
    cpu = sum(e["cpu"] for e in results.values())
    print(f"characterisation: {len(jobs)} tasks on {workers} workers, {wall:.0f} s wall, {cpu:.0f} CPU-s in ngspice")
    if over:
        raise CharacteriseError("over the budget: " + " | ".join(over))
    return results, run_corners


def main(argv):
    from .views import liberty, verilog
    workers = int(os.environ.get("NPROC") or os.cpu_count())
    names = argv or [cell.name for cell in catalogue.drawn()]
    try:
        results, run_corners = characterise(names, workers)
        for corner in run_corners:
            path = liberty.write(corner, [catalogue.get(n) for n in names], BUILD / "lib")
            print(f"wrote {path}")
        typical = BUILD / "lib" / liberty.TYPICAL
        for name in names:
            cell = catalogue.get(name)
            path = BUILD / "verilog" / f"{name}.v"
            verilog.write(cell, path, liberty.specify(typical, cell), f"lib/{liberty.TYPICAL}")
            print(f"wrote {path}")
    except (CharacteriseError, NgspiceError, MeasureError, liberty.LibertyError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
