"""Layout from the netlist and the stick: placement, li1 and met1 routing, and the row template.

Coordinates are integers in nm. Each diffusion contact and each gate is a column, and the
channel between the diffusions has five met1 rows: the NMOS contact row, three channel rows and
the PMOS contact row. Every routing choice is tested against the spacing rules on the drawn
shapes themselves.
"""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import catalogue, circuits, netlist, sticks
from .rules import AREA_SCALE, rule

CHANNEL_TRIALS = 200000
HEIGHT = 2720
SITE = 460
GATE_PITCH = 480
BREAK = 560            # contact to contact across a diffusion break
SIGNAL_HALF = 340       # li1 at a signal contact clears a poly contact pad of the gate
JOG_HALF = 360          # gate to contact inside a jogged pair
STACK_HALF = 270        # gate to gate in a series stack: poly.2 between the poly contacts of the two gates
# A signal contact that ends a strip draws the li1 join of its column this far outward, toward the
# diffusion break or the cell edge, so that its gate stands closer. At the cell edge the join's met1
# via is the narrow one, kept 70 nm inside the cell (half of m1.2); across a break the two joins
# keep li.3.
EDGE_SHIFT = 95
BREAK_SHIFT = 110
JOG_HIGH, JOG_LOW = 1355, 1315
N_BOTTOM = 235          # keeps the poly endcap 105 nm inside the cell
P_TOP = 2485
N_ROW = 510             # mcon over NMOS contacts
P_ROW = 2210            # mcon under PMOS contacts
LOW, MID, HIGH = 930, 1320, 1745
ROWS = (N_ROW, LOW, MID, HIGH, P_ROW)
ACCESS_X = (230, 460)   # router tracks: x = 230 + 460 k, y = 170 + 340 k
ACCESS_Y = (170, 340)
RAIL_LI = 85
RAIL_M1 = 240
NWELL = (1305, 2910)
NSDM = (-190, 1015)
PSDM = (1355, 2910)
HVTP = (1250, 2720)
NPC_BAND = (975, 1345)  # the only band where npc may reach the cell edge, as in the kit's cells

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
    """The fixed shapes by layer and owner (rails, contacts, gates and the li1 joins of contact
    columns), with the spacing test that every wiring passes before the search. Shapes are filed
    in vertical slices of the cell, so that a test reads only the slices it touches."""

    SLICE = 1000

    def __init__(self):
        self.slices = {layer: {} for layer in SPACING}

    def _span(self, rect, space):
        return range((rect[0] - space) // self.SLICE, (rect[2] + space) // self.SLICE + 1)

    def fits(self, layer, rect, net):
        space = SPACING[layer]
        for k in self._span(rect, space):
            for other, other_net in self.slices[layer].get(k, ()):
                # a net's own shapes are joined by the path that reaches them
                if other_net == net and net is not None:
                    continue
                if gap(rect, other) < space:
                    return False
        return True

    def add(self, layer, rect, net):
        for k in self._span(rect, 0):
            self.slices[layer].setdefault(k, []).append((rect, net))


# placement

@dataclass
class Column:
    x: int
    kind: str            # "contact", "gate" or "space"
    strip: int = -1
    index: int = -1


def _chains(devices, names, side):
    """Every way to run a strip's devices so that neighbours share a contact, as the list of the
    contact nets from left to right. Only the first device can turn either way."""
    chain = [devices[name] for name in names]
    starts = sorted({chain[0].d, chain[0].s}, key=lambda net: (net not in SUPPLIES.values(), net))
    found = []
    for start in starts:
        nets = [start]
        for dev in chain:
            if nets[-1] not in (dev.d, dev.s):
                break
            nets.append(dev.s if nets[-1] == dev.d else dev.d)
        else:
            found.append(nets)
    if not found:
        raise LayoutError(f"{side} strip of {' '.join(names)} shares no net between neighbours")
    return found


def _stack_nets(cell, devices):
    """Nets that join two devices in series and nothing else. They take no contact."""
    count = {}
    gates = {d.g for d in devices.values()}
    for d in devices.values():
        for net in (d.d, d.s):
            count[net] = count.get(net, 0) + 1
    outside = gates | set(catalogue.ports(cell)) | set(SUPPLIES.values())
    return {net for net, n in count.items() if n == 2 and net not in outside}


def _orient(devices, strip, stacks):
    """PMOS and NMOS contact nets of a strip, the pair whose columns agree most often. A stack
    node, which takes no contact, is None."""
    def agree(pair):
        p, n = pair
        return sum(a == b or {a, b} <= set(SUPPLIES.values()) for a, b in zip(p, n))
    p_chains = _chains(devices, [g.p for g in strip.gates], "PMOS")
    n_chains = _chains(devices, [g.n for g in strip.gates], "NMOS")
    best = max(itertools.product(p_chains, n_chains), key=agree)
    return tuple([None if net in stacks else net for net in nets] for nets in best)


def _end_shifts(stick, s):
    """How far outward the joins at the left and right ends of strip s are drawn."""
    strip = stick.strips[s]
    left = 0 if "left" in strip.unshifted else EDGE_SHIFT if s == 0 else BREAK_SHIFT
    right = 0 if "right" in strip.unshifted else EDGE_SHIFT if s == len(stick.strips) - 1 else BREAK_SHIFT
    return left, right


def _halves(strip, i, left, right, shifts=(0, 0)):
    """Distance from gate i to the contacts on its left and right, given the (PMOS, NMOS) nets
    of those contacts and the outward shifts of the joins at the strip's two ends. A signal contact
    keeps room for the li1 that joins its two diffusions beside the gate's poly contact; a supply
    contact needs only the contact pitch, and a stack node with no contact only the room for the
    poly contacts of the two gates."""
    def half(nets, inside_pair, shift):
        if inside_pair:
            return JOG_HALF
        drawn = {net for net in nets if net is not None}
        if not drawn:
            return STACK_HALF
        return GATE_PITCH // 2 if drawn <= set(SUPPLIES.values()) else SIGNAL_HALF - shift
    last = len(strip.gates) - 1
    return (half(left, i - 1 in strip.jogs, shifts[0] if i == 0 else 0),
            half(right, i in strip.jogs, shifts[1] if i == last else 0))


def _half_length(device):
    """Half the drawn gate length in nm."""
    return round(device.l * 1000) // 2


def _grow(devices, gate):
    """How much farther a gate column stands from its neighbours than one of 0.15 um: half the
    extra length of its longer device, on each side."""
    return max(_half_length(devices[gate.p]), _half_length(devices[gate.n])) - 75


def _spans(strip, i, left, right, shifts, devices, gate):
    """Distance from gate i to the contacts on its left and right (_halves), with the extra length
    of its gate."""
    half_left, half_right = _halves(strip, i, left, right, shifts)
    grow = _grow(devices, gate)
    return half_left + grow, half_right + grow


def place(cell, stick, devices):
    columns = []
    gates = []
    x = 0
    stacks = _stack_nets(cell, devices)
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
        p_nets, n_nets = _orient(devices, strip, stacks)
        columns.append(Column(x, "contact", s, 0))
        for i, g in enumerate(strip.gates):
            left, right = _spans(strip, i, (p_nets[i], n_nets[i]), (p_nets[i + 1], n_nets[i + 1]),
                                 _end_shifts(stick, s), devices, g)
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
    group: str = ""             # the piece of poly that the contact lands on


@dataclass
class Terminal:
    net: str
    options: list


def _li_node(x, y):
    return box(x, y, 85, 85)


def _via_shapes(x, y):
    """The two ways to enclose an mcon in met1: wide and low, or narrow and tall."""
    base = [("li1", _li_node(x, y)), ("mcon", box(x, y, 85, 85))]
    return [base + [("met1", box(x, y, 145, 115))], base + [("met1", box(x, y, 115, 145))]]


def _spacing_layer(name):
    """The layer whose spacing rule a wiring shape meets: a poly contact's piece and the room kept
    for a pin via are named in front of and behind the layer."""
    layer = name.split("@")[0]
    return layer[5:] if layer.startswith("keep_") else layer


def _spaced(shapes):
    """The shapes of a wiring that the spacing rules see, by layer, each layer with its bounds."""
    layers = {}
    for name, rect in shapes:
        layer = _spacing_layer(name)
        if layer in SPACING:
            layers.setdefault(layer, []).append(rect)
    return {layer: ((min(r[0] for r in rects), min(r[1] for r in rects),
                     max(r[2] for r in rects), max(r[3] for r in rects)), rects)
            for layer, rects in layers.items()}


def _clash(a, b):
    """Whether two wirings of different nets come closer than a spacing rule."""
    for layer, (bounds, rects) in a.items():
        if layer not in b:
            continue
        space = SPACING[layer]
        other_bounds, others = b[layer]
        if gap(bounds, other_bounds) >= space:
            continue
        for r in rects:
            for o in others:
                if gap(r, o) < space:
                    return True
    return False


def _key(layer, net):
    """Whom a shape belongs to in the spacing test. Poly is owned by its piece, not its net,
    because two gates of one net are joined only through li1."""
    if layer.startswith("poly@"):
        return ("poly", layer[5:])
    return net


def _notched(shapes):
    """Whether one wiring breaks a spacing rule within itself: poly contacts on two pieces of poly
    too close, or its own met1 in the room kept for the block router's via onto its pin, which
    the LEF shows as an obstruction."""
    poly = [(layer, rect) for layer, rect in shapes if layer.startswith("poly@")]
    for (a, ra), (b, rb) in itertools.combinations(poly, 2):
        if a != b and gap(ra, rb) < SPACING["poly"]:
            return True
    for layer in ("met1", "mcon"):
        kept = [rect for name, rect in shapes if name == f"keep_{layer}"]
        drawn = [rect for name, rect in shapes if name == layer]
        if any(gap(k, d) < SPACING[layer] for k in kept for d in drawn):
            return True
    return False


def _peak(nets):
    """The column crossed by the most nets, and those nets. A net must cross every x between the
    rightmost of its terminals' leftmost contact choices and the leftmost of their rightmost ones,
    because li1 runs only up and down and poly only inside a gate pair."""
    spans = []
    for net, columns, gates in nets:
        lefts = list(columns) + [min(o.node[0] for o in t.options) for t in gates]
        rights = list(columns) + [max(o.node[0] for o in t.options) for t in gates]
        if lefts:
            spans.append((net, min(rights), max(lefts)))
    best = (0, [])
    for x in sorted({a for _, a, _ in spans} | {b for _, _, b in spans}):
        crossing = [net for net, a, b in spans if a <= x <= b and a < b]
        if len(crossing) > len(best[1]):
            best = (x, crossing)
    return best


def _consistent(remaining):
    """Drops every wiring of a net that clashes with all the wirings left to some other net,
    until none is dropped. A net left with none makes the channel unroutable."""
    domains = [list(options) for _, options in remaining]
    changed = True
    while changed:
        changed = False
        for i, j in itertools.permutations(range(len(domains)), 2):
            kept = [o for o in domains[i] if any(not _clash(o[2], other[2]) for other in domains[j])]
            if len(kept) < len(domains[i]):
                domains[i] = kept
                changed = True
            if not kept:
                return [(net, []) for net, _ in remaining]
    return [(net, domain) for (net, _), domain in zip(remaining, domains)]


class Channel:
    """Two-layer channel routing: li1 runs up and down the columns, met1 trunks run along the
    rows. A contact column that holds a net in both diffusions is joined on li1 from its NMOS to
    its PMOS contact; each gate contact, and each contact in one diffusion only, reaches its net's
    trunk by a li1 stub in its own column. Trunk rows, gate contact rows and pin landings are
    chosen by a search that tests every choice on the drawn shapes."""

    def __init__(self, board, width):
        self.board = board
        self.width = width
        self.wires = []
        self.access = {}
        self.joins = []
        self.tried = 0

    def _fits(self, shapes, net):
        for name, rect in shapes:
            layer = _spacing_layer(name)
            if layer not in SPACING:
                continue
            if not self.board.fits(layer, rect, _key(name, net)):
                return False
        return True

    def _commit(self, shapes, net):
        """Draws a chosen wiring. The search has already spaced it from the other nets' wirings,
        so the board keeps only the fixed shapes."""
        for layer, rect in shapes:
            layer = layer.split("@")[0]
            # room for the block router's via onto a pin is held free, never drawn
            if not layer.startswith("keep_"):
                self.wires.append((layer, rect, net))

    def _uncommit(self, net):
        self.wires = [w for w in self.wires if w[2] != net]
        self.access.pop(net, None)

    def route(self, terminals, pins):
        nets = []
        for net, items in terminals.items():
            contacts = {}
            for t in items:
                for o in t.options:
                    if not o.shapes:
                        contacts.setdefault(o.node[0], []).append(o)
            # a contact column of the net on both sides is joined on li1; a contact on one side
            # only reaches its trunk by a li1 stub, as a gate contact does
            columns = sorted(x for x, found in contacts.items() if len({o.node[1] for o in found}) == 2)
            gates = [Terminal(net, found) for x, found in sorted(contacts.items()) if x not in columns]
            gates += [t for t in items if t.options and t.options[0].shapes and not _is_access(t)]
            if not columns and not gates:
                continue
            for x in columns:
                join = ("li1", (x - 85, N_ROW - 85, x + 85, P_ROW + 85))
                if not self._fits([join], net):
                    raise LayoutError(f"{net}: li1 join of the contact column at {x} does not fit")
                self.board.add("li1", join[1], net)
                self.joins.append(("li1", join[1], net))
            nets.append((net, columns, gates))
        x, crossing = _peak(nets)
        if len(crossing) > len(ROWS):
            raise LayoutError(f"{len(crossing)} nets must cross x = {x} on met1 ({' '.join(crossing)}), "
                              f"and the channel has {len(ROWS)} rows")
        # the search takes the net with the fewest wirings first; among equals, pins go first,
        # so that the trunks leave room for their landings
        nets.sort(key=lambda item: (item[0] not in pins, -(len(item[1]) + len(item[2])), item[0]))
        # every wiring is tested once against the fixed shapes, then only against the wirings chosen
        remaining = []
        for net, columns, gates in nets:
            options = [(shapes, point, _spaced(shapes)) for shapes, point in self._options(net, columns, gates, net in pins)
                       if self._fits(shapes, net)]
            options = [o for o in options if not _notched(o[0])]
            remaining.append((net, options))
        remaining = _consistent(remaining)
        if not self._place(remaining):
            raise LayoutError(f"no channel assignment found after {self.tried} trials")
        self.wires += self.joins

    def _place(self, remaining):
        """Depth-first search over the nets, the one with the fewest wirings left first. Each choice
        strikes the wirings of the other nets that it clashes with, and is dropped at once when a net
        is left with none."""
        if not remaining:
            return True
        k = min(range(len(remaining)), key=lambda i: (len(remaining[i][1]), i))
        net, options = remaining[k]
        rest = remaining[:k] + remaining[k + 1:]
        for shapes, point, spaced in options:
            self.tried += 1
            if self.tried > CHANNEL_TRIALS:
                raise LayoutError(f"channel search gave up after {CHANNEL_TRIALS} trials at net {net}")
            narrowed = []
            for other, other_options in rest:
                kept = [o for o in other_options if not _clash(spaced, o[2])]
                if not kept:
                    break
                narrowed.append((other, kept))
            else:
                self._commit(shapes, net)
                if point:
                    self.access[net] = point
                if self._place(narrowed):
                    return True
                self._uncommit(net)
        return False

    def _options(self, net, columns, gates, pin):
        """Candidate wirings of a net, cheapest first. Each trunk row is a met1 run from the net's
        contact column to the gates that use that row; each gate reaches its row by a li1 stub."""
        pads = [[o for o in t.options if not o.shapes or o.shapes[0][1][2] - o.shapes[0][1][0] == 170]
                for t in gates]
        row_sets = [(r,) for r in ROWS]
        # two trunks are joined only through a contact column
        if columns:
            row_sets += [(a, b) for a, b in itertools.combinations(ROWS, 2)]
        if len(columns) + len(gates) <= 1:
            row_sets = [()]
        choices = []
        for rows in row_sets:
            for assign in itertools.product(rows or (None,), repeat=len(gates)):
                if rows and set(assign) != set(rows) and gates:
                    continue
                per_gate = []
                for options, row in zip(pads, assign):
                    if row is None:
                        per_gate.append(options)
                        continue
                    best = min(abs(o.node[1] - row) for o in options)
                    per_gate.append([o for o in options if abs(o.node[1] - row) == best])
                for combo in itertools.product(*per_gate):
                    for cost, shapes, point in self._wiring(net, columns, list(zip(combo, assign)), rows, pin):
                        # ties keep the order of generation, so that every run draws the same cell
                        choices.append((cost, len(choices), shapes, point))
        choices.sort(key=lambda c: (c[0], c[1]))
        for cost, _, shapes, point in choices:
            yield shapes, point

    def _via(self, x, row):
        """The wide via onto a trunk, or the narrow one where the wide one would come within half
        of m1.2 of a cell edge."""
        wide, narrow = _via_shapes(x, row)
        half = rule("m1.2") // 2
        return wide if half + 145 <= x <= self.width - half - 145 else narrow

    def _wiring(self, net, columns, gates, rows, pin):
        shapes = []
        cost = 0
        for option, row in gates:
            shapes += option.shapes + [(f"poly@{option.group}", rect) for rect in option.poly]
        for row in rows:
            xs = [x for x in columns] + [o.node[0] for o, r in gates if r == row]
            x0, x1 = min(xs), max(xs)
            shapes.append(("met1", (x0 - 70, row - 70, x1 + 70, row + 70)))
            cost += (x1 - x0) / 2400
            for x in columns:
                shapes += self._via(x, row)
                cost += 3
        for option, row in gates:
            if row is None:
                continue
            x, y = option.node
            shapes += self._via(x, row)
            cost += 3 + abs(y - row) / 240
            if y != row:
                shapes.append(("li1", (x - 85, min(y, row) - 85, x + 85, max(y, row) + 85)))
        if not pin:
            return [(cost, shapes, None)]
        points = [(x, None) for x in columns] + [(o.node[0], o) for o, _ in gates]
        trunk = [(row, 0, self.width) for row in rows]
        return [(cost + extra[0], shapes + extra[1], point)
                for point, extra in self._landings(net, points, trunk, shapes)]

    def _landings(self, net, points, trunk, shapes):
        """Router track crossings that the pin reaches by li1, along its column and then across."""
        found = []
        for x, option in points:
            for ax in range(ACCESS_X[0], self.width, ACCESS_X[1]):
                if abs(ax - x) > 700:
                    continue
                for j in range(1, HEIGHT // ACCESS_Y[1] - 1):
                    ay = ACCESS_Y[0] + j * ACCESS_Y[1]
                    extra = [("li1", (min(x, ax) - 85, ay - 85, max(x, ax) + 85, ay + 85)),
                             ("keep_met1", box(ax, ay, 145, 145)), ("keep_mcon", box(ax, ay, 85, 85))]
                    climb = 0
                    if option is not None:
                        y = option.node[1]
                        extra.append(("li1", (x - 85, min(y, ay) - 85, x + 85, max(y, ay) + 85)))
                        climb = abs(y - ay)
                    found.append(((ax, ay), ((abs(ax - x) + climb) / 240, extra)))
        return found


def _is_access(terminal):
    return any(layer.startswith("keep_") for layer, _ in terminal.options[0].shapes)


# geometry of devices and contacts

def _licons_n(width):
    top_diff = N_BOTTOM + width
    bottom = 345
    result = []
    if bottom + 170 + rule("licon.5a") <= top_diff:
        result.append(bottom)
    return result


def _licons_p(width):
    bottom_diff = P_TOP - width
    top = 2375
    result = []
    if top - 170 - rule("licon.5a") >= bottom_diff:
        result.append(top - 170)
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
    high = P_TOP - p_width - rule("licon.9+psdm.5a") - 85
    return low, high


def _poly_contact(x, y, wide):
    half_w = 85 + (rule("licon.8a") if wide else rule("licon.8"))
    half_h = 85 + (rule("licon.8") if wide else rule("licon.8a"))
    return box(x, y, half_w, half_h)


def _gate_options(x, rows, p_width, n_width, group):
    low, high = _gate_window(p_width, n_width)
    options = []
    if not any(low <= ROWS[ri] <= high for ri in rows):
        raise LayoutError(f"no contact row for the gate at x = {x} between its diffusions")
    for ri in rows:
        y = ROWS[ri]
        if not (low <= y <= high):
            continue
        for wide_poly in (True, False):
            for wide_li in (True, False):
                li = box(x, y, 85 + rule("li.5"), 85) if wide_li else box(x, y, 85, 85 + rule("li.5"))
                poly = _poly_contact(x, y, wide_poly)
                options.append(Option((x, y), [("li1", li), ("polylicon", box(x, y, 85, 85))], [poly], group))
    return options


def _jog_options(x, right_x, widths, right_widths, group):
    """Poly contacts of a jogged pair's net: in the high row at the left gate, or in the low row at the right
    gate. A left gate whose PMOS, or a neighbour's within reach, is wider than the high row allows keeps
    only the low contact at the right gate."""
    options = []
    for at, row, (p_width, n_width) in ((x, 3, widths), (right_x, 1, right_widths)):
        low, high = _gate_window(p_width, n_width)
        if low <= ROWS[row] <= high:
            options += [o for o in _gate_options(at, (row,), p_width, n_width, group) if o.poly[0][2] - o.poly[0][0] == 330]
    if not options:
        raise LayoutError(f"no contact row for the jog between the gates at x = {x} and {right_x}")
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
    span = columns[-1].x + 2 * margin
    width = -(-span // SITE) * SITE
    offset += (width - span) // 10 * 5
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
        shifts = _end_shifts(stick, s)
        for side, top in (("p", True), ("n", False)):
            for i, g, x, pl, pr, nl, nr in items:
                dev = devices[g.p if top else g.n]
                w = round(dev.w * 1000)
                half_left, half_right = _spans(strip, i, (pl, nl), (pr, nr), shifts, devices, g)
                gate_half = _half_length(dev)
                left = x - half_left
                right = x + half_right
                y0, y1 = (P_TOP - w, P_TOP) if top else (N_BOTTOM, N_BOTTOM + w)
                first = i == 0
                last = i == len(items) - 1
                x0 = left - 85 - rule("licon.5c") if first else left
                x1 = right + 85 + rule("licon.5c") if last else right
                # a device wider than its neighbour keeps its own diffusion past the gate
                x0 = min(x0, x - gate_half - rule("poly.7"))
                x1 = max(x1, x + gate_half + rule("poly.7"))
                drawn.append(("diff", (x0, y0, x1, y1), None))
                # contacts on both sides, the right one only at the end of the strip
                for cx, net in ((left, pl if top else nl),) + (((right, pr if top else nr),) if last else ()):
                    supply = net == SUPPLIES[dev.kind]
                    # neighbours of unequal width may share a contact, where the diffusion steps,
                    # clear of both gates, with the licon inside the narrower one; a stack node
                    # has no contact and keeps one width
                    if not first and cx == left and net is None:
                        other = items[i - 1][1]
                        w_other = round(devices[other.p if top else other.n].w * 1000)
                        if w_other != w:
                            raise LayoutError(f"{dev.name} and its neighbour differ in width at a stack node")
                    if net is None:
                        continue
                    for layer, rect in _contact_shapes(cx, w, side, supply):
                        drawn.append((layer, rect, net))
                        if layer == "li1":
                            board.add("li1", rect, net)
                    if not supply:
                        # the routing of a contact that ends the strip attaches to its shifted join
                        node = cx - shifts[0] if first and cx == left else cx + shifts[1] if last and cx == right else cx
                        row = 0 if side == "n" else len(ROWS) - 1
                        terminals.setdefault(net, []).append(
                            Terminal(net, [Option((node, ROWS[row]), [])]))

        # gates, each piece of poly under its own name
        for i, g, x, pl, pr, nl, nr in items:
            p_dev, n_dev = devices[g.p], devices[g.n]
            # the widths of the diffusions within reach of this gate's poly contacts: its own, and a
            # neighbour's where that diffusion, which runs to the shared contact or past its gate by
            # poly.7, comes closer to the poly licon than licon.9 with psdm.5a (PMOS) or licon.14 (NMOS)
            wp, wn = round(p_dev.w * 1000), round(n_dev.w * 1000)
            half_left, half_right = _spans(strip, i, (pl, nl), (pr, nr), shifts, devices, g)
            for k, contact in ((i - 1, x - half_left), (i + 1, x + half_right)):
                if not 0 <= k < len(items):
                    continue
                other, other_x = items[k][1], items[k][2]
                for name, reach in ((other.p, rule("licon.9+psdm.5a")), (other.n, rule("licon.14"))):
                    neighbour = devices[name]
                    edge = other_x + (1 if k < i else -1) * (_half_length(neighbour) + rule("poly.7"))
                    edge = max(edge, contact) if k < i else min(edge, contact)
                    if abs(x - edge) - 85 < reach:
                        if name == other.p:
                            wp = max(wp, round(neighbour.w * 1000))
                        else:
                            wn = max(wn, round(neighbour.w * 1000))
            jog_left = i in strip.jogs
            jog_right = i - 1 in strip.jogs
            hp, hn = _half_length(p_dev), _half_length(n_dev)
            if not g.split:
                if p_dev.g != n_dev.g:
                    raise LayoutError(f"{g.p} and {g.n} share a gate column but not a gate net")
                # each device's gate at its own length, which runs poly.8 past its diffusion before
                # the two meet in the channel
                middle = (N_BOTTOM + P_TOP) // 2
                p_end = min(middle, P_TOP - round(p_dev.w * 1000) - rule("poly.8"))
                n_end = max(middle, N_BOTTOM + round(n_dev.w * 1000) + rule("poly.8"))
                poly_rects.append(((x - hp, p_end, x + hp, P_TOP + rule("poly.8")), p_dev.g, f"{x}"))
                poly_rects.append(((x - hn, N_BOTTOM - rule("poly.8"), x + hn, n_end), p_dev.g, f"{x}"))
                terminals.setdefault(p_dev.g, []).append(
                    Terminal(p_dev.g, _gate_options(x, (1, 2, 3), wp, wn, f"{x}")))
                continue
            # split gate: PMOS half from above, NMOS half from below
            p_bottom = JOG_HIGH - 75 if jog_left else HIGH - 85 - rule("licon.8")
            n_top = JOG_LOW + 75 if jog_right else LOW + 85 + rule("licon.8")
            n_group = f"{items[i - 1][2]}p" if jog_right else f"{x}n"
            poly_rects.append(((x - hp, p_bottom, x + hp, P_TOP + rule("poly.8")), p_dev.g, f"{x}p"))
            poly_rects.append(((x - hn, N_BOTTOM - rule("poly.8"), x + hn, n_top), n_dev.g, n_group))
            if jog_left:
                right_x = items[i + 1][2]
                right_n = devices[items[i + 1][1].n]
                if right_n.g != p_dev.g:
                    raise LayoutError(f"jog from {g.p} to {right_n.name} joins two nets")
                # the jog steps down halfway, on the 5 nm grid, so that it clears the NMOS poly contact
                # on its left and the PMOS poly contact on its right
                middle = (x + right_x) // 10 * 5
                poly_rects.append(((x - 75, JOG_HIGH - 75, middle + 75, JOG_HIGH + 75), p_dev.g, f"{x}p"))
                poly_rects.append(((middle - 75, JOG_LOW - 75, right_x + 75, JOG_LOW + 75), p_dev.g, f"{x}p"))
                right_p = devices[items[i + 1][1].p]
                right_widths = (round(right_p.w * 1000), max(wn, round(right_n.w * 1000)))
                jog = _jog_options(x, right_x, (wp, wn), right_widths, f"{x}p")
                # poly under the jog's own contact is filled down to the jog, leaving no notch
                for o in jog:
                    pad = o.poly[0]
                    if o.node[0] == x:
                        o.poly.append((pad[0], JOG_HIGH - 75, pad[2], pad[1]))
                    else:
                        o.poly.append((pad[0], pad[3], pad[2], JOG_LOW + 75))
                terminals.setdefault(p_dev.g, []).append(Terminal(p_dev.g, jog))
            else:
                if not jog_right:
                    terminals.setdefault(p_dev.g, []).append(Terminal(p_dev.g, _gate_options(x, (3,), wp, 0, f"{x}p")))
            if jog_right:
                terminals.setdefault(p_dev.g, []).append(Terminal(p_dev.g, [
                    o for o in _gate_options(x, (3,), wp, wn, f"{x}p") if o.poly[0][2] - o.poly[0][0] == 330]))
                terminals.setdefault(n_dev.g, [])
            else:
                terminals.setdefault(n_dev.g, []).append(Terminal(n_dev.g, [
                    o for o in _gate_options(x, (1,), 0, wn, f"{x}n") if o.poly[0][2] - o.poly[0][0] == 330]))
    for rect, net, group in poly_rects:
        board.add("poly", rect, ("poly", group))

    # route
    pins = {net for net in catalogue.ports(cell) if net in PINS}
    router = Channel(board, width)
    router.route(terminals, pins)
    return _finish(cell, devices, width, drawn, router, poly_rects)


PINS = {"CLK": ("INPUT", "CLOCK"), "D": ("INPUT", "SIGNAL"), "RESET_B": ("INPUT", "SIGNAL"),
        "SET_B": ("INPUT", "SIGNAL"), "Q": ("OUTPUT", "SIGNAL")}


def npc_rects(poly_licons, width):
    """npc over every poly licon, and across the full width only in the band where the kit's cells
    reach their edge with npc, so that a neighbour's band merges with ours and its npc elsewhere
    stays clear of ours."""
    grow = rule("licon.npc")
    hull = (min(r[0] for r in poly_licons) - grow, min(r[1] for r in poly_licons) - grow,
            max(r[2] for r in poly_licons) + grow, max(r[3] for r in poly_licons) + grow)
    return [(0, NPC_BAND[0], width, NPC_BAND[1]), hull]


def npc_off_band(polygons, width):
    """The parts of npc (polygons in um) within half of npc.2 of either cell edge, outside the band."""
    half = rule("npc.2") / 2000
    top, right = 2 * HEIGHT / 1000, width / 1000
    low, high = NPC_BAND[0] / 1000, NPC_BAND[1] / 1000
    strips = [gdstk.rectangle((-1, -1), (half, top)), gdstk.rectangle((right - half, -1), (right + 1, top))]
    near = gdstk.boolean(polygons, strips, "and", precision=1e-4)
    band = gdstk.rectangle((-2, low), (right + 2, high))
    return [p for p in gdstk.boolean(near, band, "not", precision=1e-4) if p.area() > 0]


def _merge(rects):
    polygons = [gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000)) for r in rects]
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def _area(polygon):
    return round(polygon.area() * 1e6)


def _finish(cell, devices, width, drawn, router, poly_rects):
    shapes = {}

    def put(layer, rect, net=None):
        shapes.setdefault(layer, []).append((rect, net))

    for layer, rect, net in drawn:
        put(layer, rect, net)
    for layer, rect, net in router.wires:
        put(layer, rect, net)
    for rect, net, _ in poly_rects:
        put("poly", rect, net)

    # pins and their router access
    pins = {}
    labels = []
    ports = catalogue.ports(cell)
    for net in ports:
        if net in PINS:
            labels.append(("li1_label", router.access[net], net))
    for net in ports:
        if net in PINS:
            pins[net] = [("li1", rect) for rect, n in shapes["li1"] if n == net]
            if not pins[net]:
                raise LayoutError(f"pin {net} has no li1")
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
    if poly_licons:
        npc = _merge(npc_rects(poly_licons, width))
        off = npc_off_band(npc, width)
        if off:
            raise LayoutError(f"npc at {off[0].bounding_box()} lies within half of npc.2 of the cell edge outside the band")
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
                raise LayoutError(f"li1 piece of {_area(small[0])} nm2 at {small[0].bounding_box()} is under li.6")
        if layer == "met1":
            small = [p for p in merged if _area(p) < rule("m1.6") * AREA_SCALE // 1000]
            if small:
                raise LayoutError(f"met1 piece of {_area(small[0])} nm2 at {small[0].bounding_box()} is under m1.6")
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
