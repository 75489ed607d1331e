"""Retention with the clock stopped, of a cell and its counterpart as copies in one transient."""

from .characterise.leakage import STORAGE, judged
from .characterise.run import NS, RAIL_SHARE, SET_SLEW, Copy, Wave, held_waves, ramp, source
from .measure import MeasureError, charge, level_at, off_rail, strays, window

LOAD_PF = 0.005
# the clock stops low, then high, with Q at 0 and at 1
CASES = ((0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0))
RISE = 1.0 * NS
FALL = 2.5 * NS
MOVE = 4.0 * NS
HOLD = 1e-3
# a 1 us maximum step carries the hold; each source's corners are breakpoints, which resolve
# the edges
MAX_STEP = 1e-6
# the trapezoidal rule rings at steps this long and read nanoamperes of supply current where the
# operating point gives picoamperes
OPTIONS = [".option method=gear"]
# the supply current is the mean over the end of the hold
TAIL = 100e-6


class RetentionError(RuntimeError):
    pass


def case_name(case):
    clk, value = case
    return f"clk{int(clk)}_q{int(value)}"


def state(case):
    """The state at the end of the hold, as the leakage study names it."""
    clk, value = case
    return {"CLK": clk, "D": 1.0 - value, "Q": value}


def hold_window():
    """From the start of the D move to the end of the hold."""
    start = MOVE - ramp(SET_SLEW) / 2
    return start, start + ramp(SET_SLEW) + HOLD


def case_waves(part, case):
    """D holds the value from the start and the rising edge clocks it in; a clock that stops low
    falls again. D then moves to the other value for the hold."""
    clk, value = case
    waves = held_waves(part)
    waves["CLK"] = Wave(0.0).edge(RISE, SET_SLEW, 1.0)
    if clk == 0.0:
        waves["CLK"].edge(FALL, SET_SLEW, 0.0)
    waves["D"] = Wave(value).edge(MOVE, SET_SLEW, 1.0 - value)
    return waves


def plan(parts):
    """(part, case) of each copy: the four cases of each part in turn."""
    return [(p, case) for p in range(len(parts)) for case in CASES]


def probes(parts):
    return [(k, role) for k, (p, _) in enumerate(plan(parts)) for role in STORAGE]


def vector(k, role, part):
    return f"v(q{k})" if role == "Q" else f"v(x{k}.{part.roles[role]})"


def judge(data, k, part, case, vdd):
    """Held, the end levels and the farthest stray of Q and the opaque latch over the hold, and
    the mean supply current over its end."""
    name = f"{part.name} retention {case_name(case)}"
    rails = judged(state(case))
    needed = [vector(k, role, part) for role in rails] + ["time", f"i(vvpwr{k})"]
    missing = [v for v in needed if v not in data]
    if missing:
        raise RetentionError(f"{name}: the run has no {' '.join(missing)}")
    t = data["time"]
    if any(len(data[v]) != len(t) for v in needed):
        raise RetentionError(f"{name}: vectors of unequal length")
    start, stop = hold_window()
    q = data[vector(k, "Q", part)]
    try:
        if abs(level_at(t, q, start) - case[1] * vdd) > RAIL_SHARE * vdd:
            raise RetentionError(f"{name}: Q was at {level_at(t, q, start):.3f} V before the hold, "
                                 f"so the value was never clocked in")
        levels = {role: window(t, data[vector(k, role, part)], start, stop) for role in rails}
        ends = {role: float(wave[-1]) for role, wave in levels.items()}
        lost = off_rail(levels, rails, vdd, RAIL_SHARE)
        stray = max(distance for distance, _ in strays(levels, rails, vdd).values())
        current = -charge(t, data[f"i(vvpwr{k})"], stop - TAIL, stop) / TAIL
    except MeasureError as error:
        raise RetentionError(f"{name}: {error}")
    return {"held": not lost, "lost": lost, "ends": ends, "stray": stray, "current": current}


def worst(results):
    """The case that strays farthest from its rails."""
    if not results:
        raise RetentionError("no retention cases")
    return max(results, key=lambda case: results[case]["stray"])


def figures(parts, results, points):
    """(part, name, value) of every figure. results holds the judgement of each (part, case),
    points the supply current of the operating point in its end state."""
    out = []
    for p in range(len(parts)):
        mine = {case: results[(p, case)] for case in CASES}
        for case, result in mine.items():
            label = f"retention_{case_name(case)}"
            out.append((p, f"{label}_held", 1.0 if result["held"] else 0.0))
            for role, level in result["ends"].items():
                out.append((p, f"{label}_{role.lower()}_v", level))
            out.append((p, f"{label}_stray_mv", result["stray"] * 1e3))
            out.append((p, f"{label}_current_pa", result["current"] * 1e12))
            out.append((p, f"{label}_op_pa", points[(p, case)] * 1e12))
        out.append((p, "retention_held", 1.0 if all(r["held"] for r in mine.values()) else 0.0))
        out.append((p, "retention_stray_mv", mine[worst(mine)]["stray"] * 1e3))
    return out


def notes(parts, results):
    out = []
    for (p, case), result in results.items():
        for role, level in result["lost"].items():
            out.append(f"{parts[p].name} retention {case_name(case)}: {role} reached {level:.3f} V")
    return out


def retention(parts, corner, folder, open_run):
    """The four cases of each part in one transient over the hold, then the operating point of
    each copy's end state, its storage nodes given by .nodeset from the transient's end, as the
    leakage study reads it. open_run(copy_parts) opens the run of a deck whose copies are those
    parts, with the storage nodes' nodesets. Returns the figures and the counts."""
    vdd = corner.vdd
    order = plan(parts)
    run = open_run([parts[p] for p, _ in order])
    try:
        copies = [Copy(case_waves(parts[p], case), LOAD_PF) for p, case in order]
        _, stop = hold_window()
        data = run.transient(copies, stop, MAX_STEP, probes=probes(parts))
        results = {(p, case): judge(data, k, parts[p], case, vdd) for k, (p, case) in enumerate(order)}
        points = operating_points(run, order, parts, data, vdd)
        counts = {"transients": run.sim.transients, "operating_points": run.sim.operating_points,
                  "loads": run.sim.loads, "points": len(data["time"])}
    finally:
        run.close()
    return figures(parts, results, points), notes(parts, results), counts


def operating_points(run, order, parts, data, vdd):
    """Supply current of each copy at the operating point of its end state."""
    sim = run.sim
    for k, (p, _) in enumerate(order):
        for role in STORAGE:
            sim.checked(f"alterparam ns_{k}_{role}={data[vector(k, role, parts[p])][-1]:.6g}")
    sim.checked("reset")
    for k, (p, case) in enumerate(order):
        levels = dict(state(case))
        for pin in parts[p].pins:
            level = levels.get(pin, 1.0) * vdd
            sim.alter_pwl(source(pin, k), [(0.0, level), (1.0, level)])
    point = sim.op([f"i(vvpwr{k})" for k in range(len(order))])
    return {(p, case): -point[f"i(vvpwr{k})"] for k, (p, case) in enumerate(order)}
