"""Write the datasheet's table of figures from the values of a sign-off run."""
import csv
import statistics
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"

# The netlist that each bench simulates
VIEWS = {
    "array": "extraction, 16 cores",
    "array40": "extraction, 16 cores",
    "lot": "extraction of column 0, stand-in columns and idle rows",
    "access": "extraction of column 0, stand-in columns and idle rows",
    "pulse": "extraction of column 0, stand-in columns and idle rows",
    "standby": "extraction of column 0, stand-in columns",
    "wake": "extraction of column 0, stand-in columns and idle rows",
    "dac": "extraction, 3 cores, stand-in columns and idle rows",
    "spread": "extraction, 1 core",
    "trip": "schematic leaf cells",
    "tripmm": "schematic leaf cells",
    "delay": "schematic",
    "model": "model against the extraction",
    "threshold": "model against the extraction",
    "seq": "model and RTL",
    "reset": "RTL",
    "flow": "routed netlist",
}
# Rows whose figure comes from a schematic inside a bench of the extraction
SCHEMATIC_ROWS = {"source_headroom", "cascode_headroom", "switch_drop"}
# The read that a row's bench times, where the row's words leave it open
READS = {"access_time": "first read after wake-up", "pulse_pairing": "first read after wake-up"}


class FigureError(Exception):
    pass


# INPUTS
def read_rows(*configurations):
    """Each [[spec]] row of the configurations, by name."""
    rows = {}
    for path in configurations:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(path):
    """The values of each row, as (where, value) pairs, from the run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, TypeError, ValueError):
                raise FigureError(f"{path}: garbled line {line}") from None
    if not values:
        raise FigureError(f"{path}: no values")
    return values


# SUMMARY
def typical(pairs):
    """The value at tt, or the median of the tt samples, or None."""
    exact = [value for where, value in pairs if where == "tt"]
    if exact:
        return exact[0]
    samples = [value for where, value in pairs if where.startswith("tt")]
    return statistics.median(samples) if samples else None


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, values):
    lines = ["| Row | Figure | Limit | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise FigureError(f"row {name}: no view for bench {bench}")
        view = "schematic DAC" if name in SCHEMATIC_ROWS else VIEWS[bench]
        about = row.get("about", "") + (f", {READS[name]}" if name in READS else "")
        about += " (stretch)" if row.get("stretch") else ""
        pairs = values.get(name)
        if not pairs:
            lines.append(f"| {name} | {about} | {limit(row)} | | | | {row.get('unit', '')} | not measured |")
            continue
        found = [value for _, value in pairs]
        lines.append(f"| {name} | {about} | {limit(row)} | {number(min(found))} | {number(typical(pairs))} "
                     f"| {number(max(found))} | {row.get('unit', '')} | {view}, {bench} bench |")
    return "\n".join(lines)


def fill(document, text):
    """Put the table between the markers of the document."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise FigureError("the document must hold each marker once, begin before end")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py VALUES_CSV RUN DATASHEET")
    values_path, run, datasheet = sys.argv[1], sys.argv[2], Path(sys.argv[3])
    try:
        rows = read_rows("signoff/nouread.limits.toml", "signoff/nouread.toml")
        text = (f"Written by tools/figures.py from the values of {run}. Min and max are taken over every corner "
                "and mismatch sample that the row runs; typ is the value at tt, or the median of the tt samples.\n\n"
                + table(rows, read_values(values_path)))
        datasheet.write_text(fill(datasheet.read_text(), text))
    except (FigureError, OSError, KeyError) as error:
        sys.exit(f"figures: {error}")


if __name__ == "__main__":
    main()
