"""The CP-SAT model of a cell: the x of every column on the 5 nm grid, the pad of every piece of
poly, and the li1 and met1 of every net, with each rule of the rule table as an exclusion between
candidate shapes that holds only where the placement brings them closer than the rule."""

import math
from dataclasses import dataclass, field

import gdstk
from ortools.sat.python import cp_model

from ..rules import rule
from .place import LICON
from .template import (ACCESS_X, CONTACT_ROWS, HEIGHT, JOG_HIGH, JOG_LOW, N_BOTTOM, P_TOP, PINS, RAIL_LI, RAIL_M1,
                       ROWS, SITE, SUPPLIES, LayoutError)

GRID = 5
SEED = 1
DETERMINISTIC_LIMIT = 5.0
FAR = 10 ** 6
# no rule reaches past this many nm, shape extents included
FAR_ENOUGH = 800

# junction leakage per um of a diffusion region at ss, from the fit of the leakage sweep (Leakage,
# section First figure): pfet_01v8_hvt 0.0292 pA per um2 and 1.086 pA per um, nfet_01v8 3.012 pA per um2
# and 0.638 pA per um, with both long edges of a region counted
JUNCTION = {"pfet": (0.0292, 1.086), "nfet": (3.012, 0.638)}

VIA_LI = (85, 85)
VIA_M1 = (145, 115)     # wide and low, which keeps m1.2 to a trunk on the next row
TRUNK = 70
PAD_POLY = {"wide": (LICON + rule("licon.8a"), LICON + rule("licon.8")),
            "tall": (LICON + rule("licon.8"), LICON + rule("licon.8a"))}
PAD_LI = {"tall": (LICON, LICON + rule("li.5")), "wide": (LICON + rule("li.5"), LICON)}
# the met1 of the block router's stacked L1M1_PR and M1M2_PR vias onto a pin, in either turn
KEEP_M1 = (160, 145)
REACH = 2
# offsets of the li1 join of a contact column from the column
JOIN_SHIFTS = (0, -125, 125)
WALL = 1000
# the wire term: cost per nm of li1 and met1 and per via, and the weight of the clock nets, which
# switch every cycle
LI1_COST, MET1_COST, VIA_COST = 2, 1, 600
CLOCKS = ("CLK", "clkb", "clkp")
CLOCK_WEIGHT = 10
# layers whose shapes of one owner can leave a notch between them
NOTCHED = ("poly", "li1", "met1")
# vias stand only over columns; pin landings also between them
VIA_BETWEEN = False


def _spacing():
    """Spacing in nm between two layers of the model, under the rule table's names."""
    return {
        ("li1", "li1"): rule("li.3"),
        ("met1", "met1"): rule("m1.2"),
        ("mcon", "mcon"): rule("ct.2"),
        ("poly", "poly"): rule("poly.2"),
        ("polylicon", "ndiff"): rule("licon.14"),
        ("polylicon", "pdiff"): rule("licon.9+psdm.5a"),
        ("polywire", "ndiff"): rule("poly.4"),
        ("polywire", "pdiff"): rule("poly.4"),
        ("polylicon", "licon"): rule("licon.2"),
        ("licon", "poly"): rule("licon.11"),
        ("polylicon", "polylicon"): rule("licon.2"),
        ("keep_met1", "met1"): rule("m1.2"),
        ("keep_mcon", "mcon"): rule("ct.2"),
    }


@dataclass
class Shape:
    layer: str
    owner: str
    a: int          # slot of the left edge
    da: int
    b: int          # slot of the right edge
    db: int
    y0: int
    y1: int
    net: str = None
    lits: list = field(default_factory=list)
    fixed: bool = False
    lit: object = None
    pad: bool = False   # the met1 of a via, which stands out of its trunk


@dataclass
class Solved:
    status: str
    width: int
    xs: list = None
    shapes: list = None
    landings: dict = None
    deterministic_time: float = 0.0
    counts: dict = None
    regions: list = None
    junction: int = None
    wire: int = None


