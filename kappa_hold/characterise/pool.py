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
from .plan import ASYNC_TABLES, budget_errors, tables
from .pulse import table_clock_pulse, table_reset_pulse
from .run import BUILD, CharacteriseError, Run, corners, netlist


def task(args):
    cell_name, corner, table, options, init = args
    cell = catalogue.get(cell_name)
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    asynchronous = 0
    try:
        if table == "leakage":
            result, counts = table_leakage(cell, corner, options, init)
        else:
            count = dict(tables(cell))[table]
            run = Run(cell, corner, table, count, options, init)
            try:
                loads = LOADS[cell.drive]
                if table == "clk_q":
                    result = table_clk_q(run, loads)
                elif table == "clear":
                    result = table_clear(run, loads)
                elif table == "setup":
                    result = table_setup(run, CONSTRAINT_LOAD)
                elif table == "hold":
                    result = table_hold(run, CONSTRAINT_LOAD)
                elif table == "recovery_removal":
                    result = table_recovery_removal(run, CONSTRAINT_LOAD)
                elif table == "pulses":
                    result = {"clock": table_clock_pulse(run, CONSTRAINT_LOAD)}
                    clock = run.sim.transients
                    if "RESET_B" in cell.pins:
                        result["reset"] = table_reset_pulse(run, CONSTRAINT_LOAD)
                    asynchronous = run.sim.transients - clock
                elif table == "inputs":
                    result = table_inputs(run)
                else:
                    raise CharacteriseError(f"no table {table}")
                if table in ASYNC_TABLES:
                    asynchronous = run.sim.transients
                counts = {"transients": run.sim.transients - asynchronous, "async_transients": asynchronous,
                          "loads": run.sim.loads, "operating_points": run.sim.operating_points,
                          "load_cpu": run.sim.load_cpu}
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
    order = {"setup": 0, "hold": 1, "recovery_removal": 2, "clk_q": 3, "clear": 4}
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
        entry["tables"][o["table"]] = o["result"]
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
