"""Command line: python -m kappa_hold.edges > doc/kit_edges.rst"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import catalogue, layout
from .rules import rule

KIT = "sky130_fd_sc_hd"
DEFAULTS = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fill_1")
NAMED = ("sky130_fd_sc_hd__conb_1",)
MOST_NEIGHBOURS = 9
ALL_CELLS = len(catalogue.CELLS)

KIT_LAYERS = {name: layout.LAYERS[name] for name in ("npc", "poly", "licon", "li1", "diff", "mcon", "met1")}
KIT_LAYERS["tap"] = (65, 44)
SPACING = {"poly": "poly.2", "licon": "licon.2", "li1": "li.3", "diff": "difftap.3", "tap": "difftap.3",
           "mcon": "ct.2", "met1": "m1.2"}
# half-heights of the supply rails, over which li1, mcon and met1 run full width
RAILS = {"li1": layout.RAIL_LI, "mcon": layout.RAIL_LI, "met1": layout.RAIL_M1}
BELOW, ABOVE, APART = "npc at the edge below the band", "npc at the edge above the band", "npc apart from the edge within npc.2"


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    kind: str
    site: str
    width: int
    height: int


def macros(text):
    """The macros of a LEF file, with sizes in nm."""
    found = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        name, body = match.groups()
        kind = re.search(r"^\s*CLASS\s+([^;]+);", body, re.MULTILINE)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.MULTILINE)
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.MULTILINE)
        if not kind or not size:
            raise EdgeError(f"macro {name} has no CLASS or SIZE")
        found[name] = Macro(name, " ".join(kind.group(1).split()), site.group(1) if site else "",
                            round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000))
    if not found:
        raise EdgeError("no MACRO in the LEF")
    return found


def row_cells(found):
    """Core cells on the unithd site at the row height."""
    return sorted((m for m in found.values()
                   if m.kind.split()[0] == "CORE" and m.site == "unithd" and m.height == layout.HEIGHT),
                  key=lambda m: m.name)


def _rect(x0, y0, x1, y1):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000))


def forms(shapes, width):
    """The forms that a cell of the given width in nm shows at either edge. shapes maps a layer of
    KIT_LAYERS to polygons in um.

    A shape on a layer other than npc shows a form where it comes within half of its spacing rule of
    the edge, outside the rails, because the kh_lp cells keep half the rule there. npc shows a form
    where it reaches within half of npc.2 of the edge outside the band, or where a piece of it that
    does not reach the edge stands within npc.2 of it, because the kh_lp cells reach the edge with npc
    in the band."""
    found = set()
    tall = (-layout.HEIGHT, 2 * layout.HEIGHT)
    for layer, polygons in shapes.items():
        if layer not in KIT_LAYERS:
            raise EdgeError(f"unknown layer {layer}")
        if not polygons:
            continue
        if layer == "npc":
            merged = gdstk.boolean(polygons, [], "or", precision=1e-4)
            middle = sum(layout.NPC_BAND) / 2000
            for piece in layout.npc_off_band(merged, width):
                (_, bottom), (_, top) = piece.bounding_box()
                found.add(BELOW if bottom + top < 2 * middle else ABOVE)
            for polygon in merged:
                (left, _), (right, _) = polygon.bounding_box()
                if 0 < round(left * 1000) < rule("npc.2") or 0 < width - round(right * 1000) < rule("npc.2"):
                    found.add(APART)
            continue
        half = rule(SPACING[layer]) / 2
        rails = []
        if layer in RAILS:
            rails = [_rect(-width, -RAILS[layer], 2 * width, RAILS[layer]),
                     _rect(-width, layout.HEIGHT - RAILS[layer], 2 * width, layout.HEIGHT + RAILS[layer])]
        strips = [_rect(-width, tall[0], half, tall[1]), _rect(width - half, tall[0], 2 * width, tall[1])]
        near = gdstk.boolean(polygons, strips, "and", precision=1e-4)
        if rails:
            near = gdstk.boolean(near, rails, "not", precision=1e-4)
        if any(piece.area() > 0 for piece in near):
            found.add(f"{layer} within half of {SPACING[layer]} of the edge")
    return found


def choose(cell_forms, sites, fixed):
    """The neighbours: the fixed ones, then the cell that shows the most forms not yet shown, the
    narrower first and then by name, until every form is shown or the list is full. Returns the list
    and the forms left out."""
    for name in fixed:
        if name not in cell_forms:
            raise EdgeError(f"neighbour {name} is not a row cell of the kit")
    chosen = list(fixed)
    shown = set().union(*(cell_forms[name] for name in fixed))
    wanted = set().union(*cell_forms.values())
    while wanted - shown and len(chosen) < MOST_NEIGHBOURS:
        name = min(cell_forms, key=lambda n: (-len(cell_forms[n] - shown), sites[n], n))
        chosen.append(name)
        shown |= cell_forms[name]
    return chosen, sorted(wanted - shown)


def junctions(cells, neighbours):
    """Side-by-side junctions in every flip: two cells meet at four, a cell meets itself at three,
    and each neighbour meets each cell at four."""
    return 4 * cells * (cells - 1) // 2 + 3 * cells + 4 * cells * neighbours


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EdgeError("PDK_ROOT is not set, so the kit's LEF and GDS cannot be found")
    ref = Path(root) / "sky130A" / "libs.ref" / KIT
    return ref / "lef" / f"{KIT}.lef", ref / "gds" / f"{KIT}.gds"


def survey(lef, gds):
    """Each row cell's forms and width in sites."""
    lef, gds = Path(lef), Path(gds)
    for path in (lef, gds):
        if not path.is_file():
            raise EdgeError(f"{path} does not exist")
    cells = row_cells(macros(lef.read_text()))
    library = {cell.name: cell for cell in gdstk.read_gds(str(gds), unit=1e-6).cells}
    cell_forms, sites = {}, {}
    for macro in cells:
        if macro.name not in library:
            raise EdgeError(f"{macro.name} is in the LEF but not in the GDS")
        top = library[macro.name]
        shapes = {layer: top.get_polygons(layer=number, datatype=datatype)
                  for layer, (number, datatype) in KIT_LAYERS.items()}
        cell_forms[macro.name] = forms(shapes, macro.width)
        sites[macro.name] = macro.width // layout.SITE
    return cell_forms, sites


