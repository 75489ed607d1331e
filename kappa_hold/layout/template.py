"""The row template that every cell obeys, in nm, and the layout's own types."""

from dataclasses import dataclass, field

HEIGHT = 2720
SITE = 460
N_BOTTOM = 235          # keeps the poly endcap 105 nm inside the cell
P_TOP = 2485
N_ROW, P_ROW = 510, 2210
CONTACT_ROWS = {"n": N_ROW, "p": P_ROW}
# met1 trunks and pin landings run on the router's horizontal tracks inside the rails
ROWS = (510, 850, 1190, 1530, 1870, 2210)
JOG_HIGH, JOG_LOW = 1355, 1315
ACCESS_X = (230, 460)   # router tracks: x = 230 + 460 k, y = 170 + 340 k
ACCESS_Y = (170, 340)
RAIL_LI = 85
RAIL_M1 = 240
NWELL = (1305, 2910)
NSDM = (-190, 1015)
PSDM = (1355, 2910)
HVTP = (1250, 2720)
NPC_BAND = (975, 1345)  # the only band where npc may reach the cell edge, as in the kit's cells

LAYERS = {
    "nwell": (64, 20), "nwell_pin": (64, 16), "nwell_label": (64, 5), "pwell_label": (64, 59),
    "pwell_pin": (122, 16), "diff": (65, 20), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
    "areaid_sc": (81, 4), "boundary": (235, 4),
}
INTERNAL_LABELS = ("clkb", "clkp", "master", "master_b", "slave", "slave_b")
SUPPLIES = {"pfet": "VPWR", "nfet": "VGND"}
PINS = {"CLK": ("INPUT", "CLOCK"), "D": ("INPUT", "SIGNAL"), "RESET_B": ("INPUT", "SIGNAL"),
        "SET_B": ("INPUT", "SIGNAL"), "Q": ("OUTPUT", "SIGNAL")}


class LayoutError(RuntimeError):
    pass


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    shapes: dict
    pins: dict
    directions: dict
    uses: dict
    antenna: dict = field(default_factory=dict)
    devices: int = 0


def box(x, y, half_w, half_h):
    return (x - half_w, y - half_h, x + half_w, y + half_h)


def gap(a, b):
    """Euclidean distance between two rectangles; negative when they overlap, 0 when they touch."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5
