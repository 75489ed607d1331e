"""Placement of a stick's columns: the order of every gate and diffusion contact along the row,
the least distance between neighbours that the rules allow, and the terminals that the model
routes. Coordinates are integers in nm."""

import itertools
from dataclasses import dataclass, field

from .. import catalogue
from ..rules import rule
from .template import JOG_HIGH, JOG_LOW, N_BOTTOM, P_TOP, ROWS, SUPPLIES, LayoutError

LICON = rule("licon.1") // 2
# diffusion past the centre of the contact that ends a strip
END = LICON + rule("licon.5c")


@dataclass
class Column:
    index: int
    kind: str                   # "contact" or "gate"
    strip: int
    position: int               # contact k or gate k of its strip
    nets: tuple = (None, None)  # (PMOS, NMOS) nets of a contact; None where there is no contact
    gate: object = None         # the stick's Gate of a gate column
    devices: tuple = ()         # (PMOS, NMOS) devices of a gate column
    jog: str = ""               # "left" or "right" in a jogged pair


@dataclass
class Terminal:
    """Where a net can be reached: a contact in one diffusion, or a piece of poly with its choice
    of pad positions."""
    net: str
    column: int
    side: str                   # "p" or "n" for a contact, "poly" for a pad
    pads: list = field(default_factory=list)
    piece: str = ""


@dataclass
class Pad:
    column: int
    y: int
    stem: tuple = None          # (y0, y1) of the poly that joins the pad to its gate


@dataclass
class Placement:
    columns: list
    gaps: list                  # (i, j, least X[j] - X[i])
    edges: list                 # (i, offset, side): X[i] + offset keeps difftap.3 / 2 from the edge
    terminals: list
    poly: list                  # (i, half, y0, y1, piece): fixed gate poly
    jogs: list                  # (left gate, contact, right gate, piece)
    diffusions: list            # (i, j, offset_i, offset_j, y0, y1, kind): diffusion of one device
    regions: list               # (net, kind, width, i, j, offset): diffusion between X[i] and X[j] less offset
    devices: dict


def half_length(device):
    return round(device.l * 1000) // 2


def width(device):
    return round(device.w * 1000)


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


def stack_nets(cell, devices):
    """Nets that join two devices in series and nothing else. They take no contact."""
    count = {}
    gates = {d.g for d in devices.values()}
    for d in devices.values():
        for net in (d.d, d.s):
            count[net] = count.get(net, 0) + 1
    outside = gates | set(catalogue.ports(cell)) | set(SUPPLIES.values())
    return {net for net, n in count.items() if n == 2 and net not in outside}


def orient(devices, strip, stacks):
    """PMOS and NMOS contact nets of a strip, the pair whose columns agree most often. A stack
    node, which takes no contact, is None."""
    def agree(pair):
        p, n = pair
        return sum(a == b or {a, b} <= set(SUPPLIES.values()) for a, b in zip(p, n))
    p_chains = _chains(devices, [g.p for g in strip.gates], "PMOS")
    n_chains = _chains(devices, [g.n for g in strip.gates], "NMOS")
    best = max(itertools.product(p_chains, n_chains), key=agree)
    return tuple([None if net in stacks else net for net in nets] for nets in best)


def window(p_width, n_width):
    """Lowest and highest centre of a poly licon between the two diffusions of a column."""
    low = N_BOTTOM + n_width + rule("licon.14") + LICON
    high = P_TOP - p_width - rule("licon.9+psdm.5a") - LICON
    return low, high


