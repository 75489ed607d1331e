import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kappa_hold import sizes
from kappa_hold.ngspice import require_mode, startup

CASES = Path(__file__).parent / "cases"

CORNERS = {
    "tt": (1.8, 25),
    "ss": (1.6, 100),
    "ff": (1.95, -40),
}

FAILURE = re.compile(r"Error|error:|Fatal")
CURRENT = re.compile(r"^i\((vd\d+)\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"no model library at {path}"
    return path


def deck(corner, entries):
    vdd, temp = CORNERS[corner]
    lines = [
        f"one-device operating points of the size table at {corner}",
        f".lib {models()} {corner}",
        ".option gmin=1e-15",
        f".temp {temp}",
        f"vsupply vdd 0 {vdd}",
    ]

    # each device fully on, its drain current through its own zero-volt source
    for i, entry in enumerate(entries):
        if entry.kind == "nfet":
            lines.append(f"vd{i} vdd d{i} 0")
            lines.append(f"x{i} d{i} vdd 0 0 {entry.model} w={entry.w:g} l={entry.l:g}")
        else:
            lines.append(f"vd{i} d{i} 0 0")
            lines.append(f"x{i} d{i} 0 vdd vdd {entry.model} w={entry.w:g} l={entry.l:g}")

    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{i})" for i in range(len(entries))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(log, count):
    """Drain current of each device, or an AssertionError naming what voids the run."""
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    assert not failures, "ngspice reported:\n" + "\n".join(failures)

    found = {name: text for name, text in CURRENT.findall(log)}
    result = []
    for i in range(count):
        text = found.get(f"vd{i}")
        assert text is not None, f"no drain current printed for device {i}"
        value = float(text)
        assert math.isfinite(value), f"device {i} drain current is {text}"
        result.append(value)
    return result


def simulate(folder, corner, entries):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.sp").write_text(deck(corner, entries))
    startup(folder)

    # a hang guard only; ngspice at one corner loads the models in about 9 s
    run = subprocess.run(
        ["ngspice", "-b", "sizes.sp"], cwd=folder, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, timeout=600,
    )
    log = run.stdout + run.stderr
    (folder / "sizes.log").write_text(log)
    assert run.returncode == 0, f"ngspice exited with {run.returncode}"
    require_mode(log, folder / "sizes.sp")
    return log


BAD_PFET = sizes.Size("pfet", 0.42, 0.5)


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    root = tmp_path_factory.mktemp("sizes")
    jobs = {corner: (corner, list(sizes.TABLE)) for corner in CORNERS}
    jobs["ss_long_pfet"] = ("ss", [BAD_PFET])
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {
            name: pool.submit(simulate, root / name, corner, entries)
            for name, (corner, entries) in jobs.items()
        }
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_size_runs(logs, corner):
    values = currents(logs[corner], len(sizes.TABLE))
    for entry, value in zip(sizes.TABLE, values):
        # at least a microampere per micron of width, so the device is on and connected
        assert value > 1e-6 * entry.w, f"{entry} at {corner}: {value} A"


def test_long_hvt_pfet_stops_ss(logs):
    with pytest.raises(AssertionError, match="Fatal"):
        currents(logs["ss_long_pfet"], 1)


@pytest.mark.parametrize("case, message", [
    ("op_nan.txt", "is nan"),
    ("op_missing.txt", "no drain current printed for device 1"),
    ("op_garbled.txt", "could not convert"),
    ("op_error.txt", "ngspice reported"),
])
def test_bad_logs_fail(case, message):
    log = (CASES / "sizes" / case).read_text()
    with pytest.raises((AssertionError, ValueError), match=message):
        currents(log, 2)


def test_good_log_reads():
    log = (CASES / "sizes" / "op_good.txt").read_text()
    assert currents(log, 2) == [9.963491e-05, 3.055032e-05]


def test_width_past_limit():
    with pytest.raises(sizes.SizeError):
        sizes.size("pfet", 0.41)
    with pytest.raises(sizes.SizeError):
        sizes.size("nfet", 0.41)


def test_length_off_table():
    with pytest.raises(sizes.SizeError):
        sizes.size("pfet", 0.42, 0.5)


def test_garbled_kind():
    with pytest.raises(sizes.SizeError):
        sizes.size("pfett", 0.42)


def test_table_models():
    assert {entry.model for entry in sizes.TABLE if entry.kind == "pfet"} == {"sky130_fd_pr__pfet_01v8_hvt"}
    assert {entry.model for entry in sizes.TABLE if entry.kind == "nfet"} == {"sky130_fd_pr__nfet_01v8"}
