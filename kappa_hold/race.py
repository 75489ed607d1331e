"""Hold search and race test of a cell and its counterpart, run as copies in shared transients."""

from dataclasses import replace
from pathlib import Path

from .characterise.run import NS, RAIL_SHARE, Copy, Wave, held_waves, ramp
from .measure import Bisection, MeasureError, captured, crosses, crossing, level_at, off_rail, window

CLK_SLEW = 0.15
D_SLEW = 0.05
LOAD_PF = 0.005
# the D change of the rising-edge race, after the CLK edge, 50% to 50%
RACE_AFTER = 20e-12
# each clock level before an edge under test lasts long enough for a loaded phase and the
# master to settle. At ss, with 1.5 ns, the clkb of kh_lp__dfxtp_c2mos_1 (a 0.42 um PMOS) did
# not reach 90% of the supply with 13.5 fF added, and its hold with D rising read -34 ps with D
# set 0.75 ns before R1 against -77 ps with D set 1.5 ns or more before. Q is judged for a
# shorter time after R1.
LEVEL = 3.0 * NS
AFTER = 1.5 * NS
START = 0.3 * NS
STEP = 50e-12

# every search: a first pass over a fixed list, then one midpoint a pass
PASSES = 7
HOLD_LIST = tuple(k * 50e-12 for k in range(-3, 2))
RACE_LIST = tuple(c * 1e-15 for c in (0.0, 6.0, 18.0, 54.0))

# the race cases: the CLK edge, the phase that takes the added lag, and the value clocked in,
# which Q must keep while D moves to the other
RACE_CASES = {
    "rise_d_fall": ("rise", "clkb", 1.0),
    "rise_d_rise": ("rise", "clkb", 0.0),
    "fall_d_fall": ("fall", "clkp", 1.0),
    "fall_d_rise": ("fall", "clkp", 0.0),
}
# the hold senses: the sense of the late D change, and the value clocked in before it
HOLD_CASES = {"rise": 0.0, "fall": 1.0}
LOADED = ("clkb", "clkp")
# the storage nodes whose first 50% crossing each race trial records, which shows the latch that
# let the D change through first
PATH_NODES = ("master", "slave")


class RaceError(RuntimeError):
    pass


def race_part(each, folder):
    """A copy of the part's netlist with a capacitor from each clock phase to VGND, of zero
    value until the race test alters it."""
    lines = Path(each.netlist).read_text().splitlines()
    ends = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if len(ends) != 1:
        raise RaceError(f"{each.netlist}: {len(ends)} .ends lines, not one")
    lines[ends[0]:ends[0]] = [f"Crace_{role} {each.roles[role]} VGND 0" for role in LOADED]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{each.name}.race.spice"
    path.write_text("\n".join(lines) + "\n")
    return replace(each, netlist=path)


def timeline():
    """50% times of the CLK edges and the stop: R0 clocks the first value in, F0 is the falling
    edge under test and R1 the rising one."""
    r0 = START + ramp(CLK_SLEW) / 2
    f0 = r0 + LEVEL
    r1 = f0 + LEVEL
    return r0, f0, r1, r1 + AFTER


def _clock():
    r0, f0, r1, _ = timeline()
    return Wave(0.0).edge(r0, CLK_SLEW, 1.0).edge(f0, CLK_SLEW, 0.0).edge(r1, CLK_SLEW, 1.0)


def race_waves(part, case):
    """D holds the kept value from the start, so R0 clocks it in. For the rising edge D moves
    20 ps after R1; for the falling edge it moves in the middle of the high phase before F0."""
    edge, _, value = RACE_CASES[case]
    r0, _, r1, _ = timeline()
    waves = held_waves(part)
    waves["CLK"] = _clock()
    moved = r1 + RACE_AFTER if edge == "rise" else r0 + LEVEL / 2
    waves["D"] = Wave(value).edge(moved, D_SLEW, 1.0 - value)
    return waves


def hold_waves(part, sense, th):
    """D starts at the late value, which R0 clocks in; it takes the value to be clocked in the
    middle of the low phase, and the late value again th after R1."""
    value = HOLD_CASES[sense]
    _, f0, r1, _ = timeline()
    waves = held_waves(part)
    waves["CLK"] = _clock()
    waves["D"] = Wave(1.0 - value).edge(f0 + LEVEL / 2, D_SLEW, value).edge(r1 + th, D_SLEW, 1.0 - value)
    return waves


