"""The plan of one cell at one corner: its tasks, the copies of each deck, and the transients
and model loads that they take, held to the budget by count."""

from ..grid import CONSTRAINT_SLEWS, SLEWS
from .constraint import CANDIDATES, GRADED_CANDIDATES, GRADED_PASSES, PASSES
from .run import FINE_COLUMNS

# budget per cell and corner, by count. The architecture allows 150 transients, 60 more for each
# asynchronous pin and 8 model loads (its section Characterisation); the transient limits here
# are the plans of the central cells, whose CPU time per cell and corner was measured against
# the line of 2.0 CPU-minutes (doc/characterisation.rst, section Profile)
BUDGET_TRANSIENTS = 85
BUDGET_PER_ASYNC = 41
BUDGET_LOADS = 8


def tables(cell):
    """The tasks of one cell at one corner, and how many copies each deck holds. The hold
    search and the pulse width searches share a deck: each pass of a hold point, of a CLK pulse
    kind and of the RESET_B pulse is ten copies."""
    plan = [("clk_q", FINE_COLUMNS), ("setup", 2 * (GRADED_CANDIDATES + 1)), ("hold_and_pulses", 2 * CANDIDATES),
            ("inputs", 5 if "RESET_B" in cell.pins else 4), ("leakage", None)]
    if "RESET_B" in cell.pins:
        plan += [("recovery_removal", 2 * GRADED_CANDIDATES + 1), ("clear", 2 * FINE_COLUMNS)]
    return plan


def planned(cell):
    """Transients and model loads that the tables of one cell at one corner take, by count."""
    points = len(CONSTRAINT_SLEWS) ** 2
    pulses = len(CONSTRAINT_SLEWS) * PASSES
    transients = {
        "clk_q": (2 * len(SLEWS), 0),
        "setup": (points * GRADED_PASSES, 0),
        # the hold passes, then a transient for each CLK pulse kind in each pass
        "hold_and_pulses": (points * PASSES + 2 * pulses, pulses if "RESET_B" in cell.pins else 0),
        "inputs": (len(SLEWS), 0),
        "leakage": (1, 0),
        "recovery_removal": (0, points * GRADED_PASSES),
        "clear": (0, 2 * len(SLEWS)),
    }
    plan = [name for name, _ in tables(cell)]
    main = sum(transients[name][0] for name in plan)
    extra = sum(transients[name][1] for name in plan)
    return {"transients": main, "async_transients": extra, "loads": len(plan)}


def budget_errors(cell, counts):
    """What a cell's counts at one corner exceed, by the architecture's budget."""
    asynchronous = len([p for p in cell.pins if p in ("RESET_B", "SET_B")])
    errors = []
    total = counts["transients"] + counts["async_transients"]
    limit = BUDGET_TRANSIENTS + BUDGET_PER_ASYNC * asynchronous
    if counts["transients"] > BUDGET_TRANSIENTS:
        errors.append(f"{counts['transients']} transients against {BUDGET_TRANSIENTS}")
    if counts["async_transients"] > BUDGET_PER_ASYNC * asynchronous:
        errors.append(f"{counts['async_transients']} transients of asynchronous pins against "
                      f"{BUDGET_PER_ASYNC * asynchronous}")
    if total > limit:
        errors.append(f"{total} transients in all against {limit}")
    if counts["loads"] > BUDGET_LOADS:
        errors.append(f"{counts['loads']} model loads against {BUDGET_LOADS}")
    return errors
