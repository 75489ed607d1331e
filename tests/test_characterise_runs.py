"""Second simulations of the characteriser's figures, on the extracted netlists in build/.

These run after `make all` (the `built` mark), because they need signoff's extracted netlists
and compare with the Liberty just written. Each compares one kind of figure, at one point,
with a simulation made another way, tightly enough to catch a factor of 2 or a swapped edge.
"""

import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kappa_hold import catalogue, study
from kappa_hold.characterise import leakage
from kappa_hold.characterise import run as characterise_run
from kappa_hold.characterise.leakage import table_leakage
from kappa_hold.characterise.run import NS, Copy, Run, Wave, corners
from kappa_hold.grid import CONSTRAINT_LOAD, CONSTRAINT_SLEWS, LOADS, SLEWS
from kappa_hold.measure import captured, crosses, crossing, settled
from kappa_hold.ngspice import Ngspice, NgspiceError, models, read_vectors, settings
from plain import run_plain

pytestmark = pytest.mark.built

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
CELL = catalogue.get("kh_lp__dfxtp_tg_1")


def typical():
    return next(c for c in corners() if c.name == "tt")


def built_liberty(name="kh_lp__tt_025C_1v80.lib"):
    path = BUILD / "lib" / name
    assert path.is_file(), f"no {path}; run make first"
    library = parse_liberty(path.read_text())
    return next(c for c in library.get_groups("cell") if c.args[0] == CELL.name)


def pin(group, name):
    return next(p for p in group.get_groups("pin") if p.args[0] == name)


def test_leakage_moves_less_than_2_percent_from_gmin_1e_15_to_1e_16(tmp_path):
    options, init, _ = settings()
    assert "gmin=1e-15" in options
    at_15, _ = table_leakage(CELL, typical(), options, init, tmp_path / "g15")
    at_16, _ = table_leakage(CELL, typical(), options.replace("gmin=1e-15", "gmin=1e-16"), init, tmp_path / "g16")
    for a, b in zip(at_15, at_16):
        assert a["when"] == b["when"]
        assert abs(a["current"] - b["current"]) < 0.02 * a["current"], (a, b)


def _held_and_operating_point(tmp_path, stop_us):
    """The VPWR current over the last microsecond of a hold of the state CLK low, D high, Q low
    for stop_us at a 1 ns maximum step, and the operating point's current of that state."""
    options, init, _ = settings()
    corner = typical()
    state = {"CLK": 0.0, "D": 1.0, "Q": 0.0}
    points, _ = table_leakage(CELL, corner, options, init, tmp_path / "op")
    expected = next(p for p in points if p["when"] == "!CLK&D&!Q")["current"]

    text, _ = leakage.leakage_deck(CELL, corner, [state], options)
    (tmp_path / "hold").mkdir()
    deck = tmp_path / "hold" / "deck.sp"
    deck.write_text(text)
    with Ngspice(deck, tmp_path / "hold", init) as sim:
        sim.checked(f"tran 1n {stop_us}u 0 1n")
        output = sim.checked(f"meas tran held avg i(vvpwr0) from={stop_us - 1}u to={stop_us}u")
        found = re.search(r"held\s*=\s*(\S+)", output)
        assert found, output
        held = -float(found.group(1))
        q = sim.checked(f"meas tran q find v(q0) at={stop_us}u")
        assert float(re.search(r"q\s*=\s*(\S+)", q).group(1)) < 0.18
    return held, expected


def test_leakage_operating_point_agrees_with_a_400_us_hold(tmp_path):
    """The hold's current within 10% of the operating point's. In the cell as sized for leakage
    the current of this state was still 21.8% above the operating point's at 120 us, 5.0% at
    200 us and 1.2% at 300 us (run of 2026-12-20 in doc/characterisation.rst), because its stack
    nodes settle through off currents of a few pA."""
    held, expected = _held_and_operating_point(tmp_path, 400)
    assert abs(held - expected) < 0.10 * expected, (held, expected)


# A listed miss: the case that this test ran before the resizing, which the resized cell fails
# (5.83 pA held against 4.79 pA). It stays in, and an unexpected pass fails the run.
@pytest.mark.xfail(strict=True, reason="listed miss: at 120 us the resized cell's stack nodes have not settled")
def test_leakage_operating_point_agrees_with_a_120_us_hold(tmp_path):
    held, expected = _held_and_operating_point(tmp_path, 120)
    assert abs(held - expected) < 0.10 * expected, (held, expected)


