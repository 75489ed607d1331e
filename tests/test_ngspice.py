"""The kit's model section as include lines, the kit's compatibility mode, and the CPU time of a
running ngspice."""

import re
import subprocess
from pathlib import Path

import pytest

from kappa_hold import ngspice
from kappa_hold.ngspice import Ngspice, NgspiceError, corner_models, models, process_cpu, require_mode

CASES = Path(__file__).parent / "cases" / "ngspice"


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_a_section_of_the_kit_gives_its_parameters_and_existing_model_files(process):
    lines = corner_models(process)
    includes = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    assert all(path.is_absolute() and path.is_file() for path in includes)
    assert models().parent / "continuous" / "models_fet.spice" in includes
    assert models().parent / "continuous" / f"parameters_fet_{process}.spice" in includes
    assert ".param corner_factor=1" in lines


def test_a_section_takes_its_includes_beside_the_library():
    assert corner_models("tt", CASES / "sections.lib.spice") == [
        ".param corner_factor=1", f".include {CASES / 'parameters.spice'}"]


@pytest.mark.parametrize("process, message", [
    ("nokit", "no section nokit"),
    ("empty", "the section empty is empty"),
    ("missing", "includes .*nofile.spice, which is missing"),
    ("open", "the section open has no .endl"),
])
def test_a_section_that_is_missing_empty_or_unfinished_fails(process, message):
    with pytest.raises(NgspiceError, match=message):
        corner_models(process, CASES / "sections.lib.spice")


def test_a_section_line_that_is_neither_param_nor_include_fails():
    with pytest.raises(NgspiceError, match=r"garbled.lib.spice:6: .*\.model nokit_nfet"):
        corner_models("tt", CASES / "garbled.lib.spice")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no model library"):
        corner_models("tt", tmp_path / "none.lib.spice")


def test_the_cpu_time_of_a_process_that_has_ended_is_not_found():
    process = subprocess.Popen(["true"])
    process.wait()
    with pytest.raises(NgspiceError, match=f"no CPU time of process {process.pid}"):
        process_cpu(process.pid)


def test_the_cpu_time_of_a_running_process_grows():
    process = subprocess.Popen(["python3", "-c", "while True: pass"])
    try:
        first = process_cpu(process.pid)
        assert first >= 0.0
        for _ in range(400):
            if process_cpu(process.pid) > first:
                break
            subprocess.run(["sleep", "0.01"])
        assert process_cpu(process.pid) > first
    finally:
        process.kill()
        process.wait()


def nfet_deck(folder):
    """One nfet_01v8 0.42/0.18 um at ss and 100 C, Vgs = Vds = 1.6 V; the mode moves its current."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* one nfet_01v8 at ss"] + corner_models("ss") + [
        ".option gmin=1e-15", ".temp 100", "vg g 0 1.6", "vd d 0 1.6",
        "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18", ".end"]
    (folder / "nfet.sp").write_text("\n".join(lines) + "\n")
    return folder / "nfet.sp"


def test_a_run_is_in_the_kit_mode_and_its_current_is_the_mode_s(tmp_path):
    deck = nfet_deck(tmp_path)
    with Ngspice(deck, tmp_path) as sim:
        current = -sim.op(["i(vd)"])["i(vd)"]
    assert current == pytest.approx(90.6e-6, rel=0.01)

    # the same circuit read without any start-up file gives the current of the default mode
    plain = tmp_path / "without"
    plain.mkdir()
    (plain / "nfet.sp").write_text(deck.read_text().replace(".end", ".control\nop\nprint -i(vd)\n.endc\n.end"))
    run = subprocess.run(["ngspice", "-n", "-b", "nfet.sp"], cwd=plain, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert "No compatibility mode selected" in run.stdout
    without = float(re.search(r"^-i\(vd\) = (\S+)", run.stdout, re.M).group(1))
    assert without == pytest.approx(84.5e-6, rel=0.01)


def test_a_run_whose_start_up_file_lacks_the_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "STARTUP", "set num_threads=1\n")
    with pytest.raises(NgspiceError, match="compatibility mode"):
        with Ngspice(nfet_deck(tmp_path), tmp_path):
            pass


def test_a_run_whose_start_up_file_sets_another_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "STARTUP", "set ngbehavior=ps\n")
    with pytest.raises(NgspiceError, match="compatibility mode"):
        with Ngspice(nfet_deck(tmp_path), tmp_path):
            pass


@pytest.mark.parametrize("output", [
    "",
    "Note: No compatibility mode selected!\n",
    "Note: Compatibility modes selected: ps\n",
    "Note: Compatibility modes selected: hs\n",
    "Note: Compatibility modes selected: hs a lt\n",
    "Note: Compatibility modes sel\n",
])
def test_output_that_does_not_report_the_mode_fails(output):
    with pytest.raises(NgspiceError, match="compatibility mode"):
        require_mode(output, "deck.sp")


def test_output_that_reports_the_mode_passes():
    require_mode("Circuit: * one\nNote: Compatibility modes selected: hs a\n\nDoing analysis\n", "deck.sp")