def kept(t, q, vdd, value, start, stop):
    """Whether Q stays within the rail share of the value over the whole window."""
    return not off_rail({"Q": window(t, q, start, stop)}, {"Q": value}, vdd, RAIL_SHARE)


def race_window(edge):
    """From the start of the CLK edge under test to the start of the next one."""
    _, f0, r1, stop = timeline()
    rc = ramp(CLK_SLEW)
    return (r1 - rc / 2, stop) if edge == "rise" else (f0 - rc / 2, r1 - rc / 2)


def race_verdict(t, q, vdd, case):
    """(kept, settled): whether Q keeps the value through the edge under test until the next
    edge, and whether it held the value before that edge. A copy that did not has been upset by
    its own added lag at an earlier edge, and counts as a race."""
    edge, _, value = RACE_CASES[case]
    start, stop = race_window(edge)
    if abs(level_at(t, q, start) - value * vdd) > RAIL_SHARE * vdd:
        return False, False
    return kept(t, q, vdd, value, start, stop), True


def phase_fall(t, phase, vdd, case):
    """50% time of the falling edge of the loaded phase after the CLK edge under test, or None
    where the phase was not within the rail share of the supply at the start of that edge or
    did not fall before the next one. Such a trial measures no lag: a large added load can
    leave the phase still rising from the edge before."""
    start, stop = race_window(RACE_CASES[case][0])
    if level_at(t, phase, start) < (1 - RAIL_SHARE) * vdd:
        return None
    try:
        return crossing(t, phase, 0.5 * vdd, False, start, stop)
    except MeasureError:
        return None


def path_crossings(t, nodes, phase, vdd, case):
    """(master, slave, level): the first 50% crossing of master and of slave, in either sense,
    between the start of the edge under test and the start of the next edge, as a time after the
    CLK edge's 50% time, or None where the node did not cross; and the loaded phase's level when
    master crossed, or None."""
    edge = RACE_CASES[case][0]
    _, f0, r1, _ = timeline()
    at_edge = r1 if edge == "rise" else f0
    start, stop = race_window(edge)
    found = {}
    for role in PATH_NODES:
        wave = nodes.get(role)
        if wave is None or len(wave) != len(t):
            raise RaceError(f"race {case}: no wave of {role} beside the {len(t)} times")
        times = [crossing(t, wave, 0.5 * vdd, rising, start, stop, role)
                 for rising in (True, False) if crosses(t, wave, 0.5 * vdd, rising, start, stop)]
        found[role] = min(times) - at_edge if times else None
    if phase is None or len(phase) != len(t):
        raise RaceError(f"race {case}: no wave of the loaded phase beside the {len(t)} times")
    level = None if found["master"] is None else level_at(t, phase, found["master"] + at_edge)
    return found["master"], found["slave"], level


class Pool:
    """Copy numbers of a deck by part. Each round of a pass places as many trials of each part
    as the part has copies; the trials left wait for the next round."""

    def __init__(self, sizes):
        self.parts = [p for p, size in enumerate(sizes) for _ in range(size)]

    def rounds(self, plan):
        """Lists of (copy number, trial) that together run the whole plan; a trial's first
        item is its part."""
        waiting = list(plan)
        out = []
        while waiting:
            free = {}
            for k, p in enumerate(self.parts):
                free.setdefault(p, []).append(k)
            placed, left = [], []
            for trial in waiting:
                copies = free.get(trial[0])
                if copies is None:
                    raise RaceError(f"the deck has no copy of part {trial[0]}")
                if copies:
                    placed.append((copies.pop(0), trial))
                else:
                    left.append(trial)
            out.append(placed)
            waiting = left
        return out


