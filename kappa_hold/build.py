"""Command line: python -m kappa_hold.build cells | drawn [counterparts]"""

import sys
from pathlib import Path

from . import catalogue, layout, netlist
from .views import lef

BUILD = Path("build")


def cells():
    """Schematic, layout and LEF of every drawn cell. The Verilog model waits for the typical
    Liberty, whose delays its specify block takes (kappa_hold.characterise). A layout that the
    generator cannot finish is reported and left out, so that signoff judges the other views
    and fails the drawn checks on the missing GDS."""
    missing = []
    for cell in catalogue.drawn():
        netlist.write(cell.name, BUILD / "spice")
        for stale in (BUILD / "gds" / f"{cell.name}.gds", BUILD / "lef" / f"{cell.name}.lef"):
            stale.unlink(missing_ok=True)
        try:
            drawn, gds = layout.write(cell.name, BUILD / "gds")
        except layout.LayoutError as error:
            missing.append(cell.name)
            print(f"{cell.name}: NO LAYOUT: {error}")
            continue
        lef.write(drawn, BUILD / "lef" / f"{cell.name}.lef")
        sites = round(drawn.width / 0.46)
        how = "solved" if drawn.tried else "drawn from the last solution, whose inputs are unchanged"
        print(f"{cell.name}: {sites} sites ({drawn.width:.2f} um), {drawn.devices} devices, {gds}, {how}")
    if missing:
        print(f"layout missing for {len(missing)} drawn cell(s): {' '.join(missing)}; see signoff/pending")


def names(which):
    """The names of the drawn cells and, with counterparts, of their kit counterparts, for the
    Makefile's extraction."""
    found = [cell.name for cell in catalogue.drawn()] if "drawn" in which else []
    if "counterparts" in which:
        found += list(dict.fromkeys(cell.counterpart for cell in catalogue.drawn()))
    print(" ".join(found))


def main(argv):
    if argv == ["cells"]:
        cells()
        return 0
    if argv and set(argv) <= {"drawn", "counterparts"}:
        names(argv)
        return 0
    print("usage: python -m kappa_hold.build cells | drawn [counterparts]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
