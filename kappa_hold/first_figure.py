"""Command line: python -m kappa_hold.first_figure CELL CORNER | floor CELL CORNER | report RUN_NAME SIMULATION_NAME"""

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import catalogue
from .characterise.leakage import leakage_states, opaque, when
from . import sweep as swept
from .rules import rule
from .sizes import MODELS, TABLE
from .sweep import CORNERS, RESULTS, drain

BUILD = Path("build")
KINDS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8_hvt": "pfet"}
SUPPLIES = {"VGND": 0, "VNB": 0, "VPWR": 1, "VPB": 1}
PARAMETER = re.compile(r"(\w+)=(\S+)")
# least diffusion lengths along the strip, in um: a contact between two gates, a contact at a strip
# end, and a stack node with no contact. At a strip end licon.5a holds along the strip, because
# licon.5c is met across a diffusion of 0.42 um, and poly.7 sets the least extension past the gate.
BETWEEN_GATES = (rule("licon.1") + 2 * rule("licon.11")) / 1000
STRIP_END = max(rule("licon.11") + rule("licon.1") + rule("licon.5a"), rule("poly.7")) / 1000
STACK = rule("poly.2") / 1000
FORMS = {BETWEEN_GATES: "between two gates", STRIP_END: "at a strip end", STACK: "stack node"}
GATES = {BETWEEN_GATES: 2, STRIP_END: 1, STACK: 2}
GEOMETRY = ("ad", "pd", "as", "ps")


class FigureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    w: float
    l: float
    ad: float
    pd: float
    as_: float
    ps: float


