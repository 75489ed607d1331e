"""Command line: python -m kappa_hold.first_figure CELL CORNER | report RUN_NAME SIMULATION_NAME"""

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import catalogue
from .characterise.leakage import leakage_states, opaque, when
from . import sweep as swept
from .sweep import CORNERS, RESULTS, drain

BUILD = Path("build")
KINDS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8_hvt": "pfet"}
SUPPLIES = {"VGND": 0, "VNB": 0, "VPWR": 1, "VPB": 1}
PARAMETER = re.compile(r"(\w+)=(\S+)")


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
        try:
            numbers = {k: float(values.get(k, 0.0)) for k in ("w", "l", "ad", "pd", "as", "ps")}
        except ValueError:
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


def junction(sweep, kind, corner):
    """Leakage of a reverse-biased drain per um2 of area and per um of perimeter: the drawn
    device's off current less the bare one's, fitted over the swept widths at 0.15 um."""
    rows, currents = [], []
    for key, by_corner in sweep.items():
        k, w, l = key.split()
        if k != kind or float(l) != 0.15:
            continue
        area, perimeter = drain(float(w))
        rows.append([area, perimeter])
        currents.append(by_corner[corner]["drawn"] - by_corner[corner]["bare"])
    if len(rows) < 2:
        raise FigureError(f"the sweep has too few {kind} widths to fit a junction")
    coefficients, *_ = np.linalg.lstsq(np.array(rows), np.array(currents), rcond=None)
    return tuple(max(0.0, float(c)) for c in coefficients)


def figure(devices, values, sweep, corner, strong=None):
    """Off current of the off devices, one bare off current for each terminal held opposite to
    the body, plus the junction leakage of each drain and source held opposite to its body, in A;
    and the count of off devices with a floating or weak terminal. strong marks the nets that
    evaluate reached at full strength; a net missing from it is taken as full strength."""
    strong = strong or {}
    channel, diffusion, floating = 0.0, 0.0, 0
    fits = {kind: junction(sweep, kind, corner) for kind in ("nfet", "pfet")}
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
            for level in (a, b):
                if level == against:
                    key = f"{device.kind} {device.w:g} {device.l:g}"
                    if key not in sweep:
                        raise FigureError(f"{device.name}: the sweep has no {key}")
                    channel += sweep[key][corner]["bare"]
        per_area, per_perimeter = fits[device.kind]
        for level, area, perimeter in ((a, device.ad, device.pd), (b, device.as_, device.ps)):
            if level == against:
                diffusion += per_area * area + per_perimeter * perimeter
    return channel, diffusion, floating


def states(cell_name, corner):
    cell = catalogue.get(cell_name)
    path = BUILD / "extracted" / f"{cell.name}.spice"
    if not path.is_file():
        raise FigureError(f"no extracted netlist {path}")
    if not RESULTS.is_file():
        raise FigureError(f"no {RESULTS}; run python -m kappa_hold.sweep run first")
    if corner not in CORNERS:
        raise FigureError(f"no corner {corner}")
    sweep = json.loads(RESULTS.read_text())
    devices = parse(path.read_text())
    vdd = CORNERS[corner][0]
    out = []
    for state in leakage_states(cell):
        strong = {}
        values = evaluate(devices, seeds(cell, state), strong)
        channel, diffusion, floating = figure(devices, values, sweep, corner, strong)
        out.append((when(state, cell.pins), channel * vdd, diffusion * vdd, floating))
    return out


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
             " fitted per um2 of area and per um of perimeter, with the areas of the extracted netlist"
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
    if len(argv) == 3 and argv[0] == "report":
        try:
            sys.stdout.write(report(argv[1], argv[2]))
        except (FigureError, OSError) as error:
            print(f"first figure: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print("usage: python -m kappa_hold.first_figure CELL CORNER | report RUN_NAME SIMULATION_NAME", file=sys.stderr)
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
