"""Input pin tables: the internal power of CLK, D and RESET_B by their own slew, and pin
capacitance as charge over swing."""

import numpy as np

from ..grid import CAPACITANCE_SLEW, CONSTRAINT_LOAD, LOADS, SLEWS
from ..measure import MeasureError, crosses, level_at
from .run import (COARSE_STEP, FINE_STEP, NS, PF, QUIET, RAIL_SHARE, SET_SLEW, Copy, Wave, held_waves, pin_charge,
                  q_of, ramp, supply_energy)

def table_inputs(run):
    """Internal power of each input by its own slew, with Q steady, and pin capacitance as
    charge over swing. CLK is read with D and Q low and with both high, and their mean is
    written; D with CLK low and with CLK high, each under its own `when`."""
    vdd = run.corner.vdd
    cell = run.cell
    inner = 1.0 * NS
    roles = [("CLK", {"D": 0.0}), ("CLK", {"D": 1.0}), ("D", {"CLK": 0.0}), ("D", {"CLK": 1.0})]
    if "RESET_B" in cell.pins:
        roles.append(("RESET_B", {"CLK": 0.0}))
    out = {}
    for i, s in enumerate(SLEWS):
        r = ramp(s)
        t_init = 0.2 * NS
        t_low = t_init + QUIET
        # the cell settles from its last clock edge for 1 ns before the measured edge, so that
        # the clock's own current stays out of the window
        t_up = t_low + inner + r / 2
        t_down = t_up + r / 2 + inner + r / 2
        stop = t_down + r / 2 + inner
        copies = []
        for pin, side in roles:
            waves = held_waves(cell, D=side.get("D", 0.0))
            clk = Wave(0.0).edge(t_init, SET_SLEW, 1.0)
            if side.get("CLK") != 1.0:
                clk.edge(t_low, SET_SLEW, 0.0)
            if pin == "CLK":
                clk.edge(t_up, s, 1.0).edge(t_down, s, 0.0)
            waves["CLK"] = clk
            if pin == "D":
                waves["D"] = Wave(0.0).edge(t_up, s, 1.0).edge(t_down, s, 0.0)
            if pin == "RESET_B":
                waves["RESET_B"] = Wave(1.0).edge(t_up, s, 0.0).edge(t_down, s, 1.0)
            copies.append(Copy(waves, LOADS[1][CONSTRAINT_LOAD]))
        data = run.transient(copies, stop, FINE_STEP if s < 0.1 else COARSE_STEP)
        t = data["time"]
        for k, (pin, side) in enumerate(roles):
            q = q_of(data, k)
            expect = side.get("D", 0.0) if pin == "CLK" else 0.0
            name = f"{cell.name} {pin} power at {s} ns"
            if abs(level_at(t, q, t_up - r / 2) - expect * vdd) > RAIL_SHARE * vdd or \
                    crosses(t, q, 0.5 * vdd, expect == 0.0, t_up - r / 2, stop):
                raise MeasureError(f"{name}: Q moved while only {pin} toggled")
            windows = {"rise": (t_up - r / 2, t_up + r / 2 + inner), "fall": (t_down - r / 2, stop)}
            if pin == "RESET_B":
                windows = {"fall": windows["rise"], "rise": windows["fall"]}
            key = pin if pin != "D" else f"D_clk{int(side['CLK'])}"
            entry = out.setdefault(key, {"rise_power": [[] for _ in SLEWS], "fall_power": [[] for _ in SLEWS],
                                         "rise_window": [0.0] * len(SLEWS), "fall_window": [0.0] * len(SLEWS),
                                         "rise_capacitance": [], "fall_capacitance": []})
            for sense, (start, end) in windows.items():
                entry[f"{sense}_power"][i].append(supply_energy(data, k, start, end, vdd))
                entry[f"{sense}_window"][i] = end - start
                if i == CAPACITANCE_SLEW:
                    moved = pin_charge(data, k, pin, start, end)
                    entry[f"{sense}_capacitance"].append(abs(moved) / vdd / PF)
    result = {}
    for key, entry in out.items():
        result[key] = {
            "rise_power": [float(np.mean(v)) for v in entry["rise_power"]],
            "fall_power": [float(np.mean(v)) for v in entry["fall_power"]],
            "rise_window": entry["rise_window"],
            "fall_window": entry["fall_window"],
            "rise_capacitance": float(np.mean(entry["rise_capacitance"])),
            "fall_capacitance": float(np.mean(entry["fall_capacitance"])),
        }
    return result