def parse(text):
    """The transistors of an extracted netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6:
            raise FigureError(f"unread device line: {line}")
        model = words[5]
        if model not in KINDS:
            raise FigureError(f"{words[0]}: no first figure for the model {model}")
        values = dict(PARAMETER.findall(line))
        missing = [k for k in GEOMETRY if k not in values]
        if missing:
            raise FigureError(f"{words[0]}: no {', '.join(missing)}")
        try:
            numbers = {k: float(values.get(k, 0.0)) for k in ("w", "l", *GEOMETRY)}
        except ValueError:
            raise FigureError(f"unread device line: {line}")
        if not all(math.isfinite(v) and v >= 0 for v in numbers.values()):
            raise FigureError(f"unread device line: {line}")
        if not numbers["w"] or not numbers["l"]:
            raise FigureError(f"{words[0]}: no w or l")
        found.append(Device(words[0], words[1], words[2], words[3], KINDS[model], numbers["w"], numbers["l"],
                            numbers["ad"], numbers["pd"], numbers["as"], numbers["ps"]))
    if not found:
        raise FigureError("no transistor in the netlist")
    return found


def conducts(device, gate):
    return gate == (1 if device.kind == "nfet" else 0)


def evaluate(devices, fixed, strength=None):
    """Logic levels of the nets: fixed holds the supplies, the inputs and the nodes of the
    opaque latches; every other net takes the level of a fixed or settled net through a device
    that conducts. An NMOS passes a 0 at full strength and a 1 weakly, a PMOS the reverse, and a
    net that only a weak path reaches is marked weak in strength (a dict, filled when given). Two
    full-strength levels on one net stop the evaluation."""
    values = dict(fixed)
    strong = {net: True for net in fixed}
    changed = True
    while changed:
        changed = False
        for device in devices:
            gate = values.get(device.gate)
            if gate is None or not conducts(device, gate):
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near not in values:
                    continue
                level = values[near]
                full = strong[near] and level == (0 if device.kind == "nfet" else 1)
                if far in values:
                    if values[far] == level:
                        # nothing new unless a weak level gains full strength
                        if strong[far] or not full:
                            continue
                    else:
                        if full and strong[far]:
                            raise FigureError(f"{device.name} joins {device.drain} at {values[device.drain]}"
                                              f" and {device.source} at {values[device.source]}")
                        # only a level of full strength displaces a weak one
                        if strong[far] or not full:
                            continue
                values[far] = level
                strong[far] = full
                changed = True
    if strength is not None:
        strength.update(strong)
    return values


def seeds(cell, state):
    """The levels that the state fixes: supplies, inputs, and the storage nodes of each latch
    that holds (the slave holds Q, the master holds the inverse of Q); under clear, only the
    inputs."""
    fixed = dict(SUPPLIES)
    for pin in cell.pins:
        fixed[pin] = int(state[pin])
    if state.get("RESET_B", 1.0) == 0.0:
        return fixed
    q = int(state["Q"])
    held = {"slave": q, "slave_b": 1 - q, "master": 1 - q, "master_b": q}
    for node in opaque(state):
        fixed[node] = held[node]
    return fixed


def sweep_size(key):
    """Kind, width and length (um) of a sweep entry, whose key is "kind w l"."""
    words = key.split()
    if len(words) != 3:
        raise FigureError(f"unread sweep entry {key!r}")
    try:
        return words[0], float(words[1]), float(words[2])
    except ValueError:
        raise FigureError(f"unread sweep entry {key!r}")


def junction(sweep, kind, corner):
    """Leakage of a reverse-biased drain per um2 of area and per um of perimeter less the gate
    edge, which the models leave out of the junction (permod=1): the drawn device's off current
    less the bare one's, fitted over the swept widths at 0.15 um. A term that the fit takes below
    zero is held at zero and the other is fitted again."""
    rows, currents = [], []
    for key, by_corner in sweep.items():
        k, w, l = sweep_size(key)
        if k != kind or l != 0.15:
            continue
        try:
            drawn, bare = float(by_corner[corner]["drawn"]), float(by_corner[corner]["bare"])
        except (KeyError, TypeError, ValueError):
            raise FigureError(f"the sweep has no drawn and bare current of {key} at {corner}")
        if not (math.isfinite(drawn) and math.isfinite(bare)):
            raise FigureError(f"the sweep gives {key} a drawn current of {drawn} and a bare one of {bare} at {corner}")
        area, perimeter = drain(w)
        rows.append([area, perimeter - w])
        currents.append(drawn - bare)
    if len({row[0] for row in rows}) < 2:
        raise FigureError(f"the sweep has too few {kind} widths to fit a junction")
    matrix, currents = np.array(rows), np.array(currents)
    coefficients = np.zeros(2)
    free = [0, 1]
    while free:
        solved, *_ = np.linalg.lstsq(matrix[:, free], currents, rcond=None)
        if (solved >= 0).all():
            coefficients[free] = solved
            break
        free = [i for i, c in zip(free, solved) if c >= 0]
    return float(coefficients[0]), float(coefficients[1])


def leak(fit, area, perimeter, width):
    """Junction leakage of one drain or source, in A, as the models take it: area and perimeter
    less the gate edge, with no leakage where the two add up to less than zero."""
    per_area, per_perimeter = fit
    return max(0.0, per_area * area + per_perimeter * (perimeter - width))


def count(devices, values, strong=None):
    """The terminals that the first figure counts: each off device once for each terminal held
    opposite to its body, and each drain or source held opposite to its body as (device, net,
    area, perimeter); and the count of off devices with a floating or weak terminal. strong marks
    the nets that evaluate reached at full strength; a net missing from it is taken as full
    strength."""
    strong = strong or {}
    off, junctions, floating = [], [], 0
    for device in devices:
        gate, a, b = values.get(device.gate), values.get(device.drain), values.get(device.source)
        # a weak level sits a threshold from the rail and adds neither term
        a = None if a is not None and not strong.get(device.drain, True) else a
        b = None if b is not None and not strong.get(device.source, True) else b
        if gate is None:
            raise FigureError(f"{device.name}: its gate {device.gate} has no level")
        against = 1 if device.kind == "nfet" else 0
        if not conducts(device, gate):
            # the bare off current of pfet_01v8_hvt flows from the n-well into the low drain
            # beside the high gate, not from the source (tests/cases/probe/pfet_off_terminals_tt.sp),
            # so an off PMOS adds it for each terminal held opposite to its body, whatever its other
            # terminal holds; nfet_01v8 is counted the same way, which that probe does not cover
            if a is None or b is None:
                floating += 1
            off += [device for level in (a, b) if level == against]
        for level, net, area, perimeter in ((a, device.drain, device.ad, device.pd),
                                            (b, device.source, device.as_, device.ps)):
            if level == against:
                junctions.append((device, net, area, perimeter))
    return off, junctions, floating


def figure(devices, values, sweep, corner, strong=None):
    """Off current of the off devices, one bare off current for each terminal held opposite to
    the body, plus the junction leakage of each drain and source held opposite to its body, in A;
    and the count of off devices with a floating or weak terminal (see count)."""
    fits = {kind: junction(sweep, kind, corner) for kind in ("nfet", "pfet")}
    off, junctions, floating = count(devices, values, strong)
    channel = 0.0
    for device in off:
        key = f"{device.kind} {device.w:g} {device.l:g}"
        if key not in sweep:
            raise FigureError(f"{device.name}: the sweep has no {key}")
        channel += sweep[key][corner]["bare"]
    diffusion = sum(leak(fits[device.kind], area, perimeter, device.w) for device, net, area, perimeter in junctions)
    return channel, diffusion, floating


def least_bare(sweep, kind, corner):
    """The least bare off current of a kind among the sweep's sizes at a corner, in A, with its
    width and length in um."""
    found = []
    for key, by_corner in sweep.items():
        k, w, l = sweep_size(key)
        if k != kind:
            continue
        try:
            current = float(by_corner[corner]["bare"])
        except (KeyError, TypeError, ValueError):
            raise FigureError(f"the sweep has no bare current of {key} at {corner}")
        if not math.isfinite(current) or current < 0:
            raise FigureError(f"the sweep gives {key} a bare current of {current} at {corner}")
        found.append((current, w, l))
    if not found:
        raise FigureError(f"the sweep has no {kind}")
    return min(found)


def least_width(kind, table=TABLE):
    widths = [size.w for size in table if size.kind == kind]
    if not widths:
        raise FigureError(f"the size table has no {kind}")
    return min(widths)


def diffusions(devices, ports):
    """The least diffusion of each net on each side, by (net, kind), as the lengths along the strip
    of its separate regions in um. A region in a strip touches at most two gates, so a net with k
    drains and sources of a kind needs k // 2 contacted regions between two gates and, for odd k,
    one at a strip end. A net that joins two devices of one kind and nothing else (no gate, port
    or supply) is a stack node, one region with no contact."""
    kinds = {}
    for device in devices:
        for net in (device.drain, device.source):
            kinds.setdefault(net, []).append(device.kind)
    outside = {device.gate for device in devices} | set(ports) | set(SUPPLIES)
    found = {}
    for net, on in kinds.items():
        if len(on) == 2 and on[0] == on[1] and net not in outside:
            found[(net, on[0])] = [STACK]
            continue
        for kind in set(on):
            k = on.count(kind)
            found[(net, kind)] = [BETWEEN_GATES] * (k // 2) + [STRIP_END] * (k % 2)
    return found


def region(fit, length, width):
    """Junction leakage of one diffusion region, its perimeter less the edges of the gates that it
    touches (GATES)."""
    return leak(fit, length * width, 2 * (length + width), GATES[length] * width)


def floor(devices, values, sweep, corner, ports, strong=None):
    """The least leakage of a state within the row template, in A: the first figure's count, with
    each off device at the least bare off current of its kind among the sweep's sizes, and each net
    that the count finds held opposite to a body at the junctions of its least diffusion
    (diffusions) on that side, each region as wide as the least width of the size table. Returns
    the channel and junction parts, the count of off terminals and the (net, kind) junctions
    counted."""
    fits = {kind: junction(sweep, kind, corner) for kind in ("nfet", "pfet")}
    least = {kind: least_bare(sweep, kind, corner)[0] for kind in ("nfet", "pfet")}
    widths = {kind: least_width(kind) for kind in ("nfet", "pfet")}
    off, junctions, _ = count(devices, values, strong)
    forms = diffusions(devices, ports)
    nodes = sorted({(net, device.kind) for device, net, _, _ in junctions})
    channel = sum(least[device.kind] for device in off)
    diffusion = sum(region(fits[kind], length, widths[kind]) for net, kind in nodes for length in forms[(net, kind)])
    return channel, diffusion, len(off), nodes


def worst(rows):
    """The row of the largest total, the sum of the second and third entries; the first of equals."""
    if not rows:
        raise FigureError("no state to take the worst of")
    return max(rows, key=lambda row: row[1] + row[2])


def inputs(cell_name, corner):
    """The cell, the devices of its extracted netlist, the sweep and the supply at the corner."""
    cell = catalogue.get(cell_name)
    path = BUILD / "extracted" / f"{cell.name}.spice"
    if not path.is_file():
        raise FigureError(f"no extracted netlist {path}")
    if not RESULTS.is_file():
        raise FigureError(f"no {RESULTS}; run python -m kappa_hold.sweep run first")
    if corner not in CORNERS:
        raise FigureError(f"no corner {corner}")
    try:
        sweep = json.loads(RESULTS.read_text())
    except ValueError:
        raise FigureError(f"unread {RESULTS}")
    return cell, parse(path.read_text()), sweep, CORNERS[corner][0]


def evaluated(cell, devices):
    """Each leakage state of the cell with the levels of its nets and the nets reached at full strength."""
    for state in leakage_states(cell):
        strong = {}
        values = evaluate(devices, seeds(cell, state), strong)
        yield when(state, cell.pins), values, strong


def states(cell_name, corner):
    cell, devices, sweep, vdd = inputs(cell_name, corner)
    out = []
    for name, values, strong in evaluated(cell, devices):
        channel, diffusion, floating = figure(devices, values, sweep, corner, strong)
        out.append((name, channel * vdd, diffusion * vdd, floating))
    return out


def floors(cell_name, corner, read=None):
    """The floor of each state as (when, channel power, junction power, off terminals, junctions
    counted), in W. read: what inputs() returned, where the caller has it."""
    cell, devices, sweep, vdd = read or inputs(cell_name, corner)
    out = []
    for name, values, strong in evaluated(cell, devices):
        channel, diffusion, terminals, nodes = floor(devices, values, sweep, corner, catalogue.ports(cell), strong)
        out.append((name, channel * vdd, diffusion * vdd, terminals, nodes))
    return out


def floor_report(cell_name, corner):
    """The lines that the floor command prints: the least sizes and regions taken, each state's
    floor and the worst, in pW."""
    read = inputs(cell_name, corner)
    _, _, sweep, vdd = read
    lines = []
    for kind in ("nfet", "pfet"):
        current, w, l = least_bare(sweep, kind, corner)
        width = least_width(kind)
        fit = junction(sweep, kind, corner)
        regions = ", ".join(f"{region(fit, length, width) * 1e12:.3g} pA {form} ({length:g} um)"
                            for length, form in FORMS.items())
        lines += [f"{MODELS[kind]} at {corner}: least bare off current {current * 1e12:.3g} pA at {w:g}/{l:g} um;"
                  f" junction of a region {width:g} um wide {regions}"]
    rows = floors(cell_name, corner, read)
    for name, channel, diffusion, terminals, nodes in rows:
        lines.append(f"{name}: {(channel + diffusion) * 1e12:.2f} pW ({channel * 1e12:.2f} channels from {terminals}"
                     f" off terminals, {diffusion * 1e12:.2f} junctions from {len(nodes)} nets)")
    name, channel, diffusion, _, _ = worst(rows)
    lines.append(f"worst: {name}: {(channel + diffusion) * 1e12:.2f} pW at {vdd:g} V")
    return lines


def simulated(cell_name, corner):
    """Leakage power of each state from the characterisation run, by its when."""
    path = BUILD / "characterise" / corner / f"{cell_name}.json"
    if not path.is_file():
        raise FigureError(f"no characterisation results {path}")
    return {s["when"]: s["power"] for s in json.loads(path.read_text())["tables"]["leakage"]}


def report(run_name, sim_name):
    """The sweep's report, then the first figure of each state of each drawn cell beside the
    characterisation's operating point."""
    results = json.loads(RESULTS.read_text()) if RESULTS.is_file() else None
    if results is None:
        raise FigureError(f"no {RESULTS}; run python -m kappa_hold.sweep run first")
    body = swept.report(results, run_name).rstrip("\n").split("\n", 1)[1]
    lines = [".. Generated by kappa_hold.first_figure from the leakage sweep and the characterisation's results;"
             " do not edit.", body, "",
             "First figure beside the simulation", "----------------------------------", "",
             "The first figure of a state is the bare off current of each off device for each of its terminals held"
             " opposite to its body at full strength, found by a logic evaluation of the netlist with the opaque latch"
             " holding Q, plus the leakage of each drain and source held opposite to its body, from the drawn minus"
             " bare currents of the sweep"
             " fitted per um2 of area and per um of perimeter less the gate edge, as the models count them,"
             " with the areas and perimeters of the extracted netlist"
             " (``python -m kappa_hold.first_figure CELL CORNER``). The simulated figure is the characteriser's"
             f" operating point, from {sim_name}. Powers are in pW.", ""]
    for cell in catalogue.drawn():
        for corner in ("tt", "ss"):
            sims = simulated(cell.name, corner)
            lines += [f".. list-table:: {cell.name} at {corner}", "   :header-rows: 1", "",
                      "   * - state", "     - channels", "     - junctions", "     - first figure",
                      "     - simulated", "     - first over simulated"]
            for name, channel, diffusion, floating in states(cell.name, corner):
                if name not in sims:
                    raise FigureError(f"{cell.name} at {corner}: the simulation has no state {name}")
                first = (channel + diffusion) * 1e12
                sim = sims[name] * 1e12
                lines += [f"   * - ``{name}``", f"     - {channel * 1e12:.2f}", f"     - {diffusion * 1e12:.2f}",
                          f"     - {first:.2f}", f"     - {sim:.2f}", f"     - {first / sim:.2f}"]
            lines.append("")
    return "\n".join(lines)


def main(argv):
    usage = "usage: python -m kappa_hold.first_figure CELL CORNER | floor CELL CORNER | report RUN_NAME SIMULATION_NAME"
    if len(argv) == 3 and argv[0] == "report":
        try:
            sys.stdout.write(report(argv[1], argv[2]))
        except (FigureError, OSError) as error:
            print(f"first figure: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 3 and argv[0] == "floor":
        try:
            print("\n".join(floor_report(argv[1], argv[2])))
        except (FigureError, catalogue.UnknownCell) as error:
            print(f"first figure: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print(usage, file=sys.stderr)
        return 2
    try:
        for name, channel, diffusion, floating in states(*argv):
            print(f"{name}: {(channel + diffusion) * 1e12:.2f} pW ({channel * 1e12:.2f} channels, "
                  f"{diffusion * 1e12:.2f} junctions, {floating} devices with a floating terminal)")
    except (FigureError, catalogue.UnknownCell) as error:
        print(f"first figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
