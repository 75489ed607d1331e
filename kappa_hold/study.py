"""Command line, as a signoff bench command: python -m kappa_hold.study setup|energy|leakage CELL"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import catalogue
from .characterise import NS, ROLES, CharacteriseError, Copy, Corner, Part, Run, Wave, held_waves, leakage, ramp
from .measure import MeasureError, charge, crossing, crosses, level_at
from .ngspice import NgspiceError, settings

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

# setup sweep: D moves ts before the CLK edge, over a fixed list, the first being the reference
SETUP_CLK_SLEW = 0.15
SETUP_D_SLEW = 0.05
LOAD_PF = 0.005
REFERENCE_TS = 1.0 * NS
SWEEP = tuple(round((0.6 - 0.01 * k) * NS, 15) for k in range(71))
BATCH = 12
GROWTH = 0.10
SETUP_STEP = 20e-12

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


# setup sweep

def read_setup(ts, delays, growth=GROWTH):
    """Setup from a sweep: ts in descending order, the first the reference, and CLK to Q at
    each (None where Q did not change). Setup is where CLK to Q has grown by the given share
    over the reference, by interpolation between the points around it. Where the point past
    the growth did not capture, the last point within it is taken, and the second value says
    so."""
    if len(ts) != len(delays) or len(ts) < 3:
        raise StudyError(f"a setup sweep of {len(ts)} times and {len(delays)} delays")
    if any(b >= a for a, b in zip(ts, ts[1:])):
        raise StudyError("the setup sweep is not in descending order of ts")
    reference = delays[0]
    if reference is None:
        raise StudyError("the first point of the setup sweep did not capture")
    limit = (1 + growth) * reference
    for k in range(1, len(ts)):
        d = delays[k]
        if d is None or d > limit:
            before = delays[k - 1]
            if d is None:
                return ts[k - 1], False
            return ts[k - 1] + (limit - before) * (ts[k] - ts[k - 1]) / (d - before), True
    raise StudyError(f"CLK to Q never grew by {growth:.0%} over the sweep")


def setup_sweep(parts, corner, head, init, folder):
    """CLK to Q and setup of D rising and falling for each part."""
    vdd = corner.vdd
    points = [REFERENCE_TS] + list(SWEEP)
    order = [(p, to) for p in range(len(parts)) for to in (1.0, 0.0)]
    copies_parts = [parts[p] for _ in range(BATCH) for p, _ in order]
    run = _run(parts[0], corner, copies_parts, head, init, folder)
    delays = {(p, to): [] for p, to in order}
    try:
        rc, rd = ramp(SETUP_CLK_SLEW), ramp(SETUP_D_SLEW)
        for start in range(0, len(points), BATCH):
            batch = points[start:start + BATCH]
            t_init = 0.2 * NS
            t_low = t_init + 0.6 * NS
            t_edge = t_low + 0.3 * NS + max(batch) + rd / 2 + rc / 2
            stop = t_edge + rc / 2 + max(0.0, -min(batch)) + rd / 2 + 1.5 * NS
            copies = []
            for ts in batch:
                for p, to in order:
                    waves = held_waves(parts[p])
                    waves["CLK"] = Wave(0.0).edge(t_init, 0.05, 1.0).edge(t_low, 0.05, 0.0).edge(t_edge, SETUP_CLK_SLEW, 1.0)
                    waves["D"] = Wave(1.0 - to).edge(t_edge - ts, SETUP_D_SLEW, to)
                    copies.append(Copy(waves, LOAD_PF))
            data = run.transient(copies, stop, SETUP_STEP)
            t = data["time"]
            for k, copy in enumerate(copies):
                p, to = order[k % len(order)]
                q = data[f"v(q{k})"]
                d = None
                if abs(level_at(t, q, t_edge - rc / 2) - (1.0 - to) * vdd) > 0.1 * vdd:
                    raise StudyError(f"{parts[p].name}: Q was not at its old level before the edge")
                if crosses(t, q, 0.5 * vdd, to > 0, t_edge - rc / 2, stop) and \
                        abs(level_at(t, q, stop) - to * vdd) <= 0.1 * vdd:
                    d = crossing(t, q, 0.5 * vdd, to > 0, t_edge - rc / 2, stop) - t_edge
                delays[(p, to)].append(d)
    finally:
        run.close()
    rows = ["ts_ps," + ",".join(f"{parts[p].name}_{'rise' if to else 'fall'}_ps" for p, to in order)]
    for k, ts in enumerate(points):
        cells = ["" if delays[key][k] is None else f"{delays[key][k] * 1e12:.3f}" for key in order]
        rows.append(f"{ts * 1e12:.1f}," + ",".join(cells))
    (Path(folder) / "sweep.csv").write_text("\n".join(rows) + "\n")
    figures = []
    for p, each in enumerate(parts):
        for to, sense in ((1.0, "rise"), (0.0, "fall")):
            setup, interpolated = read_setup(points, delays[(p, to)])
            figures.append((p, f"clk_to_q_{sense}_ps", delays[(p, to)][0] * 1e12))
            figures.append((p, f"setup_{sense}_ps", setup * 1e12))
            if not interpolated:
                print(f"note: {each.name} setup {sense}: the point past 10% did not capture; the last point within it")
    return figures


def _run(first, corner, copies_parts, head, init, folder):
    cell = catalogue.get(first.name)
    return Run(cell, corner, "study", len(copies_parts), None, init, parts=copies_parts, head=head, folder=folder)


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
        figures.append((p, "leakage_worst_pw", worst([s["power"] for s in states]) * 1e12))
        figures.append((p, "leakage_mean_pw", float(np.mean([s["power"] for s in states])) * 1e12))
    return figures


# the bench

STUDIES = {"setup": setup_sweep, "energy": clock_energy, "leakage": sleep_leakage}
RATIOS = {
    "setup": [("clk_to_q_rise", ("clk_to_q_rise_ps",)), ("clk_to_q_fall", ("clk_to_q_fall_ps",)),
              ("setup_plus_clk_to_q_rise", ("setup_rise_ps", "clk_to_q_rise_ps")),
              ("setup_plus_clk_to_q_fall", ("setup_fall_ps", "clk_to_q_fall_ps"))],
    "energy": [("clock_energy", ("clock_energy_fj",))],
    "leakage": [("leakage_worst", ("leakage_worst_pw",)), ("leakage_mean", ("leakage_mean_pw",))],
}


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
    except (StudyError, CharacteriseError, NgspiceError, MeasureError, catalogue.UnknownCell) as error:
        print(f"study {study} of {name} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