def report(cell_forms, sites):
    chosen, left_out = choose(cell_forms, sites, DEFAULTS + NAMED)
    drawn = len(catalogue.drawn())
    counts = {}
    for found in cell_forms.values():
        for form in found:
            counts[form] = counts.get(form, 0) + 1
    common = sum(1 for found in cell_forms.values() if not found)
    quiet = [layer for layer in KIT_LAYERS if not any(form.startswith(layer + " ") for form in counts)]
    lines = [
        "Kit neighbours for the abutment check",
        "=====================================",
        "",
        "Generated by ``python -m kappa_hold.edges`` from the LEF and GDS of sky130_fd_sc_hd under PDK_ROOT.",
        "",
        "The kh_lp cells keep half of each spacing rule from the cell edge on poly, licon, li1, diff, mcon and",
        "met1 outside the rails, and draw no tap. They reach the edge with npc only between"
        f" y = {layout.NPC_BAND[0] / 1000:.3f} and {layout.NPC_BAND[1] / 1000:.3f} um,",
        "and keep at least half of npc.2 from it elsewhere.",
        "A kit cell shows an edge form where one of its shapes on these layers could come closer than the rule",
        "to such a neighbour: a shape within half of its spacing rule of the edge, npc at the edge outside the band,",
        "or npc that does not reach the edge but stands within npc.2 of it. The layers that the row template runs",
        "full width (n-well, implants and hvtp) are not counted.",
        "",
        f"Of the kit's {len(cell_forms)} core cells on the unithd site, {common} show no form at either edge.",
        f"No cell shows a form on {', '.join(quiet[:-1])} or {quiet[-1]}." if len(quiet) > 1
        else f"No cell shows a form on {quiet[0]}." if quiet else "Every layer shows a form in some cell.",
        "",
        "=========================================== ===== ===================================",
        "Form                                        Cells Neighbour that shows it",
        "=========================================== ===== ===================================",
    ]
    for form in sorted(counts):
        shown_by = next((name for name in chosen if form in cell_forms[name]), "left out")
        lines.append(f"{form:<43} {counts[form]:>5} {shown_by}")
    lines += [
        "=========================================== ===== ===================================",
        "",
        "``library.abuts`` in signoff/kh_lp.toml lists these neighbours, because the list replaces signoff's three",
        "defaults:",
        "",
    ]
    for name in chosen:
        why = ("signoff's default" if name in DEFAULTS else "named by the design review (DR35)" if name in NAMED
               else ", ".join(sorted(cell_forms[name])))
        lines.append(f"- {name} ({sites[name]} site{'' if sites[name] == 1 else 's'}): {why}")
    lines += [""]
    if left_out:
        lines += [f"Left out, because the list holds {MOST_NEIGHBOURS} neighbours: {', '.join(left_out)}.", ""]
    else:
        lines += ["No form is left out.", ""]
    lines += [
        "Two kh_lp cells meet at four junctions in every flip, a cell meets itself at three, and each neighbour",
        f"meets each cell at four, against the check's 500. With these {len(chosen)} neighbours the check lays",
        f"{junctions(drawn, len(chosen))} junctions for the {drawn} drawn cells and"
        f" {junctions(ALL_CELLS, len(chosen))} for all {ALL_CELLS} cells.",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    lef, gds = (argv[0], argv[1]) if len(argv) == 2 else kit_paths()
    sys.stdout.write(report(*survey(lef, gds)))


if __name__ == "__main__":
    main(sys.argv[1:])
