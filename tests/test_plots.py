from pathlib import Path

import pytest

from kappa_hold import plots
from kappa_hold.plots import PlotError

CASES = Path(__file__).parent / "cases" / "plots"


def test_a_sweep_is_read_with_its_gaps():
    ts, columns = plots.read_sweep(CASES / "sweep.csv")
    assert ts == [1000.0, 80.0, 70.0, 60.0]
    assert columns["sky130_fd_sc_hd__dfxtp_1_rise_ps"] == [359.752, 363.256, 366.791, None]


@pytest.mark.parametrize("case, message", [
    ("garbled.csv", "unreadable line"),
    ("extra_field.csv", "3 fields where the header has 2"),
    ("none.csv", "no setup sweep"),
])
def test_a_garbled_or_missing_sweep_fails(case, message):
    with pytest.raises(PlotError, match=message):
        plots.read_sweep(CASES / case)


def test_a_plot_is_written(tmp_path):
    out = plots.plot(CASES / "sweep.csv", tmp_path / "sweep.png")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
