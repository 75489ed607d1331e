"""Layout from the netlist and the stick: placement, li1 and met1 routing, and the row template.

Coordinates are integers in nm. The routing grid has a column at every diffusion contact and
every gate, and five rows: the NMOS contact row, three channel rows and the PMOS contact row.
Each step of the router is checked against the spacing rules on the drawn shapes themselves.
"""

import heapq
import random
import itertools
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import catalogue, circuits, netlist, sticks
from .rules import AREA_SCALE, rule

ATTEMPTS = 60
SEED = 0
MET1_WEIGHT = 2.0
VIA_WEIGHT = 4.0
HEIGHT = 2720
SITE = 460
GATE_PITCH = 480
BREAK = 680            # contact to contact across a diffusion break
PAIR_PITCH = 540        # jogged gate pairs, so that both poly pads fit in one row
N_BOTTOM = 235          # keeps the poly endcap 105 nm inside the cell
P_TOP = 2485
N_ROW = 510             # mcon over NMOS contacts
P_ROW = 2210            # mcon under PMOS contacts
LOW, MID, HIGH = 930, 1360, 1790
ROWS = (N_ROW, LOW, MID, HIGH, P_ROW)
ACCESS_X = (230, 460)   # router tracks: x = 230 + 460 k, y = 170 + 340 k
ACCESS_Y = (170, 340)
RAIL_LI = 85
RAIL_M1 = 240
NWELL = (1305, 2910)
NSDM = (-190, 1015)
PSDM = (1355, 2910)
HVTP = (1250, 2720)

LAYERS = {
    "nwell": (64, 20), "nwell_pin": (64, 16), "nwell_label": (64, 5), "pwell_label": (64, 59),
    "pwell_pin": (122, 16), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
    "areaid_sc": (81, 4), "boundary": (235, 4),
}
INTERNAL_LABELS = ("clkb", "clkp", "master", "master_b", "slave", "slave_b")
SUPPLIES = {"pfet": "VPWR", "nfet": "VGND"}


class LayoutError(RuntimeError):
    pass


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    shapes: dict
    pins: dict
    directions: dict
    uses: dict
    antenna: dict = field(default_factory=dict)
    devices: int = 0


def box(x, y, half_w, half_h):
    return (x - half_w, y - half_h, x + half_w, y + half_h)


