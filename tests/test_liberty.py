"""The Liberty writer, and the committed Verilog models' specify figures against the committed
typical Liberty."""

import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kappa_hold import catalogue
from kappa_hold.characterise.run import Corner
from kappa_hold.views import liberty

ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "kh_lp__tt_025C_1v80.lib"


def test_library_names_follow_the_kit():
    assert liberty.library_name(Corner("tt", "tt", 1.8, 25)) == "kh_lp__tt_025C_1v80"
    assert liberty.library_name(Corner("ss", "ss", 1.6, 100)) == "kh_lp__ss_100C_1v60"
    assert liberty.library_name(Corner("ff", "ff", 1.95, -40)) == "kh_lp__ff_n40C_1v95"


def test_the_liberty_writer_loads_no_part_of_the_characteriser():
    # the grid that both use lives in kappa_hold.grid, so that no import circle remains
    loaded = subprocess.run([sys.executable, "-c", "import sys, kappa_hold.views.liberty\n"
                             "print(' '.join(sorted(m for m in sys.modules if m.startswith('kappa_hold'))))"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert "kappa_hold.views.liberty" in loaded and "kappa_hold.grid" in loaded
    assert not [m for m in loaded if m.startswith("kappa_hold.characterise")]


def test_energy_is_taken_less_the_leakage_over_its_window():
    # 20 fJ over 2 ns, less 10 nW over 2 ns (0.02 fJ), in pJ
    assert liberty._energy([20e-15], [2e-9], 10e-9) == [pytest.approx(0.01998)]
    assert liberty._energy([[20e-15, 10e-15]], [[2e-9, 1e-9]], 10e-9) == [[pytest.approx(0.01998), pytest.approx(0.00999)]]


def test_a_missing_lef_or_result_stops_the_writer(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "BUILD", tmp_path)
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.width(cell)
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / f"{cell.name}.lef").write_text("MACRO kh_lp__dfxtp_tg_1\nEND kh_lp__dfxtp_tg_1\n")
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.width(cell)
    with pytest.raises(liberty.LibertyError, match="no characterisation results"):
        liberty.results("tt", cell)


def test_a_missing_typical_liberty_stops_the_verilog_delays(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no typical Liberty"):
        liberty.specify(tmp_path / "none.lib", catalogue.get("kh_lp__dfxtp_tg_1"))


# ---------------------------------------------------------------- committed views

NUMBER = re.compile(r"-?\d+\.\d+")


def cell_group(name):
    library = parse_liberty(TYPICAL.read_text())
    found = [c for c in library.get_groups("cell") if c.args[0] == name]
    assert len(found) == 1
    return found[0]


def lookup(group, pin, related, kind, table, coordinates):
    """A table entry found by the index values that the comment names."""
    pins = {p.args[0]: p for p in group.get_groups("pin")}
    arcs = [t for t in pins[pin].get_groups("timing") if t["related_pin"] == related and t["timing_type"] == kind]
    assert len(arcs) == 1, (pin, related, kind)
    tables = arcs[0].get_groups(table)
    assert len(tables) == 1
    values = tables[0].get_array("values")
    positions = []
    for axis, value in zip(("index_1", "index_2"), coordinates):
        index = [float(v) for v in tables[0].get_array(axis)[0]]
        matches = [k for k, v in enumerate(index) if abs(v - value) < 1e-6]
        assert len(matches) == 1, (axis, value, index)
        positions.append(matches[0])
    if len(positions) == 2:
        return float(values[positions[0]][positions[1]])
    return float(values[0][positions[0]])


# the arc that each kind of specify line names: (pin, related pin, timing type, tables)
ARCS = {
    "cell_rise and cell_fall of Q from CLK": ("Q", "CLK", "rising_edge", ("cell_rise", "cell_fall")),
    "rise_constraint of setup_rising and hold_rising of D": None,
    "fall_constraint of setup_rising and hold_rising of D": None,
    "rise_constraint and fall_constraint of min_pulse_width of CLK": ("CLK", "CLK", "min_pulse_width",
                                                                       ("rise_constraint", "fall_constraint")),
    "cell_fall of Q from RESET_B": ("Q", "RESET_B", "clear", ("cell_fall", "cell_fall")),
    "rise_constraint of recovery_rising and removal_rising of RESET_B": None,
    "fall_constraint of min_pulse_width of RESET_B": ("RESET_B", "RESET_B", "min_pulse_width", ("fall_constraint",)),
}


def expected(group, entry):
    head, where = entry.split(" at ", 1)
    where = where.split(";")[0]
    coordinates = [float(v) for v in re.findall(r"(\d+(?:\.\d+)?) (?:ns|pF)", where)]
    if head.endswith("of setup_rising and hold_rising of D"):
        table = head.split(" ")[0]
        return [lookup(group, "D", "CLK", kind, table, coordinates) for kind in ("setup_rising", "hold_rising")]
    if head.endswith("of recovery_rising and removal_rising of RESET_B"):
        return [lookup(group, "RESET_B", "CLK", kind, "rise_constraint", coordinates)
                for kind in ("recovery_rising", "removal_rising")]
    pin, related, kind, tables = ARCS[head]
    return [lookup(group, pin, related, kind, table, coordinates) for table in tables]


@pytest.mark.parametrize("cell", catalogue.drawn(), ids=lambda c: c.name)
def test_each_specify_figure_is_the_liberty_entry_that_it_names(cell):
    text = (ROOT / "verilog" / f"{cell.name}.v").read_text()
    block = text[text.index("    specify"):text.index("    endspecify")]
    lines = block.splitlines()[1:]
    pairs = []
    k = 0
    while k < len(lines):
        assert lines[k].strip().startswith("// "), lines[k]
        entry = lines[k].strip()[3:]
        body = []
        k += 1
        while k < len(lines) and not lines[k].strip().startswith("//"):
            body.append(lines[k].strip())
            k += 1
        pairs.append((entry, " ".join(body)))
    assert len(pairs) == (7 if "RESET_B" in cell.pins else 4)
    group = cell_group(cell.name)
    for entry, body in pairs:
        figures = [float(v) for v in NUMBER.findall(body)]
        wanted = expected(group, entry)
        assert len(figures) == len(wanted), (entry, body)
        for figure, value in zip(figures, wanted):
            # three decimals in ns: within half a ps, which a value that ends in 5 reaches exactly
            assert figure == pytest.approx(value, abs=0.0005 + 1e-12), (entry, body)
