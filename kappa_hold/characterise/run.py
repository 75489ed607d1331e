"""The run machinery of the characteriser: stimulus waves, decks of copies of a cell, and one
ngspice process per task that alters the sources and runs each transient."""

from dataclasses import dataclass, field
from pathlib import Path

from .. import catalogue
from ..measure import MeasureError, charge, level_at, settled
from ..ngspice import Ngspice, corner_models, settings

BUILD = Path("build")
NS = 1e-9
PF = 1e-12

# setup and recovery: where CLK to Q has grown by this share over its value with early data
DEGRADE = 0.10
# a node is at a rail within this share of the supply
RAIL_SHARE = 0.10


# the slew of the edges that set a state before the one measured
SET_SLEW = 0.05
# simulator step bound: fine where output slews of a few tens of ps are read, coarse elsewhere
FINE_STEP = 5e-12
COARSE_STEP = 40e-12
# setup and recovery read a 10% growth of CLK to Q, which a 40 ps bound moves by a few ps
GRADED_STEP = 20e-12
# columns of the 7 by 7 tables read with the fine step (output slew under about 150 ps)
FINE_COLUMNS = 4
# settling after an edge, before the next input moves: base plus a time per pF of load
SETTLE = 1.5 * NS
SETTLE_PER_PF = 40 * NS
# quiet time after each state-setting edge
QUIET = 0.6 * NS
# data before a measured CLK edge, far beyond any setup time
EARLY = 1.0 * NS


class CharacteriseError(RuntimeError):
    pass


def ramp(slew_ns):
    """Full-swing time of a straight ramp whose 20% to 80% time is slew_ns."""
    return slew_ns * NS / 0.6


def settle(load_pf):
    return SETTLE + SETTLE_PER_PF * load_pf


# every corner of an input wave lies on a 0.1 ps grid, so that no two corners of the deck lie
# closer than that and ngspice never steps between them
GRID = 1e-13


def _grid(t):
    return round(t / GRID) * GRID


class Wave:
    """A piecewise-linear input, built edge by edge. edge() takes the 50% time."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def edge(self, t50, slew_ns, level):
        if level == self.level:
            raise CharacteriseError(f"an edge at {t50:.4g} s to the level the wave already has")
        r = ramp(slew_ns)
        start = _grid(t50 - r / 2)
        last = self.points[-1][0]
        if start < last:
            raise CharacteriseError(f"an edge at {t50:.4g} s overlaps the one before it")
        if start > last:
            self.points.append((start, self.level))
        self.points.append((_grid(t50 + r / 2), level))
        self.level = level
        return self

    def end(self):
        return self.points[-1][0]


@dataclass
class Copy:
    """One instance of the cell in a transient: its input waves, its load and its role."""

    waves: dict
    load: float
    role: dict = field(default_factory=dict)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=None):
    _, _, found = settings(limits) if limits else settings()
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in found.values()]


def netlist(cell_name):
    path = BUILD / "extracted" / f"{cell_name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run signoff extract signoff/kh_lp.toml {cell_name}")
    return path


def subckt_ports(path, cell_name):
    """Port order of the extracted subcircuit, checked against the catalogue's."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 3 or words[1] != cell_name:
                raise CharacteriseError(f"{path}: the subcircuit is {words[1:2]}, not {cell_name}")
            ports = words[2:]
            expected = set(catalogue.ports(catalogue.get(cell_name)))
            if set(ports) != expected:
                raise CharacteriseError(f"{path}: ports {ports} are not the cell's {sorted(expected)}")
            return ports
    raise CharacteriseError(f"{path}: no .subckt line")


def node(pin, k):
    return f"{pin.lower()}{k}"


def source(pin, k):
    return f"v{pin.lower()}{k}"


@dataclass(frozen=True)
class Part:
    """A subcircuit that a deck instantiates: its input pins, netlist, port order, and the net
    that plays each role of the fixed internal names (the same names in a kh_lp cell)."""

    name: str
    pins: tuple
    netlist: Path
    ports: tuple
    roles: dict


ROLES = ("clkb", "clkp", "master", "master_b", "slave", "slave_b")


def part(cell):
    path = netlist(cell.name)
    return Part(cell.name, tuple(cell.pins), path, tuple(subckt_ports(path, cell.name)), {r: r for r in ROLES})


def preamble(corner, options):
    """Models, options and temperature of the characteriser's own decks: the lines of the kit's
    section for the corner's process, which signoff's own header carries too."""
    return corner_models(corner.process) + [f".option {options}", f".temp {corner.temp:g}"]


