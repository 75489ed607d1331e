"""LEF abstract of a cell layout, in the form of the sky130_fd_sc_hd LEF."""

import math
import re
from pathlib import Path

SITE = "unithd"
SITE_WIDTH_NM = 460
HEIGHT_NM = 2720
GRID_NM = 5

DIRECTIONS = ("INPUT", "INOUT", "OUTPUT")
USES = ("SIGNAL", "CLOCK", "POWER", "GROUND")
SIGNAL_LAYER = "li1"
OBS_LAYERS = ("li1", "met1")
SUPPLIES = {
    "VGND": ("met1", "GROUND"),
    "VNB": ("pwell", "GROUND"),
    "VPB": ("nwell", "POWER"),
    "VPWR": ("met1", "POWER"),
}
ABUTMENT = ("VGND", "VPWR")
ANTENNA = {"ANTENNAGATEAREA": "INPUT", "ANTENNADIFFAREA": "OUTPUT"}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class LayoutError(ValueError):
    pass


def _nm(value, what):
    try:
        scaled = float(value) * 1000.0
    except (TypeError, ValueError):
        raise LayoutError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(scaled):
        raise LayoutError(f"{what}: {value!r} is not a finite number")
    nm = round(scaled)
    if abs(scaled - nm) > 1e-6 or nm % GRID_NM:
        raise LayoutError(f"{what}: {value} um is off the {GRID_NM} nm grid")
    return nm


def _rect(rect, what):
    try:
        x0, y0, x1, y1 = rect
    except (TypeError, ValueError):
        raise LayoutError(f"{what}: {rect!r} is not (x0, y0, x1, y1)") from None
    x0, y0, x1, y1 = (_nm(v, what) for v in (x0, y0, x1, y1))
    if x0 >= x1 or y0 >= y1:
        raise LayoutError(f"{what}: {rect!r} has no area or is not ordered low to high")
    return x0, y0, x1, y1


def _layer(layer, what):
    if not isinstance(layer, str) or not layer.strip():
        raise LayoutError(f"{what}: the layer has no name")
    return layer


