"""The retention bench's supply current at the end of the 1 ms hold against the leakage study's
operating point in the same state, both as the last signoff run printed them. The transient is a
second simulation of the sleep leakage figure. Runs after `make all` (the `built` mark)."""

from pathlib import Path

import pytest

from kappa_hold.comparison import read_log

pytestmark = pytest.mark.built

SPEC = Path(__file__).parent.parent / "build" / "signoff" / "kh_lp" / "spec"
VDD = 1.8


def test_the_current_after_1_ms_agrees_with_the_leakage_operating_point():
    """kh_lp__dfxtp_tg_1 at tt, the clock stopped low with Q at 1 and D at 0: the mean supply
    current over the last 100 us of the hold lies within 10% of the leakage study's power in the
    state !CLK&!D&Q over the supply."""
    retention = read_log(SPEC / "retention_dfxtp_tg_1" / "tt" / "command.log")
    leakage = read_log(SPEC / "leakage_dfxtp_tg_1" / "tt" / "command.log")
    transient = retention["retention_clk0_q1_current_pa"]
    point = leakage["leakage_clk0_d0_q1_pw"] / VDD
    assert retention["retention_clk0_q1_held"] == 1
    assert transient == pytest.approx(point, rel=0.10)
