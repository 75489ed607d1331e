"""A plain ngspice -b deck, for the tests that check a figure with a second simulation."""

import subprocess

from kappa_hold.ngspice import require_mode, startup


def run_plain(folder, lines):
    """Writes the lines as plain.sp in the folder, runs ngspice -b on it in the kit's mode, and
    returns what it printed; fails unless ngspice exits with 0 and reports the mode."""
    (folder / "plain.sp").write_text("\n".join(lines) + "\n")
    startup(folder)
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    require_mode(log, folder / "plain.sp")
    return log
