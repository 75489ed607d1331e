"""Command line: python -m kappa_hold.layout search CELL [LAST] | report

search solves CELL from its kit counterpart's width upward, up to the first width that draws or
LAST sites, and prints the verdict at each width. report does so for every drawn cell and prints
the search report of doc/layout_search.rst."""

import subprocess
import sys

from .. import catalogue, edges
from . import DETERMINISTIC_LIMIT, LayoutError, SITE, digest, search


def kit_sites(name):
    """The width of a kit cell in sites, from the kit's LEF."""
    lef, _ = edges.kit_paths()
    found = edges.macros(lef.read_text())
    if name not in found:
        raise LayoutError(f"no kit cell {name} in the kit's LEF")
    return found[name].width // SITE


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def run(name, last=None):
    cell = catalogue.get(name)
    first = kit_sites(cell.counterpart)
    return first, search(cell.name, first, last or first + 12)


def lines(name, first, tried):
    out = []
    for sites, solved, cpu in tried:
        counts = ", ".join(f"{k} {v}" for k, v in sorted(solved.counts.items()) if isinstance(v, int))
        counts = counts or solved.counts.get("reason", "")
        out.append((sites, solved.status, f"{solved.deterministic_time:.2f}", f"{cpu:.1f}", counts))
    drawn = [sites for sites, solved, _ in tried if solved.status in ("OPTIMAL", "FEASIBLE")]
    return out, (drawn[0] if drawn else None)


def report():
    head = commit()
    text = ["Layout search",
            "=============",
            "",
            "This file is written by ``python -m kappa_hold.layout report`` and is not edited by hand.",
            "",
            f"Each drawn cell is solved by the layout model from the width of its kit counterpart upward, "
            f"one site at a time, until the model draws it. The run was made at commit {head} with one search "
            f"worker, seed 1 and a deterministic-time limit of {DETERMINISTIC_LIMIT}. INFEASIBLE is the model's "
            f"verdict within its forms at that width, not a proof that the stick cannot fit it. CPU seconds include "
            f"building the model.",
            ""]
    for cell in catalogue.drawn():
        first, tried = run(cell.name)
        rows, least = lines(cell.name, first, tried)
        title = f"{cell.name} (inputs {digest(cell.name)[:12]})"
        text += [title, "-" * len(title), "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - Sites", "     - Verdict", "     - Deterministic time", "     - CPU-s", "     - Model"]
        for sites, status, det, cpu, counts in rows:
            text += [f"   * - {sites}", f"     - {status}", f"     - {det}", f"     - {cpu}", f"     - {counts}"]
        text += ["", f"The least width drawn is {least} sites." if least else "No width was drawn.", ""]
    return "\n".join(text)


def main(argv):
    if argv == ["report"]:
        print(report())
        return 0
    if len(argv) not in (2, 3) or argv[0] != "search":
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        first, tried = run(argv[1], int(argv[2]) if len(argv) == 3 else None)
    except (catalogue.UnknownCell, LayoutError, edges.EdgeError) as error:
        print(error, file=sys.stderr)
        return 1
    rows, least = lines(argv[1], first, tried)
    print(f"{argv[1]} at commit {commit()}, deterministic limit {DETERMINISTIC_LIMIT}, one worker, seed 1")
    for sites, status, det, cpu, counts in rows:
        print(f"  {sites} sites: {status}, deterministic time {det}, {cpu} CPU-s, {counts}")
    print(f"  least width drawn: {least} sites" if least else "  no width drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
