"""ngspice -p on one deck, in its own run folder, in the kit's compatibility mode."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

LIMITS = Path("signoff/kh_lp.limits.toml")
KIT = "sky130A"

# lines of ngspice's output that void a run
FAILURE = re.compile(r"^\s*(Error|error:|Fatal|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)",
                     re.IGNORECASE | re.MULTILINE)

PRINTED = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)

# the kit's compatibility mode, as the kit's spinit and signoff set it before every sky130 deck;
# without it the models of devices longer than 0.15 um evaluate differently
STARTUP = "set ngbehavior=hsa\n"
MODE = re.compile(r"^Note: Compatibility modes selected: hs a\s*$", re.MULTILINE)


class NgspiceError(RuntimeError):
    pass


def models():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"no model library at {path}")
    return path


SECTION_LINE = re.compile(r"^\.(param|include)\s", re.IGNORECASE)


def corner_models(process, library=None):
    """The lines of one process section of the kit's combined library, with each .include made
    absolute: the same model files that .lib loads, without ngspice reading the whole library
    (about 5 s of CPU per load). A section line that is neither .param nor .include fails."""
    library = Path(library) if library else models()
    if not library.is_file():
        raise NgspiceError(f"no model library at {library}")
    lines, inside = [], False
    for number, line in enumerate(library.read_text().splitlines(), start=1):
        words = line.split()
        if not inside:
            inside = len(words) == 2 and words[0].lower() == ".lib" and words[1] == process
            continue
        if words[:1] and words[0].lower() == ".endl":
            if not lines:
                raise NgspiceError(f"{library}: the section {process} is empty")
            return lines
        if not words or line.startswith("*"):
            continue
        if not SECTION_LINE.match(line):
            raise NgspiceError(f"{library}:{number}: section {process} has a line that is neither .param nor .include: {line}")
        if words[0].lower() == ".include":
            path = Path(" ".join(words[1:]).strip("'\""))
            path = path if path.is_absolute() else library.parent / path
            if not path.is_file():
                raise NgspiceError(f"{library}:{number}: section {process} includes {path}, which is missing")
            line = f".include {path}"
        lines.append(line)
    if inside:
        raise NgspiceError(f"{library}: the section {process} has no .endl")
    raise NgspiceError(f"{library}: no section {process}")


def startup(folder):
    """Writes the start-up file .spiceinit into a run folder. ngspice started in that folder
    without -n reads it before the deck, and reads no other user start-up file."""
    (Path(folder) / ".spiceinit").write_text(STARTUP)


def require_mode(output, name):
    """Fails unless ngspice reported, as it loaded the deck, that it runs in the kit's mode."""
    if not MODE.search(output):
        raise NgspiceError(f"{name}: ngspice did not report the kit's compatibility mode (ngbehavior=hsa), "
                           "so the deck was read without the start-up file")


def settings(limits=LIMITS):
    """Options and init lines of the locked limits file, which signoff uses for its own runs,
    and its corners by name."""
    path = Path(limits)
    if not path.is_file():
        raise NgspiceError(f"no limits file at {path}")
    data = tomllib.loads(path.read_text())
    spice = data.get("spice", {})
    options = spice.get("options")
    init = spice.get("init")
    if not options or not isinstance(init, list):
        raise NgspiceError(f"{path}: [spice] needs options and init")
    corners = {}
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    if not corners:
        raise NgspiceError(f"{path}: no [[corner]]")
    return options, init, corners


TICKS = os.sysconf("SC_CLK_TCK")


