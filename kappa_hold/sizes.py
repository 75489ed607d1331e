"""Allowed device sizes. Every device of every cell, and every fault patch, takes its size from here."""

from dataclasses import dataclass

MODELS = {
    "pfet": "sky130_fd_pr__pfet_01v8_hvt",
    "nfet": "sky130_fd_pr__nfet_01v8",
}


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float

    @property
    def model(self):
        return MODELS[self.kind]


PFET_WIDTHS = (0.42, 0.55, 0.64, 0.75, 0.84, 1.0)
NFET_WIDTHS = (0.42, 0.52, 0.65)

# the longer channels are those of the leakage sweep that leak less than 0.42/0.15 um at every
# corner (doc/leakage_sweep.rst), at the widths of the table
TABLE = tuple(
    [Size("pfet", w, 0.15) for w in PFET_WIDTHS]
    + [Size("nfet", w, 0.15) for w in NFET_WIDTHS]
    + [Size("pfet", w, l) for l in (0.18, 0.25, 0.35) for w in PFET_WIDTHS]
    + [Size("nfet", 0.42, 0.18)]
    # weak clkb NMOS of the lagging_clkb fault
    + [Size("nfet", 0.42, 1.0)]
)


class SizeError(ValueError):
    pass


def size(kind, w, l=0.15):
    for entry in TABLE:
        if entry.kind == kind and abs(entry.w - w) < 1e-9 and abs(entry.l - l) < 1e-9:
            return entry
    raise SizeError(f"{kind} w={w} l={l} is not in the size table")
