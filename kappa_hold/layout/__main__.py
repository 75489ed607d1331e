"""Command line: python -m kappa_hold.layout search CELL [LAST]

Solves CELL from its kit counterpart's width upward, up to the first width that draws or LAST
sites, and prints the verdict at each width."""

import subprocess
import sys

from .. import catalogue
from . import DETERMINISTIC_LIMIT, LayoutError, search

# the kit counterparts' widths in sites, from their LEF under $PDK_ROOT
KIT_SITES = {"sky130_fd_sc_hd__dfxtp_1": 16, "sky130_fd_sc_hd__dfrtp_1": 20}


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv):
    if len(argv) not in (2, 3) or argv[0] != "search":
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        cell = catalogue.get(argv[1])
    except catalogue.UnknownCell as error:
        print(error, file=sys.stderr)
        return 2
    if cell.counterpart not in KIT_SITES:
        print(f"no kit width for {cell.counterpart}", file=sys.stderr)
        return 2
    first = KIT_SITES[cell.counterpart]
    last = int(argv[2]) if len(argv) == 3 else first + 12
    try:
        tried = search(cell.name, first, last)
    except LayoutError as error:
        print(f"{cell.name}: {error}", file=sys.stderr)
        return 1
    print(f"{cell.name} at commit {commit()}, deterministic limit {DETERMINISTIC_LIMIT}, one worker, seed 1")
    for sites, solved, cpu in tried:
        counts = " ".join(f"{k}={v}" for k, v in sorted(solved.counts.items()) if isinstance(v, int))
        print(f"  {sites} sites: {solved.status}, deterministic time {solved.deterministic_time:.2f}, "
              f"{cpu:.1f} CPU-s, {counts}")
    drawn = [sites for sites, solved, _ in tried if solved.status in ("OPTIMAL", "FEASIBLE")]
    print(f"  least width drawn: {drawn[0]} sites" if drawn else "  no width drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
