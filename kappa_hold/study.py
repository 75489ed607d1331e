"""Command line, as a signoff bench command: python -m kappa_hold.study setup|energy|leakage|hold_race|retention CELL"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import catalogue, race, retention
from .characterise.leakage import STORAGE, leakage
from .characterise.run import NS, RAIL_SHARE, ROLES, CharacteriseError, Copy, Corner, Part, Run, Wave, held_waves, ramp
from .measure import Bisection, MeasureError, captured, charge, crossing, level_at
from .ngspice import Ngspice, NgspiceError, settings

BUILD = Path("build")
INPUTS = ("CLK", "D", "RESET_B", "SET_B")

# the kit names its inner nets by position; each counterpart's role map, read from its
# extracted netlist
ROLE_MAPS = {
    "sky130_fd_sc_hd__dfxtp_1": {
        "clkb": "a_27_47", "clkp": "a_193_47", "master": "a_466_413",
        "master_b": "a_634_159", "slave": "a_891_413", "slave_b": "a_1059_315",
    },
    "sky130_fd_sc_hd__dfrtp_1": {
        "clkb": "a_27_47", "clkp": "a_193_47", "master": "a_543_47",
        "master_b": "a_761_289", "slave": "a_1108_47", "slave_b": "a_1283_21",
    },
}
# the gates of the devices that must drive each role: its inverter's input, or the two clock
# phases of its pass gate or clocked inverter
DRIVERS = {
    "clkb": ("CLK",),
    "clkp": ("clkb",),
    "master": ("clkb", "clkp"),
    "master_b": ("master",),
    "slave": ("clkb", "clkp"),
    "slave_b": ("slave",),
}

# setup search: D moves ts before the CLK edge. Each sense of each part is a bisection whose
# verdicts compare CLK to Q with the reference, D 1 ns early, run in the first pass
SETUP_CLK_SLEW = 0.15
SETUP_D_SLEW = 0.05
LOAD_PF = 0.005
REFERENCE_TS = 1.0 * NS
GROWTH = 0.10
SETUP_STEP = 20e-12
SETUP_SENSES = {"rise": 1.0, "fall": 0.0}
# 256 ps between the first candidates, which seven midpoints halve to 2 ps
SETUP_LIST = (-64e-12, 192e-12, 448e-12)
SETUP_PASSES = 10
SETUP_RESOLUTION = 2e-12

# clock energy: 250 MHz, two cycles to settle, then four measured
PERIOD = 4.0 * NS
ENERGY_CLK_SLEW = 0.15
SETTLE_CYCLES = 2
MEASURED_CYCLES = 4


class StudyError(RuntimeError):
    pass


DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def devices(text):
    """(drain, gate, source, model) of each transistor of an extracted netlist."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and "fet" in match.group(5):
            d, g, s, _, model = match.groups()
            found.append((d, g, s, model))
    return found


def check_roles(name, text, roles):
    """Each role's net exists and is driven by devices whose gates are the expected nets."""
    if set(roles) != set(ROLES):
        raise StudyError(f"{name}: the role map names {sorted(roles)}, not {sorted(ROLES)}")
    found = devices(text)
    nets = {n for d, g, s, _ in found for n in (d, g, s)}
    resolved = dict(roles)
    for role, net in roles.items():
        if net not in nets:
            raise StudyError(f"{name}: the net {net} that the map gives {role} is missing")
        for gate in DRIVERS[role]:
            gate_net = resolved.get(gate, gate)
            if not any(g == gate_net and net in (d, s) for d, g, s, _ in found):
                raise StudyError(f"{name}: {role} ({net}) is not driven by a device whose gate is {gate} ({gate_net})")


def load_part(name, path, roles):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no extracted netlist {path} for {name}; make extracts it with signoff extract")
    text = path.read_text()
    ports = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 2 and words[1] == name:
            ports = tuple(words[2:])
    if ports is None:
        raise StudyError(f"{path}: no .subckt {name}")
    check_roles(name, text, roles)
    pins = tuple(p for p in INPUTS if p in ports)
    return Part(name, pins, path, ports, roles)


