"""The diffusion of each contacted node of kh_lp__dfxtp_tg_1 as the layout report states it,
against the ad, as, pd and ps of the netlist that signoff extracted from the same GDS. Runs after
`make all` (the `built` mark)."""

import json
import sys
from pathlib import Path

import pytest

import kappa_hold.layout  # noqa: F401

pytestmark = pytest.mark.built

diffusion = sys.modules["kappa_hold.layout.diffusion"]
BUILD = Path(__file__).parent.parent / "build"


def test_reported_diffusion_agrees_with_the_extraction_within_5_percent():
    name = "kh_lp__dfxtp_tg_1"
    solved = json.loads((BUILD / "layout" / f"{name}.json").read_text())["solved"]
    report = diffusion.reported(solved["regions"])
    netlist = diffusion.extracted((BUILD / "extracted" / f"{name}.spice").read_text())
    assert len(report) == 16
    assert diffusion.disagreements(report, netlist, 0.05) == []
