"""Plain SPICE subcircuits from the Hdl21 modules, with numeric sizes in um."""

from dataclasses import dataclass
from pathlib import Path

from . import catalogue, circuits

from .sizes import MODELS


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"


def _um(value):
    return round(float(value.number) * 10.0 ** value.prefix.value, 6)


def _net(signal):
    return signal.name


def devices(module):
    result = []
    for name, inst in module.instances.items():
        model = inst.of.module.name
        if model not in MODELS.values():
            raise ValueError(f"{module.name}.{name}: {model} is not a device of the library")
        params = inst.of.params
        conns = {port: _net(sig) for port, sig in inst.conns.items()}
        result.append(Device(
            name, model, conns["d"], conns["g"], conns["s"], conns["b"],
            _um(params.w),
            _um(params.l),
        ))
    return result


def spice(name):
    cell = catalogue.get(name)
    module = circuits.module(name)
    lines = [f".subckt {name} " + " ".join(catalogue.ports(cell))]
    for dev in devices(module):
        lines.append(
            f"X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {dev.model} w={dev.w:g} l={dev.l:g}"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(name, folder):
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name}, written by kappa_hold.netlist from its Hdl21 module\n" + spice(name))
    return path