def counterpart_part(cell):
    name = cell.counterpart
    if name not in ROLE_MAPS:
        raise StudyError(f"no role map for the counterpart {name}")
    return load_part(name, BUILD / "extracted" / f"{name}.spice", ROLE_MAPS[name])


# setup search

def clk_to_q(t, q, vdd, to, t_edge, stop, name="Q"):
    """CLK to Q of a copy whose D moved to the level to (1.0 or 0.0) before the CLK edge, or
    None where Q was not captured: as the hold search judges, Q must cross half the supply after
    the edge, not cross back, and end within the rail share of the level."""
    start = t_edge - ramp(SETUP_CLK_SLEW) / 2
    if abs(level_at(t, q, start) - (1.0 - to) * vdd) > RAIL_SHARE * vdd:
        raise StudyError(f"{name}: Q was not at its old level before the edge")
    if not captured(t, q, vdd, to, start, stop, RAIL_SHARE):
        return None
    return crossing(t, q, 0.5 * vdd, to > 0, start, stop) - t_edge


def setup_works(delay, reference, name="setup", growth=GROWTH):
    """The verdict of one trial: Q captured, with CLK to Q at most the growth over the
    reference."""
    if reference is None or not reference > 0:
        raise StudyError(f"{name}: no CLK to Q with D {REFERENCE_TS * 1e12:.0f} ps early ({reference}), so no verdict")
    return delay is not None and delay <= (1 + growth) * reference


def setup_of(search):
    """Setup of a finished search: the working end of its bracket, which must be no wider than
    the resolution."""
    setup = search.result()
    # a femtosecond of slack for the rounding of the midpoints
    if search.resolution() > SETUP_RESOLUTION + 1e-15:
        raise StudyError(f"{search.name}: a bracket of {search.resolution() * 1e12:.4g} ps after {search.done} passes, "
                         f"wider than {SETUP_RESOLUTION * 1e12:g} ps, as setup lies outside the first list")
    return setup


def sweep_text(columns):
    """sweep.csv: a row for each ts that a search tried, in descending order, and CLK to Q in
    ps of each search, blank where it did not try that ts or Q was not captured. columns holds
    (name, {ts: CLK to Q or None}) of each search."""
    rows = {}
    for c, (_, trials) in enumerate(columns):
        for ts, delay in trials.items():
            row = rows.setdefault(round(ts * 1e12, 1), [""] * len(columns))
            if delay is not None:
                row[c] = f"{delay * 1e12:.3f}"
    lines = ["ts_ps," + ",".join(name for name, _ in columns)]
    lines += [f"{ts:.1f}," + ",".join(rows[ts]) for ts in sorted(rows, reverse=True)]
    return "\n".join(lines) + "\n"


def setup_sweep(parts, corner, head, init, folder):
    """CLK to Q and setup of D rising and falling for each part. The deck has a copy of each
    part for each sense, which a pass of midpoints fills; the first pass, with the reference,
    runs in as many rounds of it as it needs."""
    vdd = corner.vdd
    keys = [(p, sense) for p in range(len(parts)) for sense in SETUP_SENSES]
    searches = {(p, sense): Bisection(SETUP_LIST, SETUP_PASSES, True, f"{parts[p].name} setup {sense}")
                for p, sense in keys}
    trials = {key: {} for key in keys}
    pool = race.Pool([len(SETUP_SENSES)] * len(parts))
    run = _run(parts[0], corner, [parts[p] for p in pool.parts], head, init, folder)
    try:
        while True:
            asked = {key: search.candidates() for key, search in searches.items() if search.done < search.passes}
            if not asked:
                break
            plan = [key + (ts,) for key, times in asked.items() for ts in times]
            plan += [key + (REFERENCE_TS,) for key in keys if REFERENCE_TS not in trials[key]]
            # like times share a round, as a negative ts lengthens its round
            plan.sort(key=lambda trial: -trial[2])
            for placed in pool.rounds(plan):
                for key, ts, delay in _setup_round(run, parts, placed, vdd):
                    trials[key][ts] = delay
            for key, times in asked.items():
                reference = trials[key][REFERENCE_TS]
                verdicts = [setup_works(trials[key][ts], reference, searches[key].name) for ts in times]
                searches[key].record(times, verdicts)
        transients = run.sim.transients
    finally:
        run.close()
    print(f"note: {transients} transients of {run.count} copies")
    columns = [(f"{parts[p].name}_{sense}_ps", trials[(p, sense)]) for p, sense in keys]
    (Path(folder) / "sweep.csv").write_text(sweep_text(columns))
    figures = []
    for p, sense in keys:
        figures.append((p, f"clk_to_q_{sense}_ps", trials[(p, sense)][REFERENCE_TS] * 1e12))
        figures.append((p, f"setup_{sense}_ps", setup_of(searches[(p, sense)]) * 1e12))
    return figures