def deck_text(title, parts, vdd, head, nodesets=()):
    """A deck of copies: parts lists the Part of each copy. Each copy has a source per input,
    its own supply and a load on Q. nodesets: roles whose .nodeset is a parameter ns_K_ROLE."""
    lines = [f"* {title}"] + list(head)
    for path in dict.fromkeys(p.netlist for p in parts):
        lines.append(f".include {Path(path).resolve()}")
    if nodesets:
        params = [f"ns_{k}_{role}=0" for k in range(len(parts)) for role in nodesets]
        lines.append(".param " + " ".join(params))
    for k, each in enumerate(parts):
        lines.append(f"vvpwr{k} vpwr{k} 0 {vdd:g}")
        for pin in each.pins:
            lines.append(f"{source(pin, k)} {node(pin, k)} 0 pwl(0 0 1 0)")
        nets = []
        for port in each.ports:
            if port in ("VGND", "VNB"):
                nets.append("0")
            elif port in ("VPWR", "VPB"):
                nets.append(f"vpwr{k}")
            else:
                nets.append(node(port, k))
        lines.append(f"x{k} {' '.join(nets)} {each.name}")
        lines.append(f"cq{k} q{k} 0 1e-15")
        if nodesets:
            lines.append(".nodeset " + " ".join(f"v(x{k}.{each.roles[role]})={{ns_{k}_{role}}}" for role in nodesets))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def deck(cell, corner, count, options, nodesets=()):
    return deck_text(f"kh_lp characterisation of {cell.name} at {corner.name}: {count} copies",
                     [part(cell)] * count, corner.vdd, preamble(corner, options), nodesets)


class Run:
    """One task's ngspice process with the copies of its deck. parts, when given, names the
    Part of each copy, and folder the run folder."""

    def __init__(self, cell, corner, table, count, options, init, nodesets=(), parts=None, head=None, folder=None):
        self.cell, self.corner = cell, corner
        self.parts = parts or [part(cell)] * count
        self.count = len(self.parts)
        self.folder = Path(folder) if folder else BUILD / "characterise" / "runs" / corner.name / cell.name / table
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "deck.sp"
        head = head if head is not None else preamble(corner, options)
        path.write_text(deck_text(f"kh_lp {table} of {cell.name} at {corner.name}: {self.count} copies",
                                  self.parts, corner.vdd, head, nodesets))
        self.sim = Ngspice(path, self.folder, init)

    def close(self):
        self.sim.close()

    def transient(self, copies, stop, step, probes=()):
        """One transient; probes are (copy, role) pairs whose voltage is returned as well."""
        if len(copies) > self.count:
            raise CharacteriseError(f"{len(copies)} copies in a deck of {self.count}")
        vdd = self.corner.vdd
        for k in range(self.count):
            pins = self.parts[k].pins
            copy = copies[k] if k < len(copies) else Copy({pin: Wave(0.0) for pin in pins}, 0.0005)
            for pin in pins:
                wave = copy.waves.get(pin)
                if wave is None:
                    raise CharacteriseError(f"copy {k} has no wave on {pin}")
                if wave.end() >= stop:
                    raise CharacteriseError(f"copy {k}: {pin} moves at {wave.end():.4g} s, after the stop")
                self.sim.alter_pwl(source(pin, k), [(t, v * vdd) for t, v in wave.points] + [(stop, wave.level * vdd)])
            self.sim.alter(f"cq{k}", copy.load * PF)
        vectors = []
        for k in range(len(copies)):
            vectors += [f"v(q{k})", f"i(vvpwr{k})"] + [f"i({source(pin, k)})" for pin in self.parts[k].pins]
        vectors += [f"v(x{k}.{self.parts[k].roles[role]})" for k, role in probes]
        return self.sim.tran(step, stop, vectors)


def q_of(data, k):
    return data[f"v(q{k})"]


def supply_energy(data, k, start, end, vdd):
    """Energy drawn from VPWR over a window. The leakage over the window is taken off when the
    Liberty is written, from the leakage table; each window is stored beside its energy."""
    return -vdd * charge(data["time"], data[f"i(vvpwr{k})"], start, end)


def pin_charge(data, k, pin, start, end):
    return -charge(data["time"], data[f"i({source(pin, k)})"], start, end)


def held_waves(cell, **levels):
    """Waves held at fixed levels for the pins not given."""
    base = {pin: 1.0 if pin in ("RESET_B", "SET_B") else 0.0 for pin in cell.pins}
    base.update(levels)
    return {pin: Wave(level) for pin, level in base.items()}


def expect_settled(t, q, vdd, at, high, name):
    if not settled(t, q, vdd, at, high, RAIL_SHARE):
        raise MeasureError(f"{name}: Q is {level_at(t, q, at):.3f} V at {at:.4g} s, not settled "
                           f"{'high' if high else 'low'}; the window is too short")
