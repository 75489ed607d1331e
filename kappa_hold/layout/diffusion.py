"""The diffusion of each contacted node: as the layout report states it, and as an extracted
netlist gives it in the ad, as, pd and ps of its devices."""

import re

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class DiffusionError(ValueError):
    pass


def reported(regions):
    """Area in um2 and perimeter in um of each (net, kind), summed over its regions."""
    found = {}
    for net, kind, area, perimeter in regions:
        a, p = found.get((net, kind), (0.0, 0.0))
        found[(net, kind)] = (a + area, p + perimeter)
    return found


def extracted(text):
    """Area in um2 and perimeter in um of each (net, kind), summed over the drains and sources
    of an extracted subcircuit."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise DiffusionError(f"line {number} is not a device with four terminals: {line!r}")
        drain, source, model, rest = match.groups()
        values = dict(PARAMETER.findall(rest))
        kind = "pfet" if "pfet" in model else "nfet"
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            try:
                a, p = float(values[area]), float(values[perimeter])
            except (KeyError, ValueError):
                raise DiffusionError(f"line {number} gives no number for {area} and {perimeter}")
            old = found.get((net, kind), (0.0, 0.0))
            found[(net, kind)] = (old[0] + a, old[1] + p)
    if not found:
        raise DiffusionError("no device in the netlist")
    return found


def disagreements(report, netlist, tolerance):
    """Each (net, kind) of the report whose area or perimeter differs from the netlist's by more
    than tolerance of the netlist's, or that the netlist lacks."""
    found = []
    for key, (area, perimeter) in sorted(report.items()):
        if key not in netlist:
            found.append((key, "missing from the netlist"))
            continue
        for name, mine, theirs in (("area", area, netlist[key][0]), ("perimeter", perimeter, netlist[key][1])):
            if theirs <= 0 or abs(mine - theirs) > tolerance * theirs:
                found.append((key, f"{name} {mine:.4f} against {theirs:.4f}"))
    return found
