"""Leakage: each state of the kit's leakage_power groups clocked in by a short transient, then
held at a DC operating point."""

from pathlib import Path

from ..measure import MeasureError, off_rail
from ..ngspice import Ngspice
from .run import BUILD, COARSE_STEP, NS, RAIL_SHARE, SET_SLEW, Wave, deck_text, node, part, preamble, source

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
        waves.append(state_waves(each, state))
        for pin, wave in waves[-1].items():
            pwl = " ".join(f"{t:.6g} {v * corner.vdd:.6g}" for t, v in wave.points)
            lines = [f"{source(pin, k)} {node(pin, k)} 0 pwl({pwl})" if line.startswith(f"{source(pin, k)} ") else line
                     for line in lines]
    return "\n".join(lines) + "\n", waves


def state_waves(cell, state):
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
        counts = {"transients": sim.transients, "loads": sim.loads, "operating_points": sim.operating_points,
                  "load_cpu": sim.load_cpu}
    return results, counts
