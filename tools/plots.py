"""Draw the datasheet's curves from the runs that `make plots` and `make model-records` leave under build."""
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CODES = (10, 12, 14, 16, 18)
PAIRED = {10: 3, 12: 2, 14: 1, 16: 0, 18: 0}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class PlotError(Exception):
    pass


# INPUTS
def read_figures(path):
    """The 'name = number' lines of a run's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def corner_figures(folder, bench, names):
    """Each corner's values of the named figures, from build/plots/BENCH/spec/BENCH/CORNER/run.log."""
    table = {}
    for corner in CORNERS:
        figures = read_figures(Path(folder) / bench / "spec" / bench / corner / "run.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotError(f"{bench} at {corner}: no figure {missing[0]}")
        table[corner] = [figures[name] for name in names]
    return table


def read_curves(path):
    """Current against bitline voltage for each code, from the curves bench's table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    curves = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                code, level, current = int(row["code_ua"]), int(row["bitline_mv"]), float(row["current_ua"])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: garbled row {row}") from None
            curves.setdefault(code, []).append((level / 1000, current))
    if sorted(curves) != list(CODES):
        raise PlotError(f"{path}: codes {sorted(curves)}")
    return {code: sorted(points) for code, points in curves.items()}


def read_thresholds(path):
    """Threshold resistance of each code at its paired setting, by corner, from the model records."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                corner, code, setting = row["corner"], int(row["code_ua"]), int(row["setting"])
                ohms = float(row["ohms"])
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: garbled row {row}") from None
            if setting == PAIRED[code]:
                found[(corner, code)] = ohms / 1e3
    missing = [(c, k) for c in CORNERS for k in CODES if (c, k) not in found]
    if missing:
        raise PlotError(f"{path}: no threshold for code {missing[0][1]} at {missing[0][0]}")
    return {corner: [found[(corner, code)] for code in CODES] for corner in CORNERS}


# PLOTS
def plot_curves(curves, png):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for code in CODES:
        volts, currents = zip(*curves[code])
        axes.plot(volts, currents, marker=".", label=f"code {code} uA")
        axes.axhspan(code * 0.88, code * 1.12, alpha=0.06)
    axes.axvline(1.1, color="grey", linestyle=":")
    axes.set_xlabel("bitline voltage (V)")
    axes.set_ylabel("mean current in the pulse (uA)")
    axes.set_title("Code current into the bitline, tt, extracted core")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def plot_by_corner(table, labels, xlabel, ylabel, title, png):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        axes.plot(labels, table[corner], marker="o", label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py BUILD_PLOTS DOC")
    folder, doc = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        curves = read_curves(folder / "curves" / "spec" / "curves" / "tt" / "curves.csv")
        access = corner_figures(folder, "access", [f"access_{code}ua_ns" for code in CODES])
        widths = corner_figures(folder, "delay", [f"tp{setting}_ns" for setting in range(4)])
        thresholds = read_thresholds(Path("build/model/thresholds.csv"))
    except PlotError as error:
        sys.exit(f"plots: {error}")
    plot_curves(curves, doc / "code_current.png")
    plot_by_corner(access, list(CODES), "code (uA), on its paired pulse setting", "access time (ns)",
                   "RP rising to SO at mid-supply, unprogrammed cell", doc / "access_time.png")
    plot_by_corner(widths, ["0", "1", "2", "3"], "PSEL", "pulse width (ns)",
                   "Read pulse width of nr_pulse, schematic", doc / "pulse_width.png")
    plot_by_corner(thresholds, list(CODES), "code (uA), on its paired pulse setting", "threshold (kohm)",
                   "Cell resistance where a read turns from 0 to 1, model", doc / "threshold.png")


if __name__ == "__main__":
    main()