def test_setup_is_the_10_percent_point_of_a_fine_sweep():
    """D rising at CLK slew and D slew 0.01 ns: CLK to Q over D-to-CLK times 2 ps apart around
    the Liberty's setup, and the 10% growth point read from the sweep."""
    options, init, _ = settings()
    corner = typical()
    group = built_liberty()
    timing = next(t for t in pin(group, "D").get_groups("timing") if t["timing_type"] == "setup_rising")
    setup = float(timing.get_groups("rise_constraint")[0].get_array("values")[0][0]) * NS
    sweep = [setup - 30e-12 + 2e-12 * k for k in range(31)]
    early = 2.0 * NS
    run = Run(CELL, corner, "test_setup_sweep", len(sweep) + 1, options, init)
    try:
        t_edge = 3.5 * NS
        copies = []
        for ts in [early] + sweep:
            waves = {"CLK": Wave(0.0).edge(0.2 * NS, 0.05, 1.0).edge(0.8 * NS, 0.05, 0.0).edge(t_edge, 0.01, 1.0),
                     "D": Wave(0.0).edge(t_edge - ts, 0.01, 1.0)}
            copies.append(Copy(waves, LOADS[1][CONSTRAINT_LOAD]))
        data = run.transient(copies, t_edge + 2.5 * NS, 5e-12)
    finally:
        run.close()
    vdd = corner.vdd
    delays = []
    for k in range(len(copies)):
        try:
            delays.append(crossing(data["time"], data[f"v(q{k})"], 0.5 * vdd, True, t_edge - 0.1 * NS) - t_edge)
        except Exception:
            delays.append(np.inf)
    reference = delays[0]
    limit = 1.1 * reference
    ok = [d <= limit for d in delays[1:]]
    first = next(k for k in range(len(ok)) if all(ok[k:]))
    assert first > 0, "the sweep does not reach below the setup point"
    # the 10% point lies between the last failing and the first passing time of the sweep
    assert sweep[first - 1] - 2e-12 <= setup <= sweep[first] + 6e-12, (setup, sweep[first - 1], sweep[first])


def plain_energy(folder, title, copies):
    """Supply energy of each half period of the third 10 ns cycle, in a plain ngspice -b deck
    whose .meas integrates it. copies: (CLK source, D source) of each copy of the cell; the
    pulsed one rises at 21 ns and falls at 26 ns at a 0.0531 ns slew. Returns up0, down0, ..."""
    netlist = (BUILD / "extracted" / f"{CELL.name}.spice").resolve()
    options, _, _ = settings()
    r = 0.0531329e-9 / 0.6
    pulse = f"pulse(0 1.8 1n {r} {r} {5e-9 - r} 10n)"
    lines = [f"plain {title} of {CELL.name}", f".lib {models()} tt", f".include {netlist}",
             f".option {options}", ".temp 25"]
    for k, (clk, d) in enumerate(copies):
        lines += [f"vp{k} p{k} 0 1.8", f"vc{k} c{k} 0 {pulse if clk == 'pulse' else clk}",
                  f"vd{k} d{k} 0 {pulse if d == 'pulse' else d}",
                  f"x{k} c{k} d{k} 0 0 p{k} p{k} q{k} {CELL.name}", f"cq{k} q{k} 0 3.4346f"]
    lines += [".control", "set num_threads=1", "tran 5p 31n"]
    for k in range(len(copies)):
        lines += [f"meas tran up{k} integ i(vp{k}) from={21e-9 - r / 2} to={26e-9 - r / 2}",
                  f"meas tran down{k} integ i(vp{k}) from={26e-9 - r / 2} to={31e-9 - r / 2}"]
    lines += ["quit", ".endc", ".end"]
    log = run_plain(folder, lines)
    assert "failed" not in log.lower(), log[-2000:]
    found = {m.group(1): -1.8 * float(m.group(2)) for m in re.finditer(r"^(up\d|down\d)\s*=\s*(\S+)", log, re.M)}
    assert len(found) == 2 * len(copies), log[-2000:]
    return found