def _setup_round(run, parts, placed, vdd):
    """One transient of placed trials, (copy, (part, sense, ts)) each; yields ((part, sense),
    ts, CLK to Q or None) of each."""
    rc, rd = ramp(SETUP_CLK_SLEW), ramp(SETUP_D_SLEW)
    times = [ts for _, (_, _, ts) in placed]
    t_init = 0.2 * NS
    t_low = t_init + 0.6 * NS
    # every round keeps the reference's CLK edge, 1.47 ns after the clock-in pulse falls. At ss
    # the clkb of kh_lp__dfxtp_c2mos_1 is still rising 0.6 ns after that fall, and with the edge
    # 0.87 ns after it CLK to Q near setup moved by 6 ps for D rising and 25 ps for D falling
    t_edge = t_low + 0.3 * NS + max(REFERENCE_TS, *times) + rd / 2 + rc / 2
    stop = t_edge + rc / 2 + max(0.0, -min(times)) + rd / 2 + 1.5 * NS
    copies = [Copy(held_waves(each), LOAD_PF) for each in run.parts[:max(k for k, _ in placed) + 1]]
    for k, (p, sense, ts) in placed:
        waves = held_waves(parts[p])
        waves["CLK"] = Wave(0.0).edge(t_init, 0.05, 1.0).edge(t_low, 0.05, 0.0).edge(t_edge, SETUP_CLK_SLEW, 1.0)
        waves["D"] = Wave(1.0 - SETUP_SENSES[sense]).edge(t_edge - ts, SETUP_D_SLEW, SETUP_SENSES[sense])
        copies[k] = Copy(waves, LOAD_PF)
    data = run.transient(copies, stop, SETUP_STEP)
    for k, (p, sense, ts) in placed:
        name = f"{parts[p].name} setup {sense} at {ts * 1e12:.1f} ps"
        delay = clk_to_q(data["time"], data[f"v(q{k})"], vdd, SETUP_SENSES[sense], t_edge, stop, name)
        yield (p, sense), ts, delay


def _run(first, corner, copies_parts, head, init, folder, nodesets=()):
    cell = catalogue.get(first.name)
    return Run(cell, corner, "study", len(copies_parts), None, init, nodesets, parts=copies_parts, head=head,
               folder=folder)


# clock energy