class HoldRace:
    """The hold and race searches of each part, and what their trials measured."""

    def __init__(self, parts, vdd):
        self.parts = parts
        self.vdd = vdd
        self.holds = {(p, sense): Bisection(HOLD_LIST, PASSES, True, f"{each.name} hold {sense}")
                      for p, each in enumerate(parts) for sense in HOLD_CASES}
        self.races = {(p, case): Bisection(RACE_LIST, PASSES, False, f"{each.name} race {case}")
                      for p, each in enumerate(parts) for case in RACE_CASES}
        # the loaded phase's 50% time in each race trial, by (part, case, capacitance)
        self.crossings = {}
        # race cases that lost the value with no added lag, which end their search
        self.raced_unloaded = set()
        # race trials whose loaded phase had not settled, by (part, case, capacitance)
        self.unsettled = set()
        # the path_crossings of each race trial, by (part, case, capacitance)
        self.paths = {}
        self.trials = []

    def plan(self):
        """The trials of the next pass: (part, kind, case, value)."""
        out = [(p, "hold", sense, th) for (p, sense), search in self.holds.items()
               if search.done < search.passes for th in search.candidates()]
        out += [(p, "race", case, c) for (p, case), search in self.races.items()
                if search.done < search.passes and (p, case) not in self.raced_unloaded
                for c in search.candidates()]
        return out

    def judge(self, trial, t, q, phase=None, nodes=None):
        """The verdict of one trial from its Q and, for a race, its loaded phase. nodes, for a
        race, holds the waves of PATH_NODES, whose crossings are recorded where given."""
        p, kind, name, value = trial
        label = f"{self.parts[p].name} {kind} {name} at {value:.4g}"
        _, _, r1, stop = timeline()
        if kind == "hold":
            return captured(t, q, self.vdd, HOLD_CASES[name], r1 - ramp(CLK_SLEW) / 2, stop, RAIL_SHARE)
        works, settled = race_verdict(t, q, self.vdd, name)
        if nodes is not None:
            self.paths[(p, name, value)] = path_crossings(t, nodes, phase, self.vdd, name)
        if value == 0.0 and not settled:
            raise RaceError(f"{label}: Q did not hold the value clocked in before the edge under test")
        at = phase_fall(t, phase, self.vdd, name)
        if at is None:
            if value == 0.0:
                raise RaceError(f"{label}: {RACE_CASES[name][1]} did not settle high before the edge under test "
                                "and fall after it")
            self.unsettled.add((p, name, value))
            works = False
        else:
            self.crossings[(p, name, value)] = at
        if value == 0.0 and not works:
            self.raced_unloaded.add((p, name))
        return works

    def record(self, judged):
        """Takes the verdicts of one pass, as (trial, works) pairs."""
        verdicts = {}
        for (p, kind, name, value), works in judged:
            verdicts.setdefault((p, kind, name), []).append((value, works))
            lag = self.lag(p, name, value) if kind == "race" else None
            path = self.paths.get((p, name, value), (None, None, None))
            self.trials.append((self.parts[p].name, kind, name, value, works, lag) + path)
        for (p, kind, name), pairs in verdicts.items():
            if kind == "race" and (p, name) in self.raced_unloaded:
                continue
            search = self.holds[(p, name)] if kind == "hold" else self.races[(p, name)]
            search.record([value for value, _ in pairs], [works for _, works in pairs])

    def lag(self, p, case, value):
        """The added lag of a race trial against the same case with no added load, or None
        where its phase was not measured."""
        at, reference = self.crossings.get((p, case, value)), self.crossings.get((p, case, 0.0))
        return None if at is None or reference is None else at - reference

    def figures(self):
        """(part, name, value) of every figure: hold of each sense, the margin of each race
        case and the least of them, whether every case kept its value with no added lag, and
        the CLK to clkb delay at the rising edge."""
        _, _, r1, _ = timeline()
        out = []
        for p in range(len(self.parts)):
            for sense in HOLD_CASES:
                out.append((p, f"hold_{sense}_ps", self.holds[(p, sense)].result() * 1e12))
            margins = []
            for case in RACE_CASES:
                margin = 0.0 if (p, case) in self.raced_unloaded else self.lag(p, case, self.races[(p, case)].result())
                margins.append(margin)
                out.append((p, f"race_margin_{case}_ps", margin * 1e12))
            out.append((p, "race_kept", 0.0 if any(q == p for q, _ in self.raced_unloaded) else 1.0))
            out.append((p, "race_lag_margin_ps", least(margins) * 1e12))
            out.append((p, "clk_to_clkb_ps", (self.crossings[(p, "rise_d_fall", 0.0)] - r1) * 1e12))
        return out

    def notes(self):
        """A line for each race case whose search ended at a trial that measured no lag, so
        that its margin is a lower bound, and for each case lost with no added lag; and for each
        case whose first lost trial recorded its path, which node crossed 50% first."""
        out = []
        for (p, case), search in self.races.items():
            name = self.parts[p].name
            if (p, case) in self.raced_unloaded:
                out.append(f"{name} race {case}: Q lost its value with no added lag")
            elif (p, case, search.fail) in self.unsettled:
                out.append(f"{name} race {case}: Q kept its value at every lag that let the loaded phase settle "
                           "before the edge, so the margin is a lower bound")
            elif (p, case, search.fail) in self.paths:
                out.append(f"{name} race {case}: " + path_note(self.paths[(p, case, search.fail)], case))
        return out


