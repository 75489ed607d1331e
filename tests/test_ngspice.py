"""The kit's model section as include lines, and the CPU time of a running ngspice."""

import subprocess
from pathlib import Path

import pytest

from kappa_hold.ngspice import NgspiceError, corner_models, models, process_cpu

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