def _pad_heights(low, high):
    """Pad centres tried on a piece of poly: the routing rows within its reach and its two ends,
    on the 5 nm grid."""
    low, high = -(-low // 5) * 5, high // 5 * 5
    if low > high:
        return []
    return sorted({low, high} | {y for y in ROWS if low <= y <= high})


def place(cell, stick, devices):
    columns, gaps, edges, terminals, poly, jogs, diffusions, regions = [], [], [], [], [], [], [], []
    stacks = stack_nets(cell, devices)
    for s, strip in enumerate(stick.strips):
        for g in strip.gates:
            for name in (g.p, g.n):
                if name not in devices:
                    raise LayoutError(f"stick names {name}, which the netlist of {cell.name} lacks")
    used = {name for strip in stick.strips for g in strip.gates for name in (g.p, g.n)}
    missing = set(devices) - used
    if missing:
        raise LayoutError(f"stick of {cell.name} leaves out {sorted(missing)}")

    previous_end = None
    for s, strip in enumerate(stick.strips):
        p_nets, n_nets = orient(devices, strip, stacks)
        first = len(columns)
        for k in range(len(strip.gates) + 1):
            columns.append(Column(len(columns), "contact", s, k, (p_nets[k], n_nets[k])))
            if k < len(strip.gates):
                g = strip.gates[k]
                jog = "left" if k in strip.jogs else "right" if k - 1 in strip.jogs else ""
                columns.append(Column(len(columns), "gate", s, k, gate=g, devices=(devices[g.p], devices[g.n]), jog=jog))
        last = len(columns) - 1

        # contact to gate at licon.11 on the sides that have a contact, gate to gate at poly.2
        for c in range(first, last):
            a, b = columns[c], columns[c + 1]
            contact, gate = (a, b) if a.kind == "contact" else (b, a)
            least = 0
            for side, net in enumerate(contact.nets):
                half = half_length(gate.devices[side])
                least = max(least, half + rule("licon.11") + LICON if net is not None else half + rule("poly.2") // 2)
            gaps.append((c, c + 1, least))

        # a wider diffusion runs poly.7 past its gate and keeps poly.4 from the next gate
        for c in range(first + 1, last - 1, 2):
            left, right = columns[c], columns[c + 2]
            for side in (0, 1):
                dl, dr = left.devices[side], right.devices[side]
                if width(dl) != width(dr):
                    wide, narrow = (dl, dr) if width(dl) > width(dr) else (dr, dl)
                    gaps.append((c, c + 2, half_length(wide) + rule("poly.7") + rule("poly.4") + half_length(narrow)))

        # strip ends: the diffusion reaches past the end contact, or poly.7 past the end gate
        starts = [(first, -END), (first + 1, None)]
        ends = [(last, END), (last - 1, None)]
        for i, offset in starts + ends:
            if offset is None:
                column = columns[i]
                reach = max(half_length(d) for d in column.devices) + rule("poly.7")
                offset = -reach if i == first + 1 else reach
            if i in (first, first + 1):
                if previous_end is None:
                    edges.append((i, offset, "left"))
                else:
                    for j, other in previous_end:
                        gaps.append((j, i, other - offset + rule("difftap.3")))
        ends = [(i, (END if offset is not None else max(half_length(d) for d in columns[i].devices) + rule("poly.7")))
                for i, offset in ends]
        previous_end = ends

        # diffusion of each device, from contact to contact and poly.7 past its gate
        for c in range(first + 1, last, 2):
            column = columns[c]
            for side, kind in enumerate(("pdiff", "ndiff")):
                dev = column.devices[side]
                y0, y1 = (P_TOP - width(dev), P_TOP) if side == 0 else (N_BOTTOM, N_BOTTOM + width(dev))
                reach = half_length(dev) + rule("poly.7")
                left = -END if c - 1 == first else 0
                right = END if c + 1 == last else 0
                diffusions.append((c - 1, c + 1, left, right, y0, y1, kind))
                diffusions.append((c, c, -reach, reach, y0, y1, kind))

        # diffusion regions of every contacted node, for the objective and the report
        for c in range(first, last + 1, 2):
            column = columns[c]
            for side, kind in enumerate(("pfet", "nfet")):
                net = column.nets[side]
                if net is None or net in SUPPLIES.values():
                    continue
                gates = [g for g in (c - 1, c + 1) if first <= g <= last]
                w = max(width(columns[g].devices[side]) for g in gates)
                if len(gates) == 2:
                    lengths = sum(half_length(columns[g].devices[side]) for g in gates)
                    regions.append((net, kind, w, c - 1, c + 1, lengths))
                else:
                    g = gates[0]
                    h = half_length(columns[g].devices[side])
                    if g > c:
                        regions.append((net, kind, w, c, g, h - END))
                    else:
                        regions.append((net, kind, w, g, c, h - END))

        # contacts: each diffusion contact of a signal is a terminal
        for c in range(first, last + 1, 2):
            for side, net in zip("pn", columns[c].nets):
                if net is not None and net not in SUPPLIES.values():
                    terminals.append(Terminal(net, c, side))

        # gates: fixed poly over the diffusions, and the pads that each piece may take
        for c in range(first + 1, last, 2):
            column = columns[c]
            g = column.gate
            p_dev, n_dev = column.devices
            hp, hn = half_length(p_dev), half_length(n_dev)
            low, high = window(width(p_dev), width(n_dev))
            p_stem = P_TOP - width(p_dev) - rule("poly.8")
            n_stem = N_BOTTOM + width(n_dev) + rule("poly.8")
            if not g.split:
                if p_dev.g != n_dev.g:
                    raise LayoutError(f"{g.p} and {g.n} share a gate column but not a gate net")
                # each device's gate at its own length, and the longer one across the channel, so
                # that a pad on it makes no notch
                piece = f"g{c}"
                poly.append((c, hp, p_stem, P_TOP + rule("poly.8"), piece))
                poly.append((c, hn, N_BOTTOM - rule("poly.8"), n_stem, piece))
                poly.append((c, max(hp, hn), n_stem, p_stem, piece))
                pads = [Pad(c, y) for y in _pad_heights(low, high)]
                if not pads:
                    raise LayoutError(f"no room for a poly contact on the gate at column {c}")
                terminals.append(Terminal(p_dev.g, c, "poly", pads, piece))
                continue
            # split gate: PMOS half from above, NMOS half from below
            p_piece = f"g{c}p"
            n_piece = f"g{c - 2}p" if column.jog == "right" else f"g{c}n"
            poly.append((c, hp, p_stem, P_TOP + rule("poly.8"), p_piece))
            poly.append((c, hn, N_BOTTOM - rule("poly.8"), n_stem, n_piece))
            if column.jog == "left":
                right = columns[c + 2]
                if right.devices[1].g != p_dev.g:
                    raise LayoutError(f"jog from {g.p} to {right.devices[1].name} joins two nets")
                jogs.append((c, c + 1, c + 2, p_piece))
                # the left half reaches down to the jog, the right NMOS half up to it
                poly.append((c, hp, JOG_HIGH - 75, p_stem, p_piece))
                poly.append((c + 2, half_length(right.devices[1]), N_BOTTOM + width(right.devices[1]) + rule("poly.8"),
                             JOG_LOW + 75, p_piece))
                r_low, _ = window(width(right.devices[0]), width(right.devices[1]))
                pads = [Pad(c, y) for y in _pad_heights(JOG_HIGH, high)]
                pads += [Pad(c + 2, y) for y in _pad_heights(r_low, JOG_LOW)]
                if not pads:
                    raise LayoutError(f"no room for a poly contact on the jog between columns {c} and {c + 2}")
                terminals.append(Terminal(p_dev.g, c, "poly", pads, p_piece))
            elif column.jog != "right":
                pads = [Pad(c, y, (y, p_stem)) for y in _pad_heights(low, high)]
                terminals.append(Terminal(p_dev.g, c, "poly", pads, p_piece))
            else:
                pads = [Pad(c, y, (y, p_stem)) for y in _pad_heights(JOG_HIGH, high)]
                terminals.append(Terminal(p_dev.g, c, "poly", pads, p_piece))
            if column.jog != "right":
                top = JOG_LOW if column.jog == "left" else high
                pads = [Pad(c, y, (n_stem, y)) for y in _pad_heights(low, top)]
                terminals.append(Terminal(n_dev.g, c, "poly", pads, n_piece))
            for t in terminals[-2:]:
                if t.side == "poly" and not t.pads:
                    raise LayoutError(f"no room for a poly contact on piece {t.piece} of {t.net}")
    edges.append((len(columns) - 1, END, "right"))
    last_gate = columns[-2]
    edges.append((len(columns) - 2, max(half_length(d) for d in last_gate.devices) + rule("poly.7"), "right"))
    return Placement(columns, gaps, edges, terminals, poly, jogs, diffusions, regions, devices)
