import pytest

from kappa_hold import sweep
from kappa_hold.sweep import SweepError


def test_currents_are_read_by_device():
    log = "i(vd0) = -2.1e-12\ni(vd1) = 3.0e-13\n"
    assert sweep.currents(log, 2) == [2.1e-12, 3.0e-13]


@pytest.mark.parametrize("log, message", [
    ("i(vd0) = 1e-12\n", "no current printed for device 1"),
    ("Error: unknown model\ni(vd0) = 1e-12\ni(vd1) = 1e-12\n", "ngspice reported"),
    ("i(vd0) = nan\ni(vd1) = 1e-12\n", "current is nan"),
])
def test_a_missing_failed_or_garbled_current_fails(log, message):
    with pytest.raises(SweepError, match=message):
        sweep.currents(log, 2)


def results(values):
    """pfet sizes with the drawn off current given at tt, ss and ff."""
    return {f"pfet {w} {l}": {c: {"drawn": v, "bare": v} for c, v in zip(("tt", "ss", "ff"), triple)}
            for (w, l), triple in values.items()}


def test_a_size_gains_only_below_the_reference_at_every_corner():
    found = sweep.gains(results({
        ("0.42", "0.15"): (2.0, 1.0, 4.0),
        ("0.55", "0.15"): (1.4, 0.9, 3.9),
        ("0.64", "0.15"): (1.4, 1.0, 3.9),
        ("0.75", "0.15"): (2.1, 0.5, 3.0),
    }), "pfet")
    # 0.64 ties at ss and 0.75 leaks more at tt
    assert found == [(0.55, 0.15)]
