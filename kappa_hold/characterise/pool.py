"""The characterisation of the drawn cells: every task of every cell at every corner in a pool of
workers, the counts of each cell and corner held to the budget, and the results written to
build/characterise for the Liberty writer."""

import json
import resource
import sys
import time
from multiprocessing import Pool

from .. import catalogue
from ..grid import CONSTRAINT_LOAD, LOADS
from ..measure import MeasureError
from ..ngspice import NgspiceError, settings
from .constraint import table_hold, table_recovery_removal, table_setup
from .delay import table_clear, table_clk_q
from .inputs import table_inputs
from .leakage import table_leakage
from .plan import budget_errors, tables
from .pulse import table_clock_pulse, table_reset_pulse
from .run import BUILD, CharacteriseError, Run, corners, netlist


def steps(run, cell, table):
    """The searches and tables that one task runs in turn, by name: each a function of no
    arguments, and whether its transients count against the asynchronous pins."""
    loads = LOADS[cell.drive]
    reset = "RESET_B" in cell.pins
    found = {
        "clk_q": [("clk_q", lambda: table_clk_q(run, loads), False)],
        "setup": [("setup", lambda: table_setup(run, CONSTRAINT_LOAD), False)],
        "hold_and_pulses": [("hold", lambda: table_hold(run, CONSTRAINT_LOAD), False),
                            ("clock_pulse", lambda: table_clock_pulse(run, CONSTRAINT_LOAD), False)]
        + ([("reset_pulse", lambda: table_reset_pulse(run, CONSTRAINT_LOAD), True)] if reset else []),
        "inputs": [("inputs", lambda: table_inputs(run), False)],
        "recovery_removal": [("recovery_removal", lambda: table_recovery_removal(run, CONSTRAINT_LOAD), True)],
        "clear": [("clear", lambda: table_clear(run, loads), True)],
    }
    if table not in found:
        raise CharacteriseError(f"no table {table}")
    return found[table]


# the results of the pulse searches are written under one key, as the Liberty writer reads them
PULSES = {"clock_pulse": "clock", "reset_pulse": "reset"}


def task(args):
    cell_name, corner, table, options, init = args
    cell = catalogue.get(cell_name)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if table == "leakage":
            found, counts = table_leakage(cell, corner, options, init)
            result = {"leakage": found}
            counts = {**counts, "async_transients": 0}
        else:
            count = dict(tables(cell))[table]
            run = Run(cell, corner, table, count, options, init)
            try:
                result, step_cpu, asynchronous = {}, {}, 0
                for name, step, on_async_pins in steps(run, cell, table):
                    cpu, transients = run.sim.cpu_now(), run.sim.transients
                    found = step()
                    step_cpu[name] = round(run.sim.cpu_now() - cpu, 1)
                    if on_async_pins:
                        asynchronous += run.sim.transients - transients
                    if name in PULSES:
                        result.setdefault("pulses", {})[PULSES[name]] = found
                    else:
                        result[name] = found
                counts = {"transients": run.sim.transients - asynchronous, "async_transients": asynchronous,
                          "loads": run.sim.loads, "operating_points": run.sim.operating_points,
                          "load_cpu": run.sim.load_cpu, "step_cpu": step_cpu}
            finally:
                run.close()
    except (NgspiceError, MeasureError, CharacteriseError) as error:
        return {"cell": cell_name, "corner": corner.name, "table": table, "error": str(error)}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"cell": cell_name, "corner": corner.name, "table": table, "result": result,
            "counts": counts, "wall": time.time() - started, "cpu": cpu}


def characterise(cell_names, workers, limits=None):
    options, init, _ = settings(limits) if limits else settings()
    run_corners = corners(limits)
    jobs = []
    for cell_name in cell_names:
        cell = catalogue.get(cell_name)
        if cell.drive not in LOADS:
            raise CharacteriseError(f"{cell_name}: no load index for drive {cell.drive}")
        netlist(cell_name)
        for corner in run_corners:
            for table, _ in tables(cell):
                jobs.append((cell_name, corner, table, options, init))
    # the longest tasks first, so that the pool ends together
    order = {"setup": 0, "hold_and_pulses": 1, "recovery_removal": 2, "clear": 3, "clk_q": 4}
    jobs.sort(key=lambda job: order.get(job[2], 9))
    started = time.time()
    with Pool(workers) as pool:
        outcomes = pool.map(task, jobs, chunksize=1)
    wall = time.time() - started
    failures = [o for o in outcomes if "error" in o]
    if failures:
        for f in failures:
            print(f"FAILED {f['cell']} {f['corner']} {f['table']}: {f['error']}", file=sys.stderr)
        raise CharacteriseError(f"{len(failures)} characterisation task(s) failed")

    results = {}
    for o in outcomes:
        entry = results.setdefault((o["cell"], o["corner"]), {"tables": {}, "counts": {}, "cpu": 0.0, "wall": 0.0})
        entry["tables"].update(o["result"])
        entry["counts"][o["table"]] = {**o["counts"], "load_cpu": round(o["counts"]["load_cpu"], 1),
                                       "cpu": round(o["cpu"], 1), "wall": round(o["wall"], 1)}
        entry["cpu"] += o["cpu"]
        entry["wall"] = max(entry["wall"], o["wall"])
    over = []
    for (cell_name, corner_name), entry in sorted(results.items()):
        cell = catalogue.get(cell_name)
        counts = {
            "transients": sum(c["transients"] for c in entry["counts"].values()),
            "async_transients": sum(c.get("async_transients", 0) for c in entry["counts"].values()),
            "loads": sum(c["loads"] for c in entry["counts"].values()),
        }
        entry["totals"] = counts
        entry["load_cpu"] = sum(c["load_cpu"] for c in entry["counts"].values())
        errors = budget_errors(cell, counts)
        # CPU time is measured and printed, never a gate
        print(f"{cell_name} {corner_name}: {counts['transients']} transients, {counts['async_transients']} "
              f"on asynchronous pins, {counts['loads']} model loads, {entry['cpu']:.0f} CPU-s, "
              f"of which {entry['load_cpu']:.0f} loading the decks and models")
        if errors:
            over.append(f"{cell_name} {corner_name}: " + "; ".join(errors))
        corner = next(c for c in run_corners if c.name == corner_name)
        path = BUILD / "characterise" / corner_name / f"{cell_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell_name, "corner": corner.__dict__, **entry}, indent=1))
    cpu = sum(e["cpu"] for e in results.values())
    print(f"characterisation: {len(jobs)} tasks on {workers} workers, {wall:.0f} s wall, {cpu:.0f} CPU-s in ngspice")
    if over:
        raise CharacteriseError("over the budget: " + " | ".join(over))
    return results, run_corners
