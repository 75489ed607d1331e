"""Command line: python -m kappa_hold.characterise [CELL ...]"""

import os
import sys

from .. import catalogue
from ..measure import MeasureError
from ..ngspice import NgspiceError
from ..views import liberty, verilog
from .pool import characterise
from .run import BUILD, CharacteriseError


def main(argv):
    workers = int(os.environ.get("NPROC") or os.cpu_count())
    names = argv or [cell.name for cell in catalogue.drawn()]
    try:
        results, run_corners = characterise(names, workers)
        for corner in run_corners:
            path = liberty.write(corner, [catalogue.get(n) for n in names], BUILD / "lib")
            print(f"wrote {path}")
        typical = BUILD / "lib" / liberty.TYPICAL
        for name in names:
            cell = catalogue.get(name)
            path = BUILD / "verilog" / f"{name}.v"
            verilog.write(cell, path, liberty.specify(typical, cell), f"lib/{liberty.TYPICAL}")
            print(f"wrote {path}")
    except (CharacteriseError, NgspiceError, MeasureError, liberty.LibertyError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