def test_clock_power_agrees_with_the_charge_of_a_plain_transient(tmp_path):
    """CLK toggling at a 0.0531 ns slew with D and Q steady, in a plain ngspice -b deck whose
    .meas integrates the supply current of each half period; against the Liberty's CLK
    rise_power and fall_power, which are the mean of D and Q low and high."""
    group = built_liberty()
    power = pin(group, "CLK").get_groups("internal_power")[0]
    column = SLEWS.index(0.0531329)
    rise = float(power.get_groups("rise_power")[0].get_array("values")[0][column]) * 1e-12
    fall = float(power.get_groups("fall_power")[0].get_array("values")[0][column]) * 1e-12

    found = plain_energy(tmp_path, "clock energy", [("pulse", 0), ("pulse", 1.8)])
    plain_rise = (found["up0"] + found["up1"]) / 2
    plain_fall = (found["down0"] + found["down1"]) / 2
    assert abs(rise - plain_rise) < 0.08 * plain_rise, (rise, plain_rise)
    assert abs(fall - plain_fall) < 0.08 * plain_fall, (fall, plain_fall)


def test_data_power_agrees_with_the_charge_of_a_plain_transient(tmp_path):
    """D toggling at a 0.0531 ns slew with CLK held low and held high, in a plain ngspice -b
    deck; against the Liberty's D internal_power under when "!CLK" and when "CLK"."""
    group = built_liberty()
    column = SLEWS.index(0.0531329)
    liberty_power = {}
    for power in pin(group, "D").get_groups("internal_power"):
        liberty_power[power["when"]] = tuple(
            float(power.get_groups(kind)[0].get_array("values")[0][column]) * 1e-12 for kind in ("rise_power", "fall_power"))
    assert set(liberty_power) == {"!CLK", "CLK"}

    found = plain_energy(tmp_path, "data energy", [(0, "pulse"), (1.8, "pulse")])
    for k, when in ((0, "!CLK"), (1, "CLK")):
        rise, fall = liberty_power[when]
        plain = found[f"up{k}"] + found[f"down{k}"]
        assert abs(rise + fall - plain) < 0.08 * plain, (when, rise + fall, plain)
        # with CLK high the rising edge only draws the data inverter's crossing current, some
        # 0.3 fJ, so each edge is held within 8% or 0.2 fJ
        assert abs(rise - found[f"up{k}"]) < max(0.08 * found[f"up{k}"], 0.2e-15), (when, rise, found[f"up{k}"])
        assert abs(fall - found[f"down{k}"]) < max(0.08 * found[f"down{k}"], 0.2e-15), (when, fall, found[f"down{k}"])


