"""Command line: python -m kappa_hold.sweep run | report RUN_NAME"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

from .ngspice import NgspiceError, models, require_mode, settings, startup
from .sizes import MODELS

BUILD = Path("build")
RESULTS = BUILD / "sweep" / "leakage.json"
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100), "ff": (1.95, -40)}
WIDTHS = (0.42, 0.5, 0.52, 0.55, 0.64, 0.65, 0.75, 0.84, 1.0)
LENGTHS = {
    # pfet_01v8_hvt from 0.45 to 0.6 um long stops ngspice at ss (DR3), so its sweep ends below
    "pfet": (0.15, 0.18, 0.25, 0.35),
    "nfet": (0.15, 0.18, 0.25, 0.35, 0.5),
}
# a contacted drain as the generator draws it: 0.265 um of diffusion beyond the gate
DRAIN_LENGTH = 0.265
CURRENT = re.compile(r"^i\((vd\d+)\)\s*=\s*(\S+)\s*$", re.MULTILINE)
FAILURE = re.compile(r"Error|error:|Fatal")


class SweepError(RuntimeError):
    pass


def drain(w):
    """Area (um2) and perimeter (um) of the contacted drain that the sweep gives a device of width
    w. The perimeter leaves out the gate edge, which Magic's pd includes, and the models subtract
    the gate edge again (permod=1), so of this perimeter they count 2 * DRAIN_LENGTH."""
    return DRAIN_LENGTH * w, 2 * DRAIN_LENGTH + w


MODES = ("bare", "drawn", "junction")


def devices():
    """(kind, w, l, mode) of every swept device. bare and drawn are off with the supply across
    them; junction has drain and source both against the body, with the drawn diffusion, so
    that only its junctions leak."""
    entries = [(kind, w, l, mode) for kind in ("pfet", "nfet") for l in LENGTHS[kind] for w in WIDTHS
               for mode in ("bare", "drawn")]
    entries += [(kind, w, 0.15, "junction") for kind in ("pfet", "nfet") for w in WIDTHS]
    return entries


def deck(corner, entries, options):
    vdd, temp = CORNERS[corner]
    lines = [
        f"off current of each swept device at {corner}",
        f".lib {models()} {corner}",
        f".option {options}",
        f".temp {temp}",
        f"vsupply vdd 0 {vdd}",
    ]
    # each device off, gate on its source and body, the supply across it, its drain current
    # through its own zero-volt source
    for i, (kind, w, l, mode) in enumerate(entries):
        geometry = ""
        if mode != "bare":
            area, perimeter = drain(w)
            geometry = f" ad={area:.5g} pd={perimeter:.5g} as={area:.5g} ps={perimeter:.5g}"
        if mode == "junction" and kind == "nfet":
            lines.append(f"vd{i} vdd d{i} 0")
            lines.append(f"x{i} d{i} 0 d{i} 0 {MODELS[kind]} w={w:g} l={l:g}{geometry}")
        elif mode == "junction":
            lines.append(f"vd{i} d{i} 0 0")
            lines.append(f"x{i} d{i} vdd d{i} vdd {MODELS[kind]} w={w:g} l={l:g}{geometry}")
        elif kind == "nfet":
            lines.append(f"vd{i} vdd d{i} 0")
            lines.append(f"x{i} d{i} 0 0 0 {MODELS[kind]} w={w:g} l={l:g}{geometry}")
        else:
            lines.append(f"vd{i} d{i} 0 0")
            lines.append(f"x{i} d{i} vdd vdd vdd {MODELS[kind]} w={w:g} l={l:g}{geometry}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{i})" for i in range(len(entries))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(log, count):
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise SweepError("ngspice reported:\n" + "\n".join(failures[:10]))
    found = dict(CURRENT.findall(log))
    values = []
    for i in range(count):
        text = found.get(f"vd{i}")
        if text is None:
            raise SweepError(f"no current printed for device {i}")
        value = abs(float(text))
        if not math.isfinite(value):
            raise SweepError(f"device {i} current is {text}")
        values.append(value)
    return values


def run():
    options, _, _ = settings()
    entries = devices()
    out = {}
    for corner in CORNERS:
        folder = BUILD / "sweep" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sweep.sp").write_text(deck(corner, entries, options))
        startup(folder)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        log = done.stdout + done.stderr
        (folder / "ngspice.out").write_text(log)
        if done.returncode:
            raise SweepError(f"ngspice exited with {done.returncode} at {corner}")
        require_mode(log, folder / "sweep.sp")
        for (kind, w, l, mode), value in zip(entries, currents(log, len(entries))):
            out.setdefault(f"{kind} {w:g} {l:g}", {}).setdefault(corner, {})[mode] = value
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(out, indent=1))
    return out


def gains(results, kind, reference=(0.42, 0.15)):
    """Sizes whose drawn off current is below the reference size's at every corner."""
    base = results[f"{kind} {reference[0]:g} {reference[1]:g}"]
    found = []
    for key, by_corner in results.items():
        k, w, l = key.split()
        if k != kind or (float(w), float(l)) == reference:
            continue
        if all(by_corner[c]["drawn"] < base[c]["drawn"] for c in CORNERS):
            found.append((float(w), float(l)))
    return sorted(found)