def _inside(inner, outer):
    return (outer[0] <= inner[0] and outer[1] <= inner[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def _um(nm):
    return f"{nm / 1000:.3f}"


def _rect_line(rect, indent):
    return indent + "RECT " + " ".join(_um(v) for v in rect) + " ;"


def _cell_size(layout):
    width = _nm(layout.width, f"{layout.name} width")
    height = _nm(layout.height, f"{layout.name} height")
    if width <= 0 or width % SITE_WIDTH_NM:
        raise LayoutError(
            f"{layout.name}: width {layout.width} um is not a whole number of "
            f"{SITE_WIDTH_NM / 1000} um sites"
        )
    if height != HEIGHT_NM:
        raise LayoutError(f"{layout.name}: height {layout.height} um is not {HEIGHT_NM / 1000} um")
    return width, height


def _pins(layout):
    ports = set(layout.pins)
    for table in ("directions", "uses"):
        keys = set(getattr(layout, table))
        if keys != ports:
            raise LayoutError(
                f"{layout.name}: {table} name {sorted(keys ^ ports)} "
                f"but pins name {sorted(ports)}"
            )
    missing = [name for name in SUPPLIES if name not in ports]
    if missing:
        raise LayoutError(f"{layout.name}: no pin for {', '.join(missing)}")

    pins = {}
    for port, shapes in layout.pins.items():
        what = f"{layout.name} pin {port}"
        if not isinstance(port, str) or not NAME.match(port):
            raise LayoutError(f"{what}: not a legal pin name")
        direction = layout.directions[port]
        use = layout.uses[port]
        if direction not in DIRECTIONS:
            raise LayoutError(f"{what}: direction {direction!r} is not one of {DIRECTIONS}")
        if use not in USES:
            raise LayoutError(f"{what}: use {use!r} is not one of {USES}")
        if port in SUPPLIES:
            layer, supply_use = SUPPLIES[port]
            if direction != "INOUT" or use != supply_use:
                raise LayoutError(f"{what}: must be INOUT {supply_use}, not {direction} {use}")
        else:
            layer = SIGNAL_LAYER
            if direction == "INOUT" or use not in ("SIGNAL", "CLOCK"):
                raise LayoutError(f"{what}: a signal pin cannot be {direction} {use}")
        if not shapes:
            raise LayoutError(f"{what}: no shapes")

        rects = []
        for entry in shapes:
            try:
                shape_layer, rect = entry
            except (TypeError, ValueError):
                raise LayoutError(f"{what}: {entry!r} is not (layer, rect)") from None
            shape_layer = _layer(shape_layer, what)
            if shape_layer != layer:
                raise LayoutError(f"{what}: shape on {shape_layer}, the pin belongs on {layer}")
            rects.append((layer, _rect(rect, what)))
        pins[port] = rects
    return pins


def _antenna(layout):
    result = {}
    for port, entry in (getattr(layout, "antenna", None) or {}).items():
        what = f"{layout.name} antenna of {port}"
        if port not in layout.pins:
            raise LayoutError(f"{what}: no such pin")
        try:
            kind, area = entry
            area = float(area)
        except (TypeError, ValueError):
            raise LayoutError(f"{what}: {entry!r} is not (kind, area)") from None
        if kind not in ANTENNA:
            raise LayoutError(f"{what}: kind {kind!r} is not one of {tuple(ANTENNA)}")
        if layout.directions[port] != ANTENNA[kind]:
            raise LayoutError(f"{what}: {kind} belongs to an {ANTENNA[kind]} pin")
        if not math.isfinite(area) or area <= 0:
            raise LayoutError(f"{what}: area {area} is not positive")
        result[port] = (kind, area)
    return result


def _obstructions(layout, pins):
    pin_rects = {}
    for rects in pins.values():
        for layer, rect in rects:
            pin_rects.setdefault(layer, []).append(rect)

    obs = {}
    for layer, rects in layout.shapes.items():
        layer = _layer(layer, f"{layout.name} shapes")
        if layer not in OBS_LAYERS:
            continue
        for rect in rects:
            rect = _rect(rect, f"{layout.name} {layer} shape")
            if any(_inside(rect, pin) for pin in pin_rects.get(layer, ())):
                continue
            obs.setdefault(layer, []).append(rect)
    return obs


def _order(layout):
    rank = {direction: i for i, direction in enumerate(DIRECTIONS)}
    return sorted(layout.pins, key=lambda port: (rank[layout.directions[port]], port))


def text(layout):
    name = layout.name
    if not isinstance(name, str) or not NAME.match(name):
        raise LayoutError(f"{name!r} is not a legal macro name")
    width, height = _cell_size(layout)
    pins = _pins(layout)
    antenna = _antenna(layout)
    obs = _obstructions(layout, pins)

    lines = [
        f"# Generated by kappa_hold.views.lef from the layout of {name}; do not edit.",
        "VERSION 5.7 ;",
        '  BUSBITCHARS "[]" ;',
        '  DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {SITE} ;",
    ]

    for port in _order(layout):
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {layout.directions[port]} ;",
            f"    USE {layout.uses[port]} ;",
        ]
        if port in antenna:
            kind, area = antenna[port]
            lines.append(f"    {kind} {area:.6f} ;")
        if port in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        current = None
        for layer, rect in pins[port]:
            if layer != current:
                lines.append(f"      LAYER {layer} ;")
                current = layer
            lines.append(_rect_line(rect, "        "))
        lines += ["    END", f"  END {port}"]

    if obs:
        lines.append("  OBS")
        for layer in OBS_LAYERS:
            if layer in obs:
                lines.append(f"      LAYER {layer} ;")
                lines += [_rect_line(rect, "        ") for rect in obs[layer]]
        lines.append("  END")

    lines += [f"END {name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(layout, path):
    body = text(layout)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path