class Model:
    def __init__(self, placement, width, pins, limit=DETERMINISTIC_LIMIT):
        self.placement = placement
        self.width = width
        self.pins = [net for net in pins if net in PINS]
        self.limit = limit
        self.m = cp_model.CpModel()
        self.shapes = {}
        self.n = len(placement.columns)
        self.wires = []     # (lit, slot, slot, fixed length in nm, net, per nm, per piece)
        self.landings = {}

    # slots: 0 is the left edge, column i is slot 2 i + 1, the slot between columns i and i + 1 is
    # 2 i + 2, where a via or a pin landing may stand, and 2 n is the right edge
    def slot(self, column):
        return 2 * column + 1

    @staticmethod
    def half_slot(half):
        return half + 1

    def _bounds(self):
        slots = self.right + 1
        forward = {i: [] for i in range(slots)}
        for i, j, least in self.gaps:
            forward[i].append((j, least))
        self.lo = []
        for i in range(slots):
            dist = [-FAR] * slots
            dist[i] = 0
            for k in range(i, slots):
                if dist[k] == -FAR:
                    continue
                for j, least in forward[k]:
                    if j > k:
                        dist[j] = max(dist[j], dist[k] + least)
            self.lo.append(dist)

    def low(self, i, j):
        """Least X[j] - X[i]."""
        if i == j:
            return 0
        if i < j:
            return self.lo[i][j] if self.lo[i][j] > -FAR else 0
        return -FAR

    def high(self, i, j):
        """Greatest X[j] - X[i]."""
        if i == j:
            return 0
        if i > j:
            return -self.low(j, i)
        return FAR

    def add(self, layer, owner, a, da, b, db, y0, y1, lit=None, net=None):
        if lit is False:
            return None
        if lit is True:
            lit = None
        key = (layer, owner, a, da, b, db, y0, y1)
        shape = self.shapes.get(key)
        if shape is None:
            shape = self.shapes[key] = Shape(layer, owner, a, da, b, db, y0, y1, net)
        if lit is None:
            shape.fixed = True
        else:
            shape.lits.append(lit)
        return shape

    def add_box(self, layer, owner, slot, x0, y0, x1, y1, lit=None, net=None):
        return self.add(layer, owner, slot, x0, slot, x1, y0, y1, lit, net)

    def build(self):
        p = self.placement
        m = self.m
        n = self.n
        self.right = 2 * n
        units = self.width // GRID
        self.x = [m.NewConstant(0)] + [m.NewIntVar(0, units, f"x{i}") for i in range(self.right - 1)] + [m.NewConstant(units)]

        self.gaps = [(self.slot(i), self.slot(j), least) for i, j, least in p.gaps]
        half = rule("difftap.3") // 2
        for i, offset, side in p.edges:
            if side == "left":
                self.gaps.append((0, self.slot(i), half - offset))
            else:
                self.gaps.append((self.slot(i), self.right, offset + half))
        for i in range(self.right):
            self.gaps.append((i, i + 1, 0))
        for i, j, least in self.gaps:
            m.Add(self.x[j] - self.x[i] >= -(-least // GRID))
        self._bounds()
        if self.lo[0][self.right] > self.width:
            return False

        self._template()
        self._devices()
        self._routing()
        self._spacing_constraints()
        self._objective()
        return True

    def _template(self):
        right = self.right
        for y, net in ((0, "VGND"), (HEIGHT, "VPWR")):
            self.add("li1", net, 0, 0, right, 0, y - RAIL_LI, y + RAIL_LI, net=net)
            self.add("met1", net, 0, 0, right, 0, y - RAIL_M1, y + RAIL_M1, net=net)
        # walls past the cell edges, which keep li1 and met1 half their spacing inside the cell
        # between the rails
        for layer, space, rail in (("li1", rule("li.3"), RAIL_LI), ("met1", rule("m1.2"), RAIL_M1)):
            low, high = rail + space, HEIGHT - rail - space
            self.add(layer, "wall", 0, -WALL, 0, -space // 2, low, high)
            self.add(layer, "wall", right, space // 2, right, WALL, low, high)

    def _devices(self):
        p = self.placement
        for a, b, da, db, y0, y1, kind in p.diffusions:
            self.add(kind, "diff", self.slot(a), da, self.slot(b), db, y0, y1)
        for c, half, y0, y1, piece in p.poly:
            self.add("poly", piece, self.slot(c), -half, self.slot(c), half, y0, y1)
        for left, middle, right, piece in p.jogs:
            l, c, r = self.slot(left), self.slot(middle), self.slot(right)
            for layer in ("poly", "polywire"):
                self.add(layer, piece, l, -75, c, 75, JOG_HIGH - 75, JOG_HIGH + 75)
                self.add(layer, piece, c, -75, c, 75, JOG_LOW - 75, JOG_HIGH + 75)
                self.add(layer, piece, c, -75, r, 75, JOG_LOW - 75, JOG_LOW + 75)
        # diffusion contacts, and the li1 that takes a supply contact to its rail
        for column in p.columns:
            if column.kind != "contact":
                continue
            s = self.slot(column.index)
            for side, net in zip("pn", column.nets):
                if net is None:
                    continue
                licon_y = self._licon(side, min(self._widths(column.index, side)))
                self.add_box("licon", f"licon{s}{side}", s, -LICON, licon_y, LICON, licon_y + 2 * LICON)
                low, high = licon_y - rule("li.5"), licon_y + 2 * LICON + rule("li.5")
                row = CONTACT_ROWS[side]
                if net in SUPPLIES.values():
                    low, high = (-RAIL_LI, max(high, row + LICON)) if side == "n" else (min(low, row - LICON), HEIGHT + RAIL_LI)
                else:
                    low, high = min(low, row - LICON), max(high, row + LICON)
                self.add_box("li1", net if net in SUPPLIES.values() else f"{net}@{column.index}", s, -LICON, low, LICON, high, net=net)

    def _widths(self, c, side):
        columns = self.placement.columns
        k = 0 if side == "p" else 1
        return [round(columns[g].devices[k].w * 1000) for g in (c - 1, c + 1)
                if 0 <= g < len(columns) and columns[g].kind == "gate" and columns[g].strip == columns[c].strip]

    @staticmethod
    def _licon(side, device_width):
        if side == "n":
            y = 345
            if y + 2 * LICON + rule("licon.5a") > N_BOTTOM + device_width:
                raise LayoutError(f"NMOS diffusion of {device_width} nm takes no contact")
            return y
        y = 2205
        if y - rule("licon.5a") < P_TOP - device_width:
            raise LayoutError(f"PMOS diffusion of {device_width} nm takes no contact")
        return y

    def _routing(self):
        p = self.placement
        m = self.m
        by_net = {}
        for t in p.terminals:
            by_net.setdefault(t.net, []).append(t)
        self.counts = {"terminals": len(p.terminals), "nets": len(by_net)}
        self.pad_choice = {}
        self.joins = {}
        for net in sorted(by_net):
            terminals = by_net[net]
            self._net(net, terminals)

    def _net(self, net, terminals):
        m = self.m
        elements = {}       # (terminal index, column) -> list of (y, lit): base heights and attachments
        attach = {}         # (terminal index, column, row) -> lit
        routed = len(terminals) > 1
        for ti, t in enumerate(terminals):
            if t.side == "poly":
                choices = []
                for pad in t.pads:
                    s = self.slot(pad.column)
                    for poly_form, li_form in (("wide", "tall"), ("tall", "tall"), ("wide", "wide"), ("tall", "wide")):
                        lit = m.NewBoolVar(f"pad_{net}_{ti}_{pad.column}_{pad.y}_{poly_form}_{li_form}")
                        choices.append((pad, poly_form, li_form, lit))
                        hx, hy = PAD_POLY[poly_form]
                        for layer in ("poly", "polywire"):
                            self.add_box(layer, t.piece, s, -hx, pad.y - hy, hx, pad.y + hy, lit)
                        if pad.stem:
                            half = self._gate_half(pad.column)
                            self.add_box("poly", t.piece, s, -half, min(pad.stem), half, max(pad.stem), lit)
                        self.add_box("polylicon", f"pl{s}_{pad.y}", s, -LICON, pad.y - LICON, LICON, pad.y + LICON, lit)
                        lx, ly = PAD_LI[li_form]
                        self.add_box("li1", f"{net}@{pad.column}", s, -lx, pad.y - ly, lx, pad.y + ly, lit, net=net)
                        elements.setdefault((ti, pad.column), []).append((pad.y, lit))
                m.AddExactlyOne([c[3] for c in choices])
                self.pad_choice[(net, ti)] = choices
                columns = sorted({pad.column for pad in t.pads})
                for column in columns:
                    at_column = [c[3] for c in choices if c[0].column == column]
                    if routed:
                        for row in ROWS:
                            lit = m.NewBoolVar(f"att_{net}_{ti}_{column}_{row}")
                            attach[(ti, column, row)] = lit
                            m.AddBoolOr(at_column).OnlyEnforceIf(lit)
            else:
                row = CONTACT_ROWS[t.side]
                elements.setdefault((ti, t.column), []).append((row, None))
                if routed:
                    for r in ROWS:
                        attach[(ti, t.column, r)] = m.NewBoolVar(f"att_{net}_{ti}_{t.column}_{r}")

        # a contact column with the net in both diffusions may join them on li1
        joins = {}
        by_column = {}
        for ti, t in enumerate(terminals):
            if t.side in ("p", "n"):
                by_column.setdefault(t.column, {})[t.side] = ti
        for column, sides in sorted(by_column.items()):
            if len(sides) == 2:
                # the join may stand off its column, so that a poly contact beside it keeps li.3
                lit = m.NewBoolVar(f"join_{net}_{column}")
                s = self.slot(column)
                shifted = {}
                for shift in JOIN_SHIFTS:
                    shifted[shift] = m.NewBoolVar(f"join_{net}_{column}_{shift}")
                    self.add_box("li1", f"{net}@{column}", s, shift - LICON, CONTACT_ROWS["n"] - LICON, shift + LICON,
                                 CONTACT_ROWS["p"] + LICON, shifted[shift], net=net)
                m.Add(sum(shifted.values()) == lit)
                joins[column] = (sides["n"], sides["p"], lit, shifted)
        self.joins[net] = joins

        # li1 along each terminal's column, between the lowest and highest of its pad and attachments
        for (ti, column), base in sorted(elements.items(), key=lambda item: item[0]):
            if not routed:
                continue
            items = list(base) + [(row, attach[(ti, column, row)]) for row in ROWS if (ti, column, row) in attach]
            levels = sorted({y for y, _ in items})
            s = self.slot(column)
            for lower, upper in zip(levels, levels[1:]):
                below = [lit for y, lit in items if y <= lower]
                above = [lit for y, lit in items if y >= upper]
                segment = self._and(self._or(below), self._or(above))
                if segment is False:
                    continue
                self.wires.append((segment, None, None, upper - lower, net, LI1_COST, 0))
                self.add_box("li1", f"{net}@{column}", s, -LICON, lower - LICON, LICON, upper + LICON,
                             None if segment is True else segment, net=net)

        # each attachment lands on a via in its own column or, by li1 along the row, in a column
        # within REACH on either side
        hops = {}
        for (ti, column, row), lit in attach.items():
            choices = []
            for other in self._near(column, VIA_BETWEEN):
                hop = m.NewBoolVar(f"hop_{net}_{ti}_{column}_{other}_{row}")
                hops[(ti, column, other, row)] = hop
                choices.append(hop)
                a, b = sorted((self.slot(column), self.half_slot(other)))
                if a != b:
                    self.wires.append((hop, a, b, 0, net, LI1_COST, 0))
                self.add("li1", f"{net}@{column}", a, -VIA_LI[0], b, VIA_LI[0], row - VIA_LI[1], row + VIA_LI[1], hop, net=net)
            m.Add(sum(choices) == lit)

        # vias and met1 trunks
        if routed:
            self._trunks(net, terminals, hops, joins)
        self._landing(net, terminals, joins)

    def _near(self, column, between=True):
        """The columns within REACH of a column, and where between is true the places between
        them, as half steps."""
        step = 1 if between else 2
        return range(max(0, 2 * (column - REACH)), min(2 * self.n - 1, 2 * (column + REACH) + 1), step)

    def _gate_half(self, column):
        devices = self.placement.columns[column].devices
        return max(round(d.l * 1000) // 2 for d in devices)

    def _or(self, lits):
        if any(lit is None for lit in lits):
            return True
        if not lits:
            return False
        if len(lits) == 1:
            return lits[0]
        out = self.m.NewBoolVar("")
        self.m.AddMaxEquality(out, lits)
        return out

    def _and(self, a, b):
        if a is False or b is False:
            return False
        if a is True:
            return b
        if b is True:
            return a
        out = self.m.NewBoolVar("")
        self.m.AddMinEquality(out, [a, b])
        return out

    def _trunks(self, net, terminals, hops, joins):
        m = self.m
        attach = {}
        for (ti, column, other, row), lit in hops.items():
            attach.setdefault((ti, column, row), []).append(lit)
        columns = sorted({other for _, _, other, _ in hops})
        landing = {}
        for (ti, column, other, row), lit in hops.items():
            landing.setdefault((other, row), []).append(lit)
        at = {}
        for column in columns:
            for row in ROWS:
                via = self._or(landing.get((column, row), []))
                at[(column, row)] = via
                s = self.half_slot(column)
                self.add_box("mcon", f"mcon{s}_{row}", s, -LICON, row - LICON, LICON, row + LICON, via, net=net)
                pad = self.add_box("met1", f"{net}#{row}", s, -VIA_M1[0], row - VIA_M1[1], VIA_M1[0], row + VIA_M1[1], via, net=net)
                if pad is not None:
                    pad.pad = True
                self.wires.append((via, None, None, 0, net, 0, VIA_COST))
        for row in ROWS:
            lits = [at[(c, row)] for c in columns]
            used = self._or(lits)
            # a trunk joins at least two vias, so that its met1 meets m1.6
            m.Add(sum(lits) >= 2).OnlyEnforceIf(used)
            prefix, suffix = [], []
            current = None
            for lit in lits:
                current = lit if current is None else self._or([current, lit])
                prefix.append(current)
            current = None
            for lit in reversed(lits):
                current = lit if current is None else self._or([current, lit])
                suffix.append(current)
            suffix.reverse()
            for k in range(len(columns) - 1):
                segment = self._and(prefix[k], suffix[k + 1])
                self.add("met1", f"{net}#{row}", self.half_slot(columns[k]), 0, self.half_slot(columns[k + 1]), 0, row - TRUNK, row + TRUNK,
                         segment, net=net)
                self.wires.append((segment, self.half_slot(columns[k]), self.half_slot(columns[k + 1]), 0, net, MET1_COST, 0))

        # each net is one tree: a flow from its first terminal to each of the others over the
        # attachments, the rows and the li1 joins
        count = len(terminals)
        inflow = {("t", ti): [] for ti in range(count)}
        inflow.update({("r", row): [] for row in ROWS})
        outflow = {key: [] for key in inflow}

        def edge(u, v, lit):
            for a, b in ((u, v), (v, u)):
                f = m.NewIntVar(0, count - 1, "")
                m.Add(f <= (count - 1) * lit)
                outflow[a].append(f)
                inflow[b].append(f)

        for (ti, column, row), lits in attach.items():
            edge(("t", ti), ("r", row), self._or(lits))
        for column, (tn, tp, lit, _) in joins.items():
            edge(("t", tn), ("t", tp), lit)
        for key in inflow:
            balance = sum(inflow[key]) - sum(outflow[key])
            if key == ("t", 0):
                m.Add(balance == -(count - 1))
            elif key[0] == "t":
                m.Add(balance == 1)
            else:
                m.Add(balance == 0)

    def _landing(self, net, terminals, joins):
        """The block router reaches a pin by a via on a track crossing over the pin's li1, which
        the cell keeps free of its own mcon and met1."""
        if net not in self.pins:
            return
        m = self.m
        options = []
        for ti, t in enumerate(terminals):
            if t.side == "poly":
                for pad, _, li_form, lit in self.pad_choice[(net, ti)]:
                    reach = PAD_LI[li_form][1] - LICON
                    for row in ROWS:
                        if abs(row - pad.y) <= reach:
                            options.append((pad.column, row, lit, 0))
            else:
                join = joins.get(t.column)
                for row in ROWS:
                    if row == CONTACT_ROWS[t.side]:
                        options.append((t.column, row, None, 0))
                    elif join is not None and join[1 if t.side == "p" else 0] == ti:
                        for shift, lit in join[3].items():
                            options.append((t.column, row, lit, shift))
        needs = {}
        for column, row, need, shift in options:
            needs.setdefault((column, row, shift), []).append(need)
        chosen = []
        for (column, row, shift), need in sorted(needs.items()):
            # the landing may stand over the pin's li1, or over a column within REACH or a place
            # between, joined to the pin's li1 by li1 on its row
            for target in self._near(column):
                own = target == 2 * column
                offset = shift if own else 0
                lit = m.NewBoolVar(f"land_{net}_{column}_{target}_{row}_{shift}")
                if None not in need:
                    m.AddBoolOr(need).OnlyEnforceIf(lit)
                s = self.half_slot(target)
                site = m.NewIntVar(0, self.width // SITE, "")
                m.Add(self.x[s] * GRID + offset == ACCESS_X[0] + ACCESS_X[1] * site).OnlyEnforceIf(lit)
                if not own:
                    c = self.slot(column)
                    if s > c:
                        self.add("li1", f"{net}@{column}", c, shift - LICON, s, LICON, row - LICON, row + LICON, lit, net=net)
                    else:
                        self.add("li1", f"{net}@{column}", s, -LICON, c, shift + LICON, row - LICON, row + LICON, lit, net=net)
                self.add_box("keep_met1", f"keep{net}", s, offset - KEEP_M1[0], row - KEEP_M1[1], offset + KEEP_M1[0],
                             row + KEEP_M1[1], lit)
                self.add_box("keep_mcon", f"keep{net}", s, offset - LICON, row - LICON, offset + LICON, row + LICON, lit)
                chosen.append((target, row, lit, offset))
        if not chosen:
            raise LayoutError(f"pin {net} has no place for the block router's via")
        m.AddExactlyOne([lit for _, _, lit, _ in chosen])
        self.landings[net] = chosen

    def _literal(self, shape):
        if shape.fixed:
            return None
        if len(shape.lits) == 1:
            return shape.lits[0]
        out = self.m.NewBoolVar("")
        self.m.AddMaxEquality(out, shape.lits)
        return out

    def _spacing_constraints(self):
        for shape in self.shapes.values():
            shape.lit = self._literal(shape)
        self.owned = {}
        for shape in self.shapes.values():
            if shape.layer in NOTCHED:
                self.owned.setdefault((shape.layer, shape.owner), []).append(shape)
        # shapes filed under every slot that they span, and the slots beyond which no rule reaches
        buckets = {}
        for shape in self.shapes.values():
            for k in range(shape.a, shape.b + 1):
                buckets.setdefault((shape.layer, k), []).append(shape)
        slots = self.right + 1
        reach = [next((j for j in range(i, slots) if self.low(i, j) >= FAR_ENOUGH), slots - 1) for i in range(slots)]
        back = [next((j for j in range(i, -1, -1) if self.low(j, i) >= FAR_ENOUGH), 0) for i in range(slots)]
        self.distances = {}
        pairs = 0
        order = {id(shape): k for k, shape in enumerate(self.shapes.values())}
        for (first, second), distance in _spacing().items():
            for s in self.shapes.values():
                if s.layer != first:
                    continue
                seen = set()
                for k in range(back[s.a], reach[s.b] + 1):
                    for t in buckets.get((second, k), ()):
                        key = id(t)
                        if key in seen or (first == second and order[key] <= order[id(s)]):
                            continue
                        seen.add(key)
                        if self._pair(s, t, distance):
                            pairs += 1
        self.counts["exclusions"] = pairs

    def _apart(self, left, right, units):
        """A literal that holds X[right] - X[left] at least units apart where it is true."""
        key = (left, right, units)
        lit = self.distances.get(key)
        if lit is None:
            lit = self.distances[key] = self.m.NewBoolVar("")
            self.m.Add(self.x[right] - self.x[left] >= units).OnlyEnforceIf(lit)
        return lit

    def _pair(self, s, t, distance):
        """Keeps two candidate shapes of different owners apart by the rule, where the placement can
        bring them closer; an owner's shapes are joined by construction."""
        gy = max(t.y0 - s.y1, s.y0 - t.y1)
        if gy >= distance:
            return False
        fills = []
        # two via pads on one trunk closer than m1.2 leave a notch above and below the trunk
        if s.owner == t.owner and not (s.pad and t.pad):
            fills = self._notch(s, t, gy, distance)
            if fills is None:
                return False
        h = distance if gy <= 0 else math.ceil(math.sqrt(distance ** 2 - gy ** 2) / GRID) * GRID
        options = []
        for left, right, need in ((s.b, t.a, h + s.db - t.da), (t.b, s.a, h + t.db - s.da)):
            units = -(-need // GRID)
            if self.low(left, right) >= units * GRID:
                return False
            if self.high(left, right) >= units * GRID:
                options.append((left, right, units))
        lits = [lit for lit in (s.lit, t.lit) if lit is not None]
        if not options and not fills:
            if not lits:
                raise LayoutError(f"fixed shapes {s.layer} of {s.owner} and {t.layer} of {t.owner} break their spacing")
            self.m.AddBoolOr([lit.Not() for lit in lits])
            return True
        apart = [self._apart(*option) for option in options]
        self.m.AddBoolOr([lit.Not() for lit in lits] + apart + fills)
        return True

    def _notch(self, s, t, gy, distance):
        """For two shapes of one owner, one above the other within the rule, the literals of the
        shapes of that owner that fill the gap across one of them; None where no notch can form or
        a fixed shape fills it."""
        if s.layer not in NOTCHED or not 0 < gy < distance or (s.lit is None and t.lit is None):
            return None
        low, high = min(s.y1, t.y1), max(s.y0, t.y0)
        fills = []
        for one in (s, t):
            if one.a != one.b:
                continue
            for fill in self.owned.get((one.layer, one.owner), ()):
                if fill.a == one.a and fill.b == one.a and fill.da <= one.da and fill.db >= one.db \
                        and fill.y0 <= low and fill.y1 >= high:
                    if fill.lit is None:
                        return None
                    fills.append(fill.lit)
        return fills

    def _objective(self):
        terms = []
        for net, kind, width, i, j, offset in self.placement.regions:
            per_area, per_edge = JUNCTION[kind]
            weight = round(100 * (per_area * width / 1000 + 2 * per_edge))
            terms.append(weight * (self.x[self.slot(j)] - self.x[self.slot(i)]))
        self.junction = sum(terms)
        wire = []
        for lit, a, b, length, net, per_nm, per_piece in self.wires:
            if isinstance(lit, bool):
                continue
            weight = CLOCK_WEIGHT if net in CLOCKS else 1
            if a is not None:
                span = self.m.NewIntVar(0, self.width // GRID, "")
                self.m.Add(span >= self.x[b] - self.x[a]).OnlyEnforceIf(lit)
                wire.append(weight * per_nm * GRID * span)
            if length or per_piece:
                wire.append(weight * (per_nm * length + per_piece) * lit)
        self.wire = sum(wire)
        # the least placement as the first guess
        for slot in range(1, self.right):
            self.m.AddHint(self.x[slot], -(-self.lo[0][slot] // GRID))

    def _solver(self, limit, core=True):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit
        # the linear relaxation slows each step more than it guides this model, and the core
        # search proves the junction term far sooner than the default search improves it
        solver.parameters.linearization_level = 0
        solver.parameters.optimize_with_core = core
        if not core:
            solver.parameters.stop_after_first_solution = True
        return solver

    def _hint(self, response):
        self.m.ClearHints()
        for index, value in enumerate(response.solution):
            self.m.Proto().solution_hint.vars.append(index)
            self.m.Proto().solution_hint.values.append(value)

    def solve(self):
        """A first layout by the default search, then the least sum of the junction and wire terms
        from it, then with the placement held, the least wire. Each step has the deterministic
        limit."""
        self.m.Minimize(self.junction + self.wire)
        first = self._solver(self.limit, core=False)
        status = first.StatusName(first.Solve(self.m))
        spent = first.ResponseProto().deterministic_time
        result = Solved(status, self.width, counts=dict(self.counts))
        result.counts.update(booleans=len(self.m.Proto().variables), constraints=len(self.m.Proto().constraints))
        if status in ("OPTIMAL", "FEASIBLE"):
            solver = first
            self._hint(first.ResponseProto())
            better = self._solver(self.limit)
            found = better.StatusName(better.Solve(self.m))
            spent += better.ResponseProto().deterministic_time
            if found in ("OPTIMAL", "FEASIBLE"):
                solver, status = better, found
        result.status = status
        result.deterministic_time = spent
        if status not in ("OPTIMAL", "FEASIBLE"):
            return result
        result.junction = solver.Value(self.junction)
        self._hint(solver.ResponseProto())
        # the placement held, which holds the junction term, while the routing is solved again
        for x in self.x[1:-1]:
            self.m.Add(x == solver.Value(x))
        self.m.Minimize(self.wire)
        second = self._solver(self.limit)
        found = second.StatusName(second.Solve(self.m))
        if found in ("OPTIMAL", "FEASIBLE"):
            solver = second
        result.deterministic_time += second.ResponseProto().deterministic_time
        result.wire = round(solver.Value(self.wire))
        xs = [solver.Value(x) * GRID for x in self.x]
        result.xs = xs
        drawn = []
        for shape in self.shapes.values():
            if shape.layer in ("polywire", "keep_met1", "keep_mcon") or shape.owner == "wall":
                continue
            if shape.lit is not None and not solver.BooleanValue(shape.lit):
                continue
            drawn.append((shape.layer, (xs[shape.a] + shape.da, shape.y0, xs[shape.b] + shape.db, shape.y1), shape.net))
        result.shapes = drawn
        result.landings = {}
        for net, chosen in self.landings.items():
            for column, row, lit, shift in chosen:
                if solver.BooleanValue(lit):
                    result.landings[net] = (xs[self.half_slot(column)] + shift, row)
        result.regions = self.nodes(xs, drawn)
        return result

    def nodes(self, xs, drawn):
        """The drawn diffusion of each contacted node between the gates beside it, as (net, kind,
        area in um2, perimeter in um with the gate edges), from the solved shapes."""
        columns = self.placement.columns
        merged = {layer: gdstk.boolean([gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000))
                                        for name, r, _ in drawn if name == layer], [], "or", precision=1e-4)
                  for layer in ("pdiff", "ndiff")}
        found = []
        for column in columns:
            if column.kind != "contact":
                continue
            x = xs[self.slot(column.index)]
            for side, (net, kind, layer, band) in enumerate(zip(column.nets, ("pfet", "nfet"), ("pdiff", "ndiff"),
                                                               ((1305, HEIGHT), (0, 1305)))):
                if net is None or net in SUPPLIES.values():
                    continue
                low, high = x - FAR, x + FAR
                for g, sign in ((column.index - 1, -1), (column.index + 1, 1)):
                    if 0 <= g < len(columns) and columns[g].kind == "gate" and columns[g].strip == column.strip:
                        edge = xs[self.slot(g)] - sign * (round(columns[g].devices[side].l * 1000) // 2)
                        low, high = (edge, high) if sign < 0 else (low, edge)
                window = gdstk.rectangle((low / 1000, band[0] / 1000), (high / 1000, band[1] / 1000))
                pieces = [p for p in gdstk.boolean(merged[layer], window, "and", precision=1e-4) if _touches(p, x / 1000)]
                area = sum(p.area() for p in pieces)
                perimeter = sum(p.perimeter() for p in pieces)
                found.append((net, kind, round(area, 6), round(perimeter, 6)))
        return found


def _touches(polygon, x):
    (x0, _), (x1, _) = polygon.bounding_box()
    return x0 <= x <= x1


def solve(placement, width, pins, limit=DETERMINISTIC_LIMIT):
    model = Model(placement, width, pins, limit)
    if not model.build():
        return Solved("INFEASIBLE", width, counts={"reason": "the least placement is wider"})
    return model.solve()