def gap(a, b):
    """Euclidean distance between two rectangles; negative when they overlap, 0 when they touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5


SPACING = {"li1": rule("li.3"), "met1": rule("m1.2"), "mcon": rule("ct.2"), "poly": rule("poly.2")}


class Board:
    """Drawn shapes by layer and net, with the spacing test that the router asks before each step."""

    def __init__(self):
        self.shapes = {layer: [] for layer in SPACING}

    def fits(self, layer, rect, net):
        space = SPACING[layer]
        for other, other_net in self.shapes[layer]:
            # a net's own shapes are joined by the path that reaches them
            if other_net == net and net is not None:
                continue
            if gap(rect, other) < space:
                return False
        return True

    def add(self, layer, rect, net):
        self.shapes[layer].append((rect, net))


# placement

@dataclass
class Column:
    x: int
    kind: str            # "contact", "gate" or "space"
    strip: int = -1
    index: int = -1


def _orient(devices, strip_names, side):
    """Order the source and drain of each device so that neighbours share a contact."""
    chain = [devices[name] for name in strip_names]
    terms = [{d.d, d.s} for d in chain]
    nets = []
    for i, t in enumerate(terms):
        if len(terms) == 1:
            a, b = sorted(t, key=lambda net: net not in SUPPLIES.values())
            nets = [a, b]
            break
        if i == 0:
            shared = t & terms[1]
            if not shared:
                raise LayoutError(f"{side} strip breaks between {chain[0].name} and {chain[1].name}")
            right = sorted(shared)[0]
            nets = [(t - {right}).pop() if len(t) > 1 else right, right]
        else:
            if nets[-1] not in t:
                raise LayoutError(f"{chain[i].name} shares no net with {chain[i - 1].name}")
            rest = t - {nets[-1]}
            nets.append(rest.pop() if rest else nets[-1])
    return nets


def _halves(strip, i):
    """Distance from gate i to the contacts on its left and right."""
    left = PAIR_PITCH - GATE_PITCH // 2 if i - 1 in strip.jogs else GATE_PITCH // 2
    right = PAIR_PITCH - GATE_PITCH // 2 if i in strip.jogs else GATE_PITCH // 2
    return left, right


def place(cell, stick, devices):
    columns = []
    gates = []
    x = 0
    for s, strip in enumerate(stick.strips):
        for g in strip.gates:
            for name in (g.p, g.n):
                if name not in devices:
                    raise LayoutError(f"stick names {name}, which the netlist of {cell.name} lacks")
        if s:
            # break, with two free columns between the strips
            spaces = max(2, BREAK // 240)
            for k in range(1, spaces + 1):
                columns.append(Column(x + BREAK * k // (spaces + 1), "space"))
            x += BREAK
        p_nets = _orient(devices, [g.p for g in strip.gates], "PMOS")
        n_nets = _orient(devices, [g.n for g in strip.gates], "NMOS")
        columns.append(Column(x, "contact", s, 0))
        for i, g in enumerate(strip.gates):
            left, right = _halves(strip, i)
            x += left
            columns.append(Column(x, "gate", s, i))
            gates.append((s, i, g, x, p_nets[i], p_nets[i + 1], n_nets[i], n_nets[i + 1]))
            x += right
            columns.append(Column(x, "contact", s, i + 1))
    used = {name for g in gates for name in (g[2].p, g[2].n)}
    missing = set(devices) - used
    if missing:
        raise LayoutError(f"stick of {cell.name} leaves out {sorted(missing)}")
    return columns, gates


# router

@dataclass
class Option:
    node: tuple                 # (x, y) of the grid node where routing attaches
    shapes: list                # (layer, rect) drawn when the option is taken
    poly: list = field(default_factory=list)


@dataclass
class Terminal:
    net: str
    options: list


def _li_node(x, y):
    return box(x, y, 85, 85)


def _route_shapes(a, b, layer):
    x1, x2 = sorted((a[0], b[0]))
    y1, y2 = sorted((a[1], b[1]))
    half = 85 if layer == "li1" else 70
    return [(layer, (x1 - half, y1 - half, x2 + half, y2 + half))]


def _via_shapes(x, y):
    return [("li1", _li_node(x, y)), ("mcon", box(x, y, 85, 85)), ("met1", box(x, y, 145, 115))]


class Router:
    """Cheapest-path routing on li1 and met1 over a grid finer than the columns, so that wires can
    step around the gate contacts."""

    def __init__(self, columns, board, width, history=None):
        xs = set()
        for a, b in zip(columns, columns[1:]):
            for k in range(3):
                xs.add(a.x + (b.x - a.x) * k // 3)
        xs.add(columns[-1].x)
        self.xs = sorted(x for x in xs if 85 <= x <= width - 85)
        ys = set(ROWS)
        for a, b in zip(ROWS, ROWS[1:]):
            ys.add((a + b) // 2)
        self.ys = sorted(ys)
        self.next_x = self._adjacent(self.xs)
        self.next_y = self._adjacent(self.ys)
        self.board = board
        self.wires = []
        self.history = history if history is not None else {}
        self.used = []
        self.met1_weight = MET1_WEIGHT
        self.via_weight = VIA_WEIGHT

    def _fits(self, shapes, net):
        return all(self.board.fits(layer, rect, net) for layer, rect in shapes if layer in SPACING)

    def _commit(self, shapes, net):
        for layer, rect in shapes:
            if layer in SPACING:
                self.board.add(layer, rect, net)
            self.wires.append((layer, rect, net))

    def route(self, net, terminals):
        """Connect terminals one by one to the growing tree."""
        first = None
        for option in terminals[0].options:
            if self._fits(option.shapes, net) and self._fits_poly(option, net):
                first = option
                break
        if first is None:
            self._blame(net, terminals[0])
            raise LayoutError(f"{net}: no legal contact for its first terminal")
        self._take(first, net)
        tree = {(first.node, "li1")}
        for terminal in terminals[1:]:
            path, option = self._search(net, tree, terminal)
            if path is None:
                self._blame(net, terminal)
                raise LayoutError(f"{net}: no route to its terminal at {terminal.options[0].node}")
            self._take(option, net)
            for step, state in path:
                self._commit(step, net)
                tree.add(state)
                self.used.append((state[0], net))
            tree.add((option.node, "li1"))

    def _blame(self, net, terminal):
        """Make the grid around a blocked terminal dearer for the nets that crowd it."""
        spots = [o.node for o in terminal.options]
        for (x, y), other in self.used:
            if other == net:
                continue
            if any(abs(x - sx) <= 600 and abs(y - sy) <= 600 for sx, sy in spots):
                self.history[(x, y)] = self.history.get((x, y), 0) + 1.0

    def _fits_poly(self, option, net):
        return all(self.board.fits("poly", rect, ("poly", net)) for rect in option.poly)

    def _take(self, option, net):
        self._commit(option.shapes, net)
        for rect in option.poly:
            self.board.add("poly", rect, ("poly", net))
            self.wires.append(("poly", rect, net))

    def _search(self, net, tree, terminal):
        targets = {}
        for option in terminal.options:
            if self._fits(option.shapes, net) and self._fits_poly(option, net):
                targets.setdefault((option.node, "li1"), option)
        if not targets:
            return None, None
        # sorted, so that ties break the same way in every process whatever its hash seed
        start = sorted(tree)
        dist = {s: 0 for s in start}
        prev = {}
        counter = itertools.count()
        heap = [(0, next(counter), s) for s in start]
        heapq.heapify(heap)
        while heap:
            cost, _, state = heapq.heappop(heap)
            if cost > dist.get(state, 1e18):
                continue
            if state in targets and state not in tree:
                option = targets[state]
                path = []
                while state in prev:
                    before, step = prev[state]
                    path.append((step, state))
                    state = before
                return path[::-1], option
            for nxt, step, weight in self._moves(state):
                new = cost + weight + self.history.get(nxt[0], 0)
                if new >= dist.get(nxt, 1e18):
                    continue
                if not self._fits(step, net):
                    continue
                dist[nxt] = new
                prev[nxt] = (state, step)
                heapq.heappush(heap, (new, next(counter), nxt))
        return None, None

    @staticmethod
    def _adjacent(values):
        return {v: [values[j] for j in (i - 1, i + 1) if 0 <= j < len(values)] for i, v in enumerate(values)}

    def _moves(self, state):
        (x, y), layer = state
        factor = 1.0 if layer == "li1" else self.met1_weight
        for nx in self.next_x.get(x, ()):
            yield ((nx, y), layer), _route_shapes((x, y), (nx, y), layer), factor * abs(nx - x) / 240
        for ny in self.next_y.get(y, ()):
            yield ((x, ny), layer), _route_shapes((x, y), (x, ny), layer), factor * abs(ny - y) / 240
        if y in ROWS:
            other = "met1" if layer == "li1" else "li1"
            yield ((x, y), other), _via_shapes(x, y), self.via_weight


# geometry of devices and contacts

def _licons_n(width):
    top_diff = N_BOTTOM + width
    bottom = 345
    result = []
    while bottom + 170 + rule("licon.5a") <= top_diff:
        result.append(bottom)
        bottom += 340
    return result


def _licons_p(width):
    bottom_diff = P_TOP - width
    top = 2375
    result = []
    while top - 170 - rule("licon.5a") >= bottom_diff:
        result.append(top - 170)
        top -= 340
    return result


def _contact_shapes(x, width, side, supply):
    """Licons and the li1 over them, reaching the mcon row or, for a supply, the rail."""
    shapes = []
    starts = _licons_n(width) if side == "n" else _licons_p(width)
    if not starts:
        raise LayoutError(f"diffusion of {width} nm takes no contact")
    for y in starts:
        shapes.append(("licon", (x - 85, y, x + 85, y + 170)))
    low = min(starts) - rule("li.5")
    high = max(starts) + 170 + rule("li.5")
    if side == "n":
        low = -RAIL_LI if supply else min(low, N_ROW - 85)
        high = max(high, N_ROW + 85)
    else:
        high = HEIGHT + RAIL_LI if supply else max(high, P_ROW + 85)
        low = min(low, P_ROW - 85)
    shapes.append(("li1", (x - 85, low, x + 85, high)))
    return shapes


def _gate_window(p_width, n_width):
    """Lowest and highest centre of a poly licon between the two diffusions of a column."""
    low = N_BOTTOM + n_width + rule("licon.14") + 85
    high = P_TOP - p_width - rule("licon.14") - 85
    return low, high


def _poly_contact(x, y, wide):
    half_w = 85 + (rule("licon.8a") if wide else rule("licon.8"))
    half_h = 85 + (rule("licon.8") if wide else rule("licon.8a"))
    return box(x, y, half_w, half_h)


def _gate_options(x, rows, p_width, n_width):
    low, high = _gate_window(p_width, n_width)
    options = []
    for ri in rows:
        y = ROWS[ri]
        if not (low <= y <= high):
            continue
        for wide_poly in (True, False):
            for wide_li in (True, False):
                li = box(x, y, 85 + rule("li.5"), 85) if wide_li else box(x, y, 85, 85 + rule("li.5"))
                poly = _poly_contact(x, y, wide_poly)
                options.append(Option((x, y), [("li1", li), ("polylicon", box(x, y, 85, 85))], [poly]))
    return options


# the cell

def build(name):
    cell = catalogue.get(name)
    if not cell.drawn:
        raise LayoutError(f"{name} is not drawn yet")
    stick = sticks.stick(cell.family)
    devices = {d.name: d for d in netlist.devices(circuits.module(name))}
    columns, gates = place(cell, stick, devices)

    margin = rule("difftap.3") // 2 + rule("licon.5c") + 85
    offset = margin
    span = columns[-1].x + margin
    width = -(-span // SITE) * SITE
    offset += (width - span) // 2
    for column in columns:
        column.x += offset

    board = Board()
    drawn = []
    # rails
    for y, net in ((0, "VGND"), (HEIGHT, "VPWR")):
        board.add("li1", (0, y - RAIL_LI, width, y + RAIL_LI), net)
        board.add("met1", (0, y - RAIL_M1, width, y + RAIL_M1), net)
        drawn.append(("li1", (0, y - RAIL_LI, width, y + RAIL_LI), net))
        drawn.append(("met1", (0, y - RAIL_M1, width, y + RAIL_M1), net))
        for k in range(width // SITE):
            x = ACCESS_X[0] + k * SITE
            drawn.append(("mcon", box(x, y, 85, 85), net))
            board.add("mcon", box(x, y, 85, 85), net)

    # diffusion, gates and contacts
    terminals = {}
    by_strip = {}
    for s, i, g, x, pl, pr, nl, nr in gates:
        by_strip.setdefault(s, []).append((i, g, x + offset, pl, pr, nl, nr))
    poly_rects = []
    for s, items in by_strip.items():
        strip = stick.strips[s]
        for side, top in (("p", True), ("n", False)):
            for i, g, x, pl, pr, nl, nr in items:
                dev = devices[g.p if top else g.n]
                w = round(dev.w * 1000)
                half_left, half_right = _halves(strip, i)
                left = x - half_left
                right = x + half_right
                y0, y1 = (P_TOP - w, P_TOP) if top else (N_BOTTOM, N_BOTTOM + w)
                first = i == 0
                last = i == len(items) - 1
                x0 = left - 85 - rule("licon.5c") if first else left
                x1 = right + 85 + rule("licon.5c") if last else right
                drawn.append(("diff", (x0, y0, x1, y1), None))
                # contacts on both sides, the right one only at the end of the strip
                for cx, net in ((left, pl if top else nl),) + (((right, pr if top else nr),) if last else ()):
                    supply = net == SUPPLIES[dev.kind]
                    # a contact between two devices takes the narrower diffusion
                    if not first and cx == left:
                        other = items[i - 1][1]
                        w_other = round(devices[other.p if top else other.n].w * 1000)
                        if w_other != w:
                            raise LayoutError(f"{dev.name} and its neighbour differ in width; break the strip")
                    for layer, rect in _contact_shapes(cx, w, side, supply):
                        drawn.append((layer, rect, net))
                        if layer == "li1":
                            board.add("li1", rect, net)
                    if not supply:
                        row = 0 if side == "n" else len(ROWS) - 1
                        terminals.setdefault(net, []).append(
                            Terminal(net, [Option((cx, ROWS[row]), [])]))

        # gates
        for i, g, x, pl, pr, nl, nr in items:
            p_dev, n_dev = devices[g.p], devices[g.n]
            wp, wn = round(p_dev.w * 1000), round(n_dev.w * 1000)
            jog_left = i in strip.jogs
            jog_right = i - 1 in strip.jogs
            if not g.split:
                if p_dev.g != n_dev.g:
                    raise LayoutError(f"{g.p} and {g.n} share a gate column but not a gate net")
                poly_rects.append(((x - 75, N_BOTTOM - rule("poly.8"), x + 75, P_TOP + rule("poly.8")), p_dev.g))
                terminals.setdefault(p_dev.g, []).append(
                    Terminal(p_dev.g, _gate_options(x, (1, 2, 3), wp, wn)))
                continue
            # split gate: PMOS half from above, NMOS half from below
            p_bottom = MID - 75 if jog_left else HIGH - 85 - rule("licon.8")
            n_top = MID + 75 if jog_right else LOW + 85 + rule("licon.8")
            poly_rects.append(((x - 75, p_bottom, x + 75, P_TOP + rule("poly.8")), p_dev.g))
            poly_rects.append(((x - 75, N_BOTTOM - rule("poly.8"), x + 75, n_top), n_dev.g))
            if jog_left:
                right_x = items[i + 1][2]
                right_n = devices[items[i + 1][1].n]
                if right_n.g != p_dev.g:
                    raise LayoutError(f"jog from {g.p} to {right_n.name} joins two nets")
                poly_rects.append(((x - 75, MID - 75, right_x + 75, MID + 75), p_dev.g))
                jog = [o for o in _gate_options(x, (3,), wp, wn) + _gate_options(right_x, (1,), wp, wn)
                       if o.poly[0][2] - o.poly[0][0] == 330]
                terminals.setdefault(p_dev.g, []).append(Terminal(p_dev.g, jog))
            else:
                if not jog_right:
                    terminals.setdefault(p_dev.g, []).append(Terminal(p_dev.g, _gate_options(x, (3,), wp, 0)))
            if jog_right:
                terminals.setdefault(p_dev.g, []).append(Terminal(p_dev.g, [
                    o for o in _gate_options(x, (3,), wp, wn) if o.poly[0][2] - o.poly[0][0] == 330]))
                terminals.setdefault(n_dev.g, [])
            else:
                terminals.setdefault(n_dev.g, []).append(Terminal(n_dev.g, [
                    o for o in _gate_options(x, (1,), 0, wn) if o.poly[0][2] - o.poly[0][0] == 330]))
    for rect, net in poly_rects:
        board.add("poly", rect, ("poly", net))

    # route; a net that is blocked goes to the front of the order and the cell is routed again
    order = sorted((n for n in terminals if terminals[n]), key=lambda n: (-len(terminals[n]), n))
    if SEED:
        random.Random(SEED).shuffle(order)
    seen = set()
    history = {}
    router = None
    last = None
    for attempt in range(ATTEMPTS):
        seen.add(tuple(order))
        trial = Board()
        for layer in board.shapes:
            trial.shapes[layer] = list(board.shapes[layer])
        router = Router(columns, trial, width, history)
        try:
            for net in order:
                last = net
                router.route(net, terminals[net])
            break
        except LayoutError as error:
            failed = str(error)
            router = None
            order = [last] + [n for n in order if n != last]
            if tuple(order) in seen:
                order = order[1:] + order[:1]
    if router is None:
        raise LayoutError(f"{name}: routing failed after {ATTEMPTS} orders; last: {failed}")
    return _finish(cell, stick, devices, columns, width, drawn, router, poly_rects, gates)


PINS = {"CLK": ("INPUT", "CLOCK"), "D": ("INPUT", "SIGNAL"), "RESET_B": ("INPUT", "SIGNAL"),
        "SET_B": ("INPUT", "SIGNAL"), "Q": ("OUTPUT", "SIGNAL")}


def _access(net, board, width):
    """A router track crossing on the pin's li1 that a via can reach, extending the li1 if needed."""
    own = [rect for rect, n in board.shapes["li1"] if n == net]
    candidates = []
    for k in range(width // SITE):
        x = ACCESS_X[0] + k * ACCESS_X[1]
        for j in range(1, HEIGHT // ACCESS_Y[1] - 1):
            y = ACCESS_Y[0] + j * ACCESS_Y[1]
            landing = box(x, y, 85, 85)
            pad = box(x, y, 145, 145)
            if not board.fits("met1", pad, None) or not board.fits("mcon", landing, None):
                continue
            for rect in own:
                inside = rect[0] <= landing[0] and landing[2] <= rect[2] and rect[1] <= landing[1] and landing[3] <= rect[3]
                if inside:
                    return (x, y), None
                # a straight li1 run from the landing to the rectangle
                if rect[1] <= y - 85 and y + 85 <= rect[3]:
                    run = (min(landing[0], rect[0]), y - 85, max(landing[2], rect[2]), y + 85)
                elif rect[0] <= x - 85 and x + 85 <= rect[2]:
                    run = (x - 85, min(landing[1], rect[1]), x + 85, max(landing[3], rect[3]))
                else:
                    continue
                length = (run[2] - run[0]) + (run[3] - run[1])
                candidates.append((length, (x, y), run))
    for _, point, run in sorted(candidates):
        if board.fits("li1", run, net):
            board.add("li1", run, net)
            return point, run
    raise LayoutError(f"pin {net} has no router track crossing that a via can reach")


def _merge(rects):
    polygons = [gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000)) for r in rects]
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def _area(polygon):
    return round(polygon.area() * 1e6)


