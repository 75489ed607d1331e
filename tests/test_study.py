import dataclasses
from pathlib import Path

import pytest

from kappa_hold import catalogue, study
from kappa_hold.ngspice import NgspiceError, read_vectors
from kappa_hold.study import ROLE_MAPS, StudyError, read_setup

CASES = Path(__file__).parent / "cases" / "study"
FIXTURES = Path(__file__).parent / "fixtures" / "study"
PS = 1e-12
TS = [1000 * PS, 300 * PS, 200 * PS, 100 * PS, 0.0]


def test_setup_is_read_between_the_points_around_10_percent():
    # 400 ps at the reference; the limit 440 ps lies a quarter of the way from 430 to 470 ps
    delays = [400 * PS, 402 * PS, 430 * PS, 470 * PS, None]
    setup, interpolated = read_setup(TS, delays)
    assert interpolated
    assert setup == pytest.approx(175 * PS, rel=1e-9, abs=0)


def test_a_sweep_just_past_10_percent_reads_setup_and_one_just_short_fails():
    setup, _ = read_setup(TS, [400 * PS, 401 * PS, 402 * PS, 403 * PS, 440.001 * PS])
    assert 0.0 < setup < 100 * PS
    with pytest.raises(StudyError, match="never grew"):
        read_setup(TS, [400 * PS, 401 * PS, 402 * PS, 403 * PS, 439.999 * PS])


def test_a_point_past_the_limit_that_did_not_capture_gives_the_last_point_within_it():
    setup, interpolated = read_setup(TS, [400 * PS, 402 * PS, 430 * PS, None, None])
    assert (setup, interpolated) == (200 * PS, False)


def test_a_sweep_that_never_captures_or_misses_its_first_point_fails():
    with pytest.raises(StudyError, match="first point"):
        read_setup(TS, [None] * 5)
    with pytest.raises(StudyError, match="first point"):
        read_setup(TS, [None, 400 * PS, 402 * PS, 430 * PS, 470 * PS])


def test_a_sweep_out_of_order_fails():
    with pytest.raises(StudyError, match="descending"):
        read_setup(list(reversed(TS)), [400 * PS] * 5)


def test_the_worst_state_is_the_greatest_in_either_order():
    assert study.worst([1.0, 3.0, 2.0]) == 3.0
    assert study.worst([3.0, 1.0]) == study.worst([1.0, 3.0]) == 3.0
    with pytest.raises(StudyError):
        study.worst([])


def test_ratios_set_the_cell_over_its_counterpart():
    figures = [(0, "setup_rise_ps", 60.0), (0, "clk_to_q_rise_ps", 400.0), (0, "setup_fall_ps", 80.0),
               (0, "clk_to_q_fall_ps", 480.0), (1, "setup_rise_ps", 40.0), (1, "clk_to_q_rise_ps", 360.0),
               (1, "setup_fall_ps", 90.0), (1, "clk_to_q_fall_ps", 360.0)]
    out = dict(study.ratios("setup", figures))
    assert out["ratio_clk_to_q_rise"] == pytest.approx(400 / 360)
    assert out["ratio_setup_plus_clk_to_q_fall"] == pytest.approx(560 / 450)


def test_the_role_map_holds_on_the_counterpart():
    roles = ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"]
    study.check_roles("sky130_fd_sc_hd__dfxtp_1", (FIXTURES / "counterpart.spice").read_text(), roles)


def test_a_role_not_driven_by_its_expected_devices_fails():
    roles = ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"]
    text = (FIXTURES / "counterpart_no_master.spice").read_text()
    with pytest.raises(StudyError, match="master .a_466_413. is not driven"):
        study.check_roles("sky130_fd_sc_hd__dfxtp_1", text, roles)


def test_a_role_map_naming_a_missing_net_fails():
    roles = dict(ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"], slave="a_999_999")
    with pytest.raises(StudyError, match="a_999_999 that the map gives slave is missing"):
        study.check_roles("sky130_fd_sc_hd__dfxtp_1", (FIXTURES / "counterpart.spice").read_text(), roles)


def test_a_counterpart_missing_from_build_extracted_fails(monkeypatch):
    cell = dataclasses.replace(catalogue.get("kh_lp__dfxtp_tg_1"), counterpart="sky130_fd_sc_hd__nocell")
    with pytest.raises(StudyError, match="no role map for the counterpart sky130_fd_sc_hd__nocell"):
        study.counterpart_part(cell)
    monkeypatch.setitem(ROLE_MAPS, "sky130_fd_sc_hd__nocell", ROLE_MAPS["sky130_fd_sc_hd__dfxtp_1"])
    with pytest.raises(StudyError, match="no extracted netlist build/extracted/sky130_fd_sc_hd__nocell.spice"):
        study.counterpart_part(cell)


def test_a_leakage_table_with_fewer_states_fails(monkeypatch):
    cell = catalogue.get("kh_lp__dfxtp_tg_1")
    part = study.Part(cell.name, ("CLK", "D"), Path("none"), (), {})
    states = [{"state": {"CLK": 0.0, "D": 0.0, "Q": 0.0}, "power": 1e-11}] * 8

    def fake(parts, corner, head, init, folder):
        return {part.name: states}, {}

    monkeypatch.setattr(study, "leakage", fake)
    with pytest.raises(StudyError, match="1 distinct leakage states, not 8"):
        study.sleep_leakage([part], None, [], [], "none")


def test_vectors_are_read_and_a_garbled_or_short_line_fails():
    data = read_vectors(CASES / "wrdata_good.txt", ["v(q0)", "i(vvpwr0)"])
    assert list(data["time"]) == [0.0, 1e-11, 2e-11]
    for case in ("wrdata_garbled.txt", "wrdata_short_line.txt", "none.txt"):
        with pytest.raises(NgspiceError):
            read_vectors(CASES / case, ["v(q0)", "i(vvpwr0)"])


def test_the_bench_outside_signoff_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert study.main(["setup", "kh_lp__dfxtp_tg_1"]) == 1
    assert "not run by signoff" in capsys.readouterr().err