def report(results, run_name):
    lines = [
        ".. Generated by kappa_hold.sweep from its own run; do not edit.",
        "",
        "Leakage sweep",
        "=============",
        "",
        "Off current of pfet_01v8_hvt and nfet_01v8 over width and length at tt (1.80 V, 25 C), ss (1.60 V,"
        " 100 C) and ff (1.95 V, -40 C), with the gate on the source and body and the supply across the device,"
        " from one operating point of one ngspice process per corner (build/sweep/CORNER/sweep.sp, written by"
        " ``python -m kappa_hold.sweep run``). Each size is simulated bare, with no diffusion, and with the"
        f" drain and source that the generator draws, {DRAIN_LENGTH} um of diffusion beyond the gate (area"
        f" {DRAIN_LENGTH} w, perimeter {2 * DRAIN_LENGTH:g} + w). pfet_01v8_hvt is swept only up to 0.35 um long,"
        " because lengths from 0.45 to 0.6 um stop ngspice at ss.",
        "",
        f"The figures come from {run_name}. Currents are in pA. The deck holds one line pair a device; its"
        " form, for one nfet in each mode, is this (the model path stands for the one under PDK_ROOT):",
        "",
        "::",
        "",
    ]
    sample = deck("tt", [("nfet", 0.42, 0.15, mode) for mode in MODES], "gmin=1e-15").splitlines()
    lines += ["    " + line.replace(str(models()), "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
              for line in sample]
    lines.append("")
    for kind in ("pfet", "nfet"):
        lines += [
            f".. list-table:: {MODELS[kind]}, off current in pA, bare / drawn",
            "   :header-rows: 1",
            "",
            "   * - w (um)",
            "     - l (um)",
        ] + [f"     - {c}" for c in CORNERS]
        for l in LENGTHS[kind]:
            for w in WIDTHS:
                entry = results[f"{kind} {w:g} {l:g}"]
                lines += [f"   * - {w:g}", f"     - {l:g}"]
                lines += [f"     - {entry[c]['bare'] * 1e12:.3g} / {entry[c]['drawn'] * 1e12:.3g}" for c in CORNERS]
        lines.append("")
        better = gains(results, kind)
        text = ", ".join(f"{w:g}/{l:g}" for w, l in better) or "none"
        lines += [f"Sizes of {MODELS[kind]} that leak less than 0.42/0.15 um, drawn, at every corner: {text}.", ""]
    return "\n".join(lines)


def main(argv):
    try:
        if argv == ["run"]:
            run()
            print(f"wrote {RESULTS}")
            return 0
        if len(argv) == 2 and argv[0] == "report":
            if not RESULTS.is_file():
                raise SweepError(f"no {RESULTS}; run python -m kappa_hold.sweep run first")
            sys.stdout.write(report(json.loads(RESULTS.read_text()), argv[1]))
            return 0
    except (SweepError, NgspiceError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print("usage: python -m kappa_hold.sweep run | report RUN_NAME", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