def _finish(cell, stick, devices, columns, width, drawn, router, poly_rects, gates):
    board = router.board
    shapes = {}

    def put(layer, rect, net=None):
        shapes.setdefault(layer, []).append((rect, net))

    for layer, rect, net in drawn:
        put(layer, rect, net)
    for layer, rect, net in router.wires:
        put(layer, rect, net)
    for rect, net in poly_rects:
        put("poly", rect, net)

    # pins and their router access
    pins = {}
    labels = []
    ports = catalogue.ports(cell)
    for net in ports:
        if net in PINS:
            point, run = _access(net, board, width)
            if run:
                put("li1", run, net)
            labels.append(("li1_label", point, net))
    for net in ports:
        if net in PINS:
            pins[net] = [("li1", rect) for rect, n in shapes["li1"] if n == net]
    pins["VGND"] = [("met1", (0, -RAIL_M1, width, RAIL_M1))]
    pins["VPWR"] = [("met1", (0, HEIGHT - RAIL_M1, width, HEIGHT + RAIL_M1))]
    pins["VPB"] = [("nwell", (-190, NWELL[0], width + 190, NWELL[1]))]
    pins["VNB"] = [("pwell", (0, -RAIL_LI, width, RAIL_LI))]
    labels += [("met1_label", (ACCESS_X[0], 0), "VGND"), ("met1_label", (ACCESS_X[0], HEIGHT), "VPWR"),
               ("nwell_label", (ACCESS_X[0], HEIGHT), "VPB"), ("pwell_label", (ACCESS_X[0], 0), "VNB")]

    # internal nets named for the benches
    for net in INTERNAL_LABELS:
        rects = [rect for rect, n in shapes["li1"] if n == net]
        if not rects:
            raise LayoutError(f"internal net {net} has no li1 to label")
        r = max(rects, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        labels.append(("li1_label", ((r[0] + r[2]) // 2, (r[1] + r[3]) // 2), net))

    # row template
    put("nwell", (-190, NWELL[0], width + 190, NWELL[1]))
    put("nsdm", (0, NSDM[0], width, NSDM[1]))
    put("psdm", (0, PSDM[0], width, PSDM[1]))
    put("hvtp", (0, HVTP[0], width, HVTP[1]))
    put("areaid_sc", (0, 0, width, HEIGHT))
    put("boundary", (0, 0, width, HEIGHT))

    return _write(cell, width, shapes, pins, labels, devices)


def _write(cell, width, shapes, pins, labels, devices):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(cell.name)
    poly_licons = [r for r, _ in shapes.get("polylicon", [])]
    grow = rule("licon.npc")
    npc = _merge([(r[0] - grow, r[1] - grow, r[2] + grow, r[3] + grow) for r in poly_licons])
    half = rule("npc.2") // 2
    npc = gdstk.offset(gdstk.offset(npc, half / 1000, join="miter"), -half / 1000, join="miter")
    for polygon in npc:
        polygon.layer, polygon.datatype = LAYERS["npc"]
        top.add(polygon)

    for layer in ("nwell", "nsdm", "psdm", "hvtp", "areaid_sc", "boundary", "diff", "poly", "licon", "li1", "mcon", "met1"):
        rects = [r for r, _ in shapes.get(layer, [])]
        if layer == "licon":
            rects += poly_licons
        merged = _merge(rects)
        if layer == "li1":
            small = [p for p in merged if _area(p) < rule("li.6") * AREA_SCALE // 1000]
            if small:
                raise LayoutError(f"li1 piece of {_area(small[0])} nm2 is under li.6")
        if layer == "met1":
            small = [p for p in merged if _area(p) < rule("m1.6") * AREA_SCALE // 1000]
            if small:
                raise LayoutError(f"met1 piece of {_area(small[0])} nm2 is under m1.6")
        for polygon in merged:
            polygon.layer, polygon.datatype = LAYERS[layer]
            top.add(polygon)

    for net, items in pins.items():
        for layer, rect in items[:1]:
            pin_layer = {"li1": "li1_pin", "met1": "met1_pin", "nwell": "nwell_pin", "pwell": "pwell_pin"}[layer]
            top.add(gdstk.rectangle((rect[0] / 1000, rect[1] / 1000), (rect[2] / 1000, rect[3] / 1000),
                                    layer=LAYERS[pin_layer][0], datatype=LAYERS[pin_layer][1]))
    for layer, (x, y), text in labels:
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LAYERS[layer][0], texttype=LAYERS[layer][1]))

    um = {}
    for layer in ("li1", "met1"):
        um[layer] = [tuple(v / 1000 for v in r) for r, _ in shapes.get(layer, [])]
    layout = CellLayout(
        name=cell.name,
        width=width / 1000,
        height=HEIGHT / 1000,
        shapes=um,
        pins={net: [(layer, tuple(v / 1000 for v in rect)) for layer, rect in items] for net, items in pins.items()},
        directions={**{n: PINS[n][0] for n in pins if n in PINS}, "VPWR": "INOUT", "VGND": "INOUT", "VPB": "INOUT", "VNB": "INOUT"},
        uses={**{n: PINS[n][1] for n in pins if n in PINS}, "VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"},
        devices=len(devices),
    )
    layout.library = lib
    return layout


def write(name, folder):
    layout = build(name)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(path))
    return layout, path
