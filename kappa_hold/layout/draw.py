"""Drawing of a solved cell: the row template, the solver's shapes, pins and labels, and the GDS."""

import gdstk

from .. import catalogue
from ..rules import AREA_SCALE, rule
from .template import (ACCESS_X, HEIGHT, HVTP, INTERNAL_LABELS, LAYERS, NPC_BAND, NSDM, NWELL, PINS, PSDM,
                       RAIL_LI, RAIL_M1, SITE, CellLayout, LayoutError, box)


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


LAYER_OF = {"ndiff": "diff", "pdiff": "diff", "polylicon": "polylicon"}


def draw(cell, devices, solved):
    width = solved.width
    shapes = {}

    def put(layer, rect, net=None):
        shapes.setdefault(layer, []).append((rect, net))

    for layer, rect, net in solved.shapes:
        put(LAYER_OF.get(layer, layer), rect, net)
    for y, net in ((0, "VGND"), (HEIGHT, "VPWR")):
        for k in range(width // SITE):
            put("mcon", box(ACCESS_X[0] + k * SITE, y, 85, 85), net)

    # pins and their router access
    pins = {}
    labels = []
    ports = catalogue.ports(cell)
    for net in ports:
        if net in PINS:
            if net not in solved.landings:
                raise LayoutError(f"pin {net} has no landing")
            labels.append(("li1_label", solved.landings[net], net))
            pins[net] = [("li1", rect) for rect, n in shapes.get("li1", []) if n == net]
            if not pins[net]:
                raise LayoutError(f"pin {net} has no li1")
    pins["VGND"] = [("met1", (0, -RAIL_M1, width, RAIL_M1))]
    pins["VPWR"] = [("met1", (0, HEIGHT - RAIL_M1, width, HEIGHT + RAIL_M1))]
    pins["VPB"] = [("nwell", (-190, NWELL[0], width + 190, NWELL[1]))]
    pins["VNB"] = [("pwell", (0, -RAIL_LI, width, RAIL_LI))]
    labels += [("met1_label", (ACCESS_X[0], 0), "VGND"), ("met1_label", (ACCESS_X[0], HEIGHT), "VPWR"),
               ("nwell_label", (ACCESS_X[0], HEIGHT), "VPB"), ("pwell_label", (ACCESS_X[0], 0), "VNB")]

    # internal nets named for the benches, on their largest li1
    for net in INTERNAL_LABELS:
        rects = [rect for rect, n in shapes.get("li1", []) if n == net]
        if not rects:
            raise LayoutError(f"internal net {net} has no li1 to label")
        r = max(rects, key=lambda r: ((r[2] - r[0]) * (r[3] - r[1]), r))
        labels.append(("li1_label", ((r[0] + r[2]) // 2 // 5 * 5, (r[1] + r[3]) // 2 // 5 * 5), net))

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

    um = {layer: [tuple(v / 1000 for v in r) for r, _ in shapes.get(layer, [])] for layer in ("li1", "met1")}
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