def path_note(path, case):
    """Which node crossed 50% first in a lost race trial, when, and the loaded phase's level then."""
    master, slave, level = path
    phase = RACE_CASES[case][1]
    if master is None and slave is None:
        return "in the first lost trial neither master nor slave crossed 50%"
    if slave is None or (master is not None and master <= slave):
        first, at, other, later = "master", master, "slave", slave
    else:
        first, at, other, later = "slave", slave, "master", master
    line = f"in the first lost trial {first} crossed 50% first, {at * 1e12:.1f} ps after the CLK edge"
    if first == "master":
        line += f", with {phase} at {level:.3f} V"
    return line + (f", and {other} at {later * 1e12:.1f} ps" if later is not None else f", and {other} did not cross")


def hold_and_race(parts, corner, folder, open_run):
    """Hold and race searches of each part in one run. open_run(copy_parts) opens the run of a
    deck whose copies are those parts. Each part has a copy for every trial of a later pass, and
    the first pass runs in as many rounds as it needs. Returns the searches and the counts."""
    folder = Path(folder)
    loaded = [race_part(each, folder / "netlists") for each in parts]
    searches = HoldRace(parts, corner.vdd)
    pool = Pool([len(HOLD_CASES) + len(RACE_CASES)] * len(parts))
    run = open_run([loaded[p] for p in pool.parts])
    try:
        while True:
            plan = searches.plan()
            if not plan:
                break
            judged = []
            for placed in pool.rounds(plan):
                judged += _round(run, searches, placed)
            searches.record(judged)
        counts = {"transients": run.sim.transients, "loads": run.sim.loads}
    finally:
        run.close()
    return searches, counts


def _round(run, searches, placed):
    """One transient of placed trials; returns (trial, works) of each."""
    parts = searches.parts
    copies = [Copy(held_waves(each), LOAD_PF) for each in run.parts[:max(k for k, _ in placed) + 1]]
    probes = []
    for k, (p, kind, name, value) in placed:
        if kind == "hold":
            copies[k] = Copy(hold_waves(parts[p], name, value), LOAD_PF)
            caps = (0.0, 0.0)
        else:
            copies[k] = Copy(race_waves(parts[p], name), LOAD_PF)
            phase = RACE_CASES[name][1]
            caps = tuple(value if role == phase else 0.0 for role in LOADED)
            probes += [(k, phase)] + [(k, role) for role in PATH_NODES]
        for role, cap in zip(LOADED, caps):
            run.sim.alter(f"c.x{k}.crace_{role}", cap)
    _, _, _, stop = timeline()
    data = run.transient(copies, stop, STEP, probes=probes)
    judged = []
    for k, trial in placed:
        phase, nodes = None, None
        if trial[1] == "race":
            roles = run.parts[k].roles
            phase = data[f"v(x{k}.{roles[RACE_CASES[trial[2]][1]]})"]
            nodes = {role: data[f"v(x{k}.{roles[role]})"] for role in PATH_NODES}
        judged.append((trial, searches.judge(trial, data["time"], data[f"v(q{k})"], phase, nodes)))
    return judged


def least(values):
    if not values:
        raise RaceError("no race cases")
    return min(values)
