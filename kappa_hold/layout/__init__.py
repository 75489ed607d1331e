"""Layout of a cell from its netlist and its stick, solved by a CP-SAT model (place, model, draw)."""

import datetime
import hashlib
import json
import time
from pathlib import Path

import ortools

from .. import catalogue, circuits, netlist, sticks
from ..rules import RULES
from . import diffusion, draw as _draw
from .draw import npc_off_band, npc_rects
from .model import DETERMINISTIC_LIMIT, Solved, solve
from .place import place
from .template import (ACCESS_X, ACCESS_Y, HEIGHT, INTERNAL_LABELS, LAYERS, NPC_BAND, RAIL_LI, RAIL_M1, ROWS, SITE,
                       CellLayout, LayoutError, box, gap)

# sites tried past the catalogue width when the model finds no layout there
MORE_SITES = 4
SOURCE = Path(__file__).parent
# a fixed GDS timestamp, so that one solution always gives the same bytes
EPOCH = datetime.datetime(2000, 1, 1)


def inputs(name):
    cell = catalogue.get(name)
    if not cell.drawn:
        raise LayoutError(f"{name} is not drawn yet")
    stick = sticks.stick(cell.family)
    devices = {d.name: d for d in netlist.devices(circuits.module(name))}
    return cell, stick, devices


def digest(name, limit=DETERMINISTIC_LIMIT):
    """A digest of everything that a cell's layout is solved from: its catalogue entry and
    netlist, its stick, the rule table, the source of this package, the solver's limit and the
    OR-Tools version."""
    cell, stick, _ = inputs(name)
    h = hashlib.sha256()
    for part in (repr(cell), netlist.spice(name), repr(stick), repr(sorted(RULES.items())), repr(limit), ortools.__version__):
        h.update(part.encode())
        h.update(b"\0")
    for path in sorted(SOURCE.glob("*.py")):
        h.update(path.name.encode())
        h.update(path.read_bytes())
    return h.hexdigest()


def solve_at(name, sites, limit=DETERMINISTIC_LIMIT):
    cell, stick, devices = inputs(name)
    placement = place(cell, stick, devices)
    return solve(placement, sites * SITE, catalogue.ports(cell), limit)


def search(name, first, last, limit=DETERMINISTIC_LIMIT):
    """The verdict at each width from first to last sites, up to the first that draws, with the
    CPU seconds of each solve."""
    cell, stick, devices = inputs(name)
    placement = place(cell, stick, devices)
    tried = []
    for count in range(first, last + 1):
        start = time.process_time()
        solved = solve(placement, count * SITE, catalogue.ports(cell), limit)
        tried.append((count, solved, time.process_time() - start))
        if solved.status != "INFEASIBLE":
            break
    return tried


def solve_cell(name, sites=None, limit=DETERMINISTIC_LIMIT):
    """The solution at the least width from the catalogue width up to MORE_SITES more at which the
    model finds a layout. INFEASIBLE moves on to the next site; UNKNOWN stops the build."""
    cell = catalogue.get(name)
    first = sites or cell.sites
    tried = search(name, first, first + MORE_SITES, limit)
    count, solved, _ = tried[-1]
    if solved.status == "UNKNOWN":
        raise LayoutError(f"{name}: the model reached no verdict at {count} sites within its deterministic "
                          f"limit of {limit} (UNKNOWN)")
    if solved.status not in ("OPTIMAL", "FEASIBLE"):
        raise LayoutError(f"{name}: INFEASIBLE in the model at every width from {first} to {first + MORE_SITES} sites")
    return solved, tried


def build(name, sites=None, limit=DETERMINISTIC_LIMIT):
    cell, _, devices = inputs(name)
    solved, tried = solve_cell(name, sites, limit)
    layout = _draw.draw(cell, devices, solved)
    layout.solved, layout.tried = solved, tried
    return layout


def _saved(solved):
    return {"status": solved.status, "width": solved.width, "xs": solved.xs,
            "shapes": [[layer, list(rect), net] for layer, rect, net in solved.shapes],
            "landings": {net: list(point) for net, point in solved.landings.items()},
            "deterministic_time": solved.deterministic_time, "counts": solved.counts,
            "regions": [list(r) for r in solved.regions]}


def _loaded(data):
    solved = Solved(data["status"], data["width"], xs=data["xs"],
                    shapes=[(layer, tuple(rect), net) for layer, rect, net in data["shapes"]],
                    landings={net: tuple(point) for net, point in data["landings"].items()},
                    deterministic_time=data["deterministic_time"], counts=data["counts"],
                    regions=[tuple(r) for r in data["regions"]])
    return solved


def report(name, tried, key):
    lines = [f"{name}: layout solved by CP-SAT (kappa_hold.layout), inputs {key[:12]}"]
    for count, solved, cpu in tried:
        counts = " ".join(f"{k}={v}" for k, v in sorted(solved.counts.items()))
        lines.append(f"  {count} sites: {solved.status}, deterministic time {solved.deterministic_time:.2f}, "
                     f"{cpu:.1f} CPU-s, {counts}")
    count, solved, _ = tried[-1]
    if solved.regions:
        lines.append("  drawn diffusion of each contacted node between its gates (net, kind, area um2, perimeter um):")
        lines += [f"    {net} {kind} {area:.4f} {perimeter:.3f}" for net, kind, area, perimeter in solved.regions]
    return "\n".join(lines) + "\n"


def write(name, folder, limit=DETERMINISTIC_LIMIT, reports=Path("build/layout")):
    """Draws the cell into folder/NAME.gds. A cell whose inputs have the digest recorded beside
    its last solution is drawn from that solution without solving again."""
    cell, _, devices = inputs(name)
    key = digest(name, limit)
    reports = Path(reports)
    saved = reports / f"{name}.json"
    solved = None
    if saved.exists():
        data = json.loads(saved.read_text())
        if data.get("digest") == key:
            solved = _loaded(data["solved"])
            tried = None
    if solved is None:
        solved, tried = solve_cell(name, limit=limit)
        reports.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps({"digest": key, "solved": _saved(solved)}))
        (reports / f"{name}.txt").write_text(report(name, tried, key))
    layout = _draw.draw(cell, devices, solved)
    layout.solved, layout.tried = solved, tried
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(path), timestamp=EPOCH)
    return layout, path