def plain_setup_sweep(folder, name, corner, trials):
    """CLK to Q of each (sense, ts) trial in a plain ngspice -b deck at the setup study's slews
    and load, with D rising or falling ts before the CLK edge, 50% to 50%, at a 5 ps maximum
    step against the study's 20 ps. Returns CLK to Q of
    each trial, or None where Q did not cross half the supply, crossed back, or ended more than
    10% of the supply from the new level."""
    netlist = (BUILD / "extracted" / f"{name}.spice").resolve()
    options, _, _ = settings()
    vdd = corner.vdd
    rc, rd = 0.15e-9 / 0.6, 0.05e-9 / 0.6
    edge = 2.5e-9
    stop = edge + 2e-9
    lines = [f"plain setup sweep of {name} at {corner.name}", f".lib {models()} {corner.process}",
             f".include {netlist}", f".option {options}", f".temp {corner.temp:g}"]
    for k, (sense, ts) in enumerate(trials):
        new = vdd if sense == "rise" else 0.0
        at = edge - ts
        lines += [f"vp{k} p{k} 0 {vdd}",
                  f"vc{k} c{k} 0 pwl(0 0 0.2n 0 0.3n {vdd} 0.8n {vdd} 0.9n 0 {edge - rc / 2} 0 {edge + rc / 2} {vdd})",
                  f"vd{k} d{k} 0 pwl(0 {vdd - new} {at - rd / 2} {vdd - new} {at + rd / 2} {new})",
                  f"x{k} c{k} d{k} 0 0 p{k} p{k} q{k} {name}", f"cq{k} q{k} 0 5f"]
    lines += [".control", "set num_threads=1", f"tran 1p {stop} 0 5p"]
    for k, (sense, _) in enumerate(trials):
        back = "fall" if sense == "rise" else "rise"
        lines += [f"meas tran d{k} trig v(c{k}) val={vdd / 2} rise=2 targ v(q{k}) val={vdd / 2} {sense}=1 td={edge - rc / 2}",
                  f"meas tran b{k} when v(q{k})={vdd / 2} {back}=1 td={edge - rc / 2}",
                  f"meas tran e{k} find v(q{k}) at={stop - 1e-12}"]
    lines += ["quit", ".endc", ".end"]
    log = run_plain(folder, lines)
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^([dbe]\d+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    assert all(f"e{k}" in found for k in range(len(trials))), log[-2000:]
    delays = []
    for k, (sense, _) in enumerate(trials):
        new = vdd if sense == "rise" else 0.0
        kept = f"d{k}" in found and f"b{k}" not in found and abs(found[f"e{k}"] - new) <= 0.1 * vdd
        delays.append(found[f"d{k}"] if kept else None)
    return delays


def test_setup_lies_between_the_last_failing_and_first_working_point_of_a_plain_sweep(tmp_path):
    """The setup study at ss on kh_lp__dfxtp_c2mos_1, D rising and falling, against a plain
    ngspice -b sweep of D arrival in 5 ps steps around its figure: a point works where Q is
    captured within 110% of its CLK to Q with D 1 ns early. The study's setup must lie between
    the last failing and the first working point, within the study's resolution."""
    name = "kh_lp__dfxtp_c2mos_1"
    corner = next(c for c in corners() if c.name == "ss")
    assert (corner.vdd, corner.temp) == (1.6, 100)
    options, init, _ = settings()
    mine = study.load_part(name, BUILD / "extracted" / f"{name}.spice", {r: r for r in characterise_run.ROLES})
    figures = {figure: value * 1e-12 for _, figure, value in
               study.setup_sweep([mine], corner, characterise_run.preamble(corner, options), init, tmp_path / "study")}

    step = 5e-12
    windows = {}
    for sense in ("rise", "fall"):
        centre = step * round(figures[f"setup_{sense}_ps"] / step)
        windows[sense] = [centre + step * j for j in range(6, -7, -1)]
    trials = [(sense, study.REFERENCE_TS) for sense in windows]
    trials += [(sense, ts) for sense, times in windows.items() for ts in times]
    (tmp_path / "plain").mkdir()
    delays = dict(zip(trials, plain_setup_sweep(tmp_path / "plain", name, corner, trials)))

    for sense, times in windows.items():
        reference = delays[(sense, study.REFERENCE_TS)]
        assert reference is not None
        works = [delays[(sense, ts)] is not None and delays[(sense, ts)] <= 1.1 * reference for ts in times]
        # from the earliest D down, the first failure
        first_fail = next((i for i, w in enumerate(works) if not w), None)
        assert first_fail not in (None, 0), (sense, works)
        setup = figures[f"setup_{sense}_ps"]
        low, high = times[first_fail] - study.SETUP_RESOLUTION, times[first_fail - 1] + study.SETUP_RESOLUTION
        assert low <= setup <= high, (sense, setup, times[first_fail], times[first_fail - 1])


def test_a_netlist_that_ngspice_cannot_load_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise_run, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    text = (BUILD / "extracted" / f"{CELL.name}.spice").read_text()
    # a device of a model that the kit does not have
    text = text.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet", 1)
    (tmp_path / "extracted" / f"{CELL.name}.spice").write_text(text)
    options, init, _ = settings()
    with pytest.raises(NgspiceError):
        run = Run(CELL, typical(), "garbled", 1, options, init)
        try:
            run.transient([Copy({"CLK": Wave(0.0), "D": Wave(0.0)}, 0.001)], 1e-9, 2e-11)
        finally:
            run.close()


def test_the_kit_section_as_include_lines_gives_what_lib_gives(tmp_path):
    """The characteriser's decks carry the lines of the corner's section of the kit's library,
    where .lib would read the whole library; one CLK to Q transient of kh_lp__dfxtp_tg_1 at tt
    with each preamble gives the same points, Q and supply current to the last printed digit."""
    corner = typical()
    options, init, _ = settings()
    heads = {"lib": [f".lib {models()} {corner.process}", f".option {options}", f".temp {corner.temp:g}"],
             "section": characterise_run.preamble(corner, options)}
    assert not any(line.startswith(".lib") for line in heads["section"])
    waves = {"CLK": Wave(0.0).edge(0.5 * NS, 0.05, 1.0), "D": Wave(1.0)}
    found = {}
    for name, head in heads.items():
        run = Run(CELL, corner, f"models_{name}", 1, options, init, head=head, folder=tmp_path / name)
        try:
            found[name] = run.transient([Copy(waves, LOADS[1][CONSTRAINT_LOAD])], 2 * NS, 5e-12)
        finally:
            run.close()
    for vector in ("time", "v(q0)", "i(vvpwr0)"):
        assert np.array_equal(found["lib"][vector], found["section"][vector]), vector


def hold_allowance(group, hold):
    """How far signoff's arcs check lets a constraint entry lie on the failing side: the larger
    of 5% of the entry, 2 ps and 3% of the cell's slowest delay at the first point of its tables."""
    delays = [float(table.get_array("values")[0][0]) * NS
              for pin_group in group.get_groups("pin") for timing in pin_group.get_groups("timing")
              for kind in ("cell_rise", "cell_fall") for table in timing.get_groups(kind)]
    assert delays, "the cell has no delay table"
    return max(0.05 * abs(hold), 2e-12, 0.03 * max(delays))


def test_liberty_hold_of_d_rising_at_ss_keeps_q_in_a_plain_deck(tmp_path):
    """kh_lp__dfxtp_tg_1 at ss with CLK and D slews of 1.5 ns, in a plain deck in the kit's mode.
    Q is clocked high, then low by the measured edge. D rising at the Liberty's hold entry plus
    the arcs check's allowance must leave Q low. D rising 0.5 ns before the entry must be
    captured, so that Q stays high."""
    options, _, corners = settings()
    corner = corners["ss"]
    assert (corner["vdd"], corner["temp"]) == (1.6, 100)
    vdd = corner["vdd"]
    group = built_liberty("kh_lp__ss_100C_1v60.lib")
    timing = next(t for t in pin(group, "D").get_groups("timing") if t["timing_type"] == "hold_rising")
    # rows are CLK slew, columns D slew
    last = CONSTRAINT_SLEWS.index(1.5)
    hold = float(timing.get_groups("rise_constraint")[0].get_array("values")[last][last]) * NS
    late = hold + hold_allowance(group, hold)
    early = hold - 0.5 * NS

    r, fast = 1.5 * NS / 0.6, 0.05 * NS / 0.6
    edge, stop = 5.0 * NS, 10.5 * NS
    clock = f"pwl(0 0 {0.2e-9 - fast / 2} 0 {0.2e-9 + fast / 2} {vdd} {0.8e-9 - fast / 2} {vdd} {0.8e-9 + fast / 2} 0 " \
            f"{edge - r / 2} 0 {edge + r / 2} {vdd})"
    netlist = (BUILD / "extracted" / f"{CELL.name}.spice").resolve()
    lines = [f"plain hold of {CELL.name} at ss", f".lib {models()} ss", f".include {netlist}",
             f".option {options}", f".temp {corner['temp']:g}", f"vc c 0 {clock}"]
    for k, th in enumerate((late, early)):
        at = edge + th
        lines += [f"vp{k} p{k} 0 {vdd}",
                  f"vd{k} d{k} 0 pwl(0 {vdd} {1.4e-9 - fast / 2} {vdd} {1.4e-9 + fast / 2} 0 {at - r / 2} 0 {at + r / 2} {vdd})",
                  f"x{k} c d{k} 0 0 p{k} p{k} q{k} {CELL.name}", f"cq{k} q{k} 0 {LOADS[1][CONSTRAINT_LOAD] * 1e-12:.6g}"]
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.6g} 0 5p",
              "set wr_singlescale", "set wr_vecnames", "wrdata q.txt v(q0) v(q1)", "quit", ".endc", ".end"]
    run_plain(tmp_path, lines)
    data = read_vectors(tmp_path / "q.txt", ["v(q0)", "v(q1)"])
    t, start = data["time"], edge - r / 2
    assert settled(t, data["v(q0)"], vdd, start, True) and settled(t, data["v(q1)"], vdd, start, True), "Q was not clocked high"
    assert captured(t, data["v(q0)"], vdd, 0.0, start, stop), f"D rising at {late / 1e-12:.1f} ps (hold {hold / 1e-12:.1f} ps) lost Q"
    assert not crosses(t, data["v(q1)"], 0.5 * vdd, False, start, stop) and settled(t, data["v(q1)"], vdd, stop, True), \
        f"D rising at {early / 1e-12:.1f} ps was not captured"