def clock_energy(parts, corner, head, init, folder):
    """Energy per cycle at 250 MHz with D held low and with D held high: the charge drawn from
    VPWR over four cycles plus the charge that the CLK source gives on its rising edges, times
    the supply. The figure is the mean of the two data levels."""
    vdd = corner.vdd
    order = [(p, d) for p in range(len(parts)) for d in (0.0, 1.0)]
    run = _run(parts[0], corner, [parts[p] for p, _ in order], head, init, folder)
    r = ramp(ENERGY_CLK_SLEW)
    start = 0.5 * NS
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    stop = start + cycles * PERIOD + 0.1 * NS
    try:
        copies = []
        for p, d in order:
            clk = Wave(0.0)
            for c in range(cycles):
                rise = start + c * PERIOD
                clk.edge(rise, ENERGY_CLK_SLEW, 1.0).edge(rise + PERIOD / 2, ENERGY_CLK_SLEW, 0.0)
            waves = held_waves(parts[p])
            waves["CLK"] = clk
            waves["D"] = Wave(d)
            copies.append(Copy(waves, LOAD_PF))
        data = run.transient(copies, stop, 20e-12)
    finally:
        run.close()
    t = data["time"]
    first = start + SETTLE_CYCLES * PERIOD - r / 2
    last = first + MEASURED_CYCLES * PERIOD
    energy = {p: [] for p in range(len(parts))}
    supply_only = {p: [] for p in range(len(parts))}
    for k, (p, d) in enumerate(order):
        q = data[f"v(q{k})"]
        if abs(level_at(t, q, first) - d * vdd) > 0.1 * vdd or abs(level_at(t, q, last) - d * vdd) > 0.1 * vdd:
            raise StudyError(f"{parts[p].name}: Q does not hold D = {d:g} while the clock runs")
        supply = -charge(t, data[f"i(vvpwr{k})"], first, last)
        pin = 0.0
        for c in range(SETTLE_CYCLES, cycles):
            rise = start + c * PERIOD
            pin += -charge(t, data[f"i(vclk{k})"], rise - r / 2, rise + PERIOD / 2 - r / 2)
        energy[p].append(vdd * (supply + pin) / MEASURED_CYCLES)
        supply_only[p].append(vdd * supply / MEASURED_CYCLES)
    figures = [(p, "clock_energy_fj", float(np.mean(values)) * 1e15) for p, values in energy.items()]
    figures += [(p, "clock_energy_vpwr_fj", float(np.mean(values)) * 1e15) for p, values in supply_only.items()]
    return figures


# leakage

def state_name(state):
    return "_".join(f"{pin.lower()}{int(state[pin])}" for pin in ("RESET_B", "CLK", "D", "Q") if pin in state)


def worst(values):
    if not values:
        raise StudyError("no leakage states")
    return max(values)


def sleep_leakage(parts, corner, head, init, folder):
    results, _ = leakage(parts, corner, head, init, folder)
    figures = []
    for p, each in enumerate(parts):
        states = results[each.name]
        names = {state_name(s["state"]) for s in states}
        expected = 12 if "RESET_B" in each.pins else 8
        if len(names) != expected or len(states) != expected:
            raise StudyError(f"{each.name}: {len(names)} distinct leakage states, not {expected}")
        for s in states:
            figures.append((p, f"leakage_{state_name(s['state'])}_pw", s["power"] * 1e12))
            figures.append((p, f"leakage_{state_name(s['state'])}_held", 1.0 if s["held"] else 0.0))
            for line in s["lost"]:
                print(f"note: {each.name} lost the state {s['when']}: {line}")
        figures.append((p, "leakage_held", 1.0 if all(s["held"] for s in states) else 0.0))
        figures.append((p, "leakage_worst_pw", worst([s["power"] for s in states]) * 1e12))
        figures.append((p, "leakage_mean_pw", float(np.mean([s["power"] for s in states])) * 1e12))
    return figures


# hold and race

def hold_race(parts, corner, head, init, folder):
    """Hold search and race test of both parts in one run (kappa_hold.race)."""
    def open_run(copy_parts):
        return _run(parts[0], corner, copy_parts, head, init, folder)

    searches, counts = race.hold_and_race(parts, corner, folder, open_run)
    print(f"note: {counts['transients']} transients and {counts['loads']} model load")
    for line in searches.notes():
        print(f"note: {line}")
    rows = ["cell,kind,case,value,works,lag_ps,master_ps,slave_ps,phase_at_master_v"]
    for name, kind, case, value, works, lag, master, slave, level in searches.trials:
        cells = [f"{x * 1e12:.3f}" if x is not None else "" for x in (lag, master, slave)]
        cells.append(f"{level:.4f}" if level is not None else "")
        rows.append(f"{name},{kind},{case},{value:.6g},{int(works)}," + ",".join(cells))
    (Path(folder) / "trials.csv").write_text("\n".join(rows) + "\n")
    return searches.figures()


# retention