def process_cpu(pid):
    """User and system CPU seconds of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / TICKS
    except (OSError, IndexError, ValueError) as error:
        raise NgspiceError(f"no CPU time of process {pid}: {error}")


class Ngspice:
    """ngspice -p on one deck. Use as a context manager; the process quits on exit.

    load_cpu is the CPU time that ngspice took to read the deck, its models and the init lines.
    The class's totals sum the model loads, their CPU time, the transients and the operating
    points over every run of this Python process, for the studies' report."""

    totals = {"loads": 0, "load_cpu": 0.0, "transients": 0, "operating_points": 0}

    def __init__(self, deck, folder, init=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = Path(deck)
        self.transients = 0
        self.operating_points = 0
        self.points = 0
        self.loads = 1
        self._tag = 0
        self._files = 0
        self.load_cpu = None
        self._log = open(self.folder / "ngspice.log", "w")
        startup(self.folder)
        self._process = subprocess.Popen(
            ["ngspice", "-p", str(self.deck.resolve())], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        loaded = self.command("echo loaded")
        if FAILURE.search(loaded):
            self.close()
            raise NgspiceError(f"{self.deck}: ngspice could not load the deck:\n{_failures(loaded)}")
        try:
            require_mode(loaded, self.deck)
        except NgspiceError:
            self.close()
            raise
        for line in init:
            self.command(line)
        self.load_cpu = self.cpu_now()
        Ngspice.totals["loads"] += self.loads
        Ngspice.totals["load_cpu"] += self.load_cpu

    def cpu_now(self):
        """The CPU time of this ngspice process so far."""
        return process_cpu(self._process.pid)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.flush()
            except BrokenPipeError:
                pass
            self._process.wait()
        self._log.close()

    def command(self, text):
        """Send one command and return what ngspice printed for it."""
        self._tag += 1
        marker = f"@@done{self._tag}"
        try:
            self._process.stdin.write(f"{text}\necho {marker}\n")
            self._process.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError(f"{self.deck}: ngspice has quit before '{text}'")
        out = []
        for line in self._process.stdout:
            if line.strip() == marker:
                break
            out.append(line)
        else:
            raise NgspiceError(f"{self.deck}: ngspice quit during '{text}':\n{''.join(out[-20:])}")
        output = "".join(out)
        self._log.write(f"> {text}\n{output}")
        return output

    def checked(self, text):
        output = self.command(text)
        if FAILURE.search(output):
            raise NgspiceError(f"{self.deck}: '{text[:80]}' failed:\n{_failures(output)}")
        return output

    def alter_pwl(self, source, points):
        pairs = " ".join(f"{t:.12g} {v:.6g}" for t, v in points)
        self.checked(f"alter @{source}[pwl] = [ {pairs} ]")

    def alter(self, device, value):
        self.checked(f"alter {device} = {value:.6g}")

    def tran(self, step, stop, vectors):
        """One transient; returns time and the named vectors as arrays."""
        self.checked(f"tran {step:.6g} {stop:.12g}")
        self.transients += 1
        Ngspice.totals["transients"] += 1
        data = self._write(vectors)
        self.points += len(data["time"])
        return data

    def op(self, vectors):
        """One operating point; returns the named vectors as numbers."""
        self.checked("op")
        self.operating_points += 1
        Ngspice.totals["operating_points"] += 1
        output = self.checked("print " + " ".join(vectors))
        found = dict(PRINTED.findall(output))
        values = {}
        for name in vectors:
            text = found.get(name.lower())
            if text is None:
                raise NgspiceError(f"{self.deck}: the operating point printed no {name}")
            values[name] = float(text)
        return values

    def _write(self, vectors):
        self._files += 1
        name = f"wr{self._files}.txt"
        self.checked("set wr_singlescale")
        self.checked("set wr_vecnames")
        self.checked(f"wrdata {name} " + " ".join(vectors))
        path = self.folder / name
        data = read_vectors(path, vectors)
        path.unlink()
        return data


def read_vectors(path, vectors):
    """A wrdata file with one scale: time and each named vector as arrays."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise NgspiceError(f"{path}: unreadable vectors: {error}")
    width = len(vectors) + 1
    if table.shape[0] < 2 or table.shape[1] != width or not np.all(np.isfinite(table)):
        raise NgspiceError(f"{path}: expected {width} finite columns over two rows at least, found {table.shape}")
    data = {name: table[:, i + 1] for i, name in enumerate(vectors)}
    data["time"] = table[:, 0]
    return data


def _failures(output):
    return "\n".join(m.group(0) for m in FAILURE.finditer(output)) or output[-2000:]
