from pathlib import Path

import pytest

from kappa_hold import comparison
from kappa_hold.comparison import ComparisonError

CASES = Path(__file__).parent / "cases" / "comparison"


def test_a_study_output_is_read():
    assert comparison.read_log(CASES / "good.log") == {
        "clk_to_q_rise_ps": 405.251, "kit_clk_to_q_rise_ps": 359.752, "ratio_clk_to_q_rise": 1.12647}


@pytest.mark.parametrize("case, message", [
    ("garbled_value.log", "unreadable value"),
    ("garbled_name.log", "unreadable figure line"),
    ("none.log", "no study output"),
])
def test_a_garbled_or_missing_output_fails(case, message):
    with pytest.raises(ComparisonError, match=message):
        comparison.read_log(CASES / case)


def test_kit_widths_come_from_the_kit_lef():
    assert comparison.kit_sites("sky130_fd_sc_hd__dfxtp_1") == 16
    assert comparison.kit_sites("sky130_fd_sc_hd__dfrtp_1") == 20
    with pytest.raises(ComparisonError, match="no SIZE for sky130_fd_sc_hd__nocell"):
        comparison.kit_sites("sky130_fd_sc_hd__nocell")