def clock_stopped(parts, corner, head, init, folder):
    """Retention of both parts in one run (kappa_hold.retention)."""
    def open_run(copy_parts):
        return _run(parts[0], corner, copy_parts, head + retention.OPTIONS, init, folder, nodesets=STORAGE)

    figures, notes, counts = retention.retention(parts, corner, folder, open_run)
    print(f"note: {counts['transients']} transient of {counts['points']} points, "
          f"{counts['operating_points']} operating point and {counts['loads']} model load")
    for line in notes:
        print(f"note: {line}")
    return figures


# the bench

STUDIES = {"setup": setup_sweep, "energy": clock_energy, "leakage": sleep_leakage, "hold_race": hold_race,
           "retention": clock_stopped}
RATIOS = {
    "setup": [("clk_to_q_rise", ("clk_to_q_rise_ps",)), ("clk_to_q_fall", ("clk_to_q_fall_ps",)),
              ("setup_plus_clk_to_q_rise", ("setup_rise_ps", "clk_to_q_rise_ps")),
              ("setup_plus_clk_to_q_fall", ("setup_fall_ps", "clk_to_q_fall_ps"))],
    "energy": [("clock_energy", ("clock_energy_fj",))],
    "leakage": [("leakage_worst", ("leakage_worst_pw",)), ("leakage_mean", ("leakage_mean_pw",))],
    "hold_race": [],
    "retention": [],
}
# figures that are compared with the counterpart's by difference, as they can be negative or zero
DIFFERENCES = {
    "hold_race": [("hold_rise_ps", "hold_rise_less_kit_ps"), ("hold_fall_ps", "hold_fall_less_kit_ps"),
                  ("race_lag_margin_ps", "race_lag_margin_less_kit_ps")],
}


def cpu_seconds():
    """CPU time of this process and of its children that have ended, ngspice among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise StudyError(f"not run by signoff: {' '.join(missing)} unset")
    env = {n: os.environ[n] for n in names}
    corner = Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    return env, corner


def ratios(study, figures):
    """The kh_lp figure over the counterpart's, for each ratio of the study."""
    by_part = [{}, {}]
    for p, name, value in figures:
        by_part[p][name] = value
    out = []
    for name, terms in RATIOS[study]:
        mine = sum(by_part[0][t] for t in terms)
        kit = sum(by_part[1][t] for t in terms)
        if not kit > 0:
            raise StudyError(f"the counterpart's {'+'.join(terms)} is {kit}, so no ratio")
        out.append((f"ratio_{name}", mine / kit))
    for figure, name in DIFFERENCES.get(study, []):
        out.append((name, by_part[0][figure] - by_part[1][figure]))
    return out


def main(argv):
    if len(argv) != 2 or argv[0] not in STUDIES:
        print(f"usage: python -m kappa_hold.study {{{'|'.join(STUDIES)}}} CELL", file=sys.stderr)
        return 2
    study, name = argv
    try:
        cell = catalogue.get(name)
        env, corner = environment()
        _, init, _ = settings()
        head = [f".include {env['SIGNOFF_HEADER']}"]
        mine = load_part(cell.name, env["SIGNOFF_NETLIST"], {r: r for r in ROLES})
        kit = counterpart_part(cell)
        folder = Path(env["SIGNOFF_DIR"]) / study
        figures = STUDIES[study]([mine, kit], corner, head, init, folder)
        for p, figure, value in figures:
            print(f"{'' if p == 0 else 'kit_'}{figure} = {value:.6g}")
        for figure, value in ratios(study, figures):
            print(f"{figure} = {value:.6g}")
        # counts and CPU time of this cell and corner with its counterpart: measured, never a gate
        totals = Ngspice.totals
        print(f"transients = {totals['transients']}")
        print(f"operating_points = {totals['operating_points']}")
        print(f"model_loads = {totals['loads']}")
        print(f"cpu_load_s = {totals['load_cpu']:.1f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (StudyError, race.RaceError, retention.RetentionError, CharacteriseError, NgspiceError, MeasureError,
            catalogue.UnknownCell) as error:
        print(f"study {study} of {name} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
