"""Command line: python -m kappa_hold.plots [SWEEP_CSV ...]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPEC = Path("build/signoff/kh_lp/spec")
OUT = Path("build/doc")


class PlotError(RuntimeError):
    pass


def read_sweep(path):
    """The setup sweep that the study wrote: ts in ps, and CLK to Q in ps of each column, None
    where that search did not try the ts or Q was not captured."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no setup sweep {path}; signoff run writes it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two points")
    names = lines[0].split(",")
    if names[0] != "ts_ps" or len(names) < 2:
        raise PlotError(f"{path}: the header is not ts_ps and columns of CLK to Q")
    ts, columns = [], {name: [] for name in names[1:]}
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(names):
            raise PlotError(f"{path}: {len(cells)} fields where the header has {len(names)}")
        try:
            ts.append(float(cells[0]))
            for name, cell in zip(names[1:], cells[1:]):
                columns[name].append(float(cell) if cell else None)
        except ValueError:
            raise PlotError(f"{path}: unreadable line: {line}")
    return ts, columns


def plot(path, out):
    ts, columns = read_sweep(path)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, values in columns.items():
        # the first point is the reference, far from the others
        points = [(t, v) for t, v in zip(ts[1:], values[1:]) if v is not None]
        axes.plot([t for t, _ in points], [v for _, v in points], marker=".", label=name.replace("_ps", ""))
    axes.set_xlabel("D before CLK, ts (ps)")
    axes.set_ylabel("CLK to Q (ps)")
    axes.invert_xaxis()
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Setup sweep at {path.parent.parent.name}, CLK slew 0.15 ns, D slew 0.05 ns, 5 fF")
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    plt.close(figure)
    return out


def main(argv):
    paths = [Path(p) for p in argv] or sorted(SPEC.glob("setup_*/tt/setup/sweep.csv"))
    if not paths:
        print(f"no setup sweep under {SPEC}; run signoff first", file=sys.stderr)
        return 1
    try:
        for path in paths:
            bench = path.parent.parent.parent.name
            print(f"wrote {plot(path, OUT / f'{bench}_tt.png')}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
