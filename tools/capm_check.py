import argparse
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# The MIM straddle rule is in the kit's full KLayout deck but not in the decks that signoff
# runs, so its lines are taken from the kit's deck as they stand and run alone.
RULE = "capm.10"
LAYERS = ["diff", "tap", "nwell", "poly", "li", "m1", "capm"]
WILDCARDS = ["li_wildcard", "m1_wildcard"]


class CheckError(Exception):
    pass


def default_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"


def deck_text(path):
    try:
        text = ElementTree.parse(path).getroot().findtext("text")
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit's deck {path}: {error}")
    if not text:
        raise CheckError(f"no DRC text in the kit's deck {path}")
    return text


def rule_lines(text):
    lines = text.splitlines()
    picked = []

    # LAYER DEFINITIONS
    for name in WILDCARDS + LAYERS:
        found = [line for line in lines if re.match(rf"^{name}\s*=", line)]
        if len(found) != 1:
            raise CheckError(f"{len(found)} definitions of {name} in the kit's deck")
        picked.append(found[0])

    # RULE LINES
    checks = [line for line in lines if f'.output("{RULE}"' in line]
    if not checks:
        raise CheckError(f"no {RULE} lines in the kit's deck")
    used = set(re.findall(r"\b[a-z][a-z0-9]*\b", " ".join(checks)))
    missing = [name for name in ("capm", "nwell", "diff", "tap", "poly", "li", "m1") if name not in used]
    if missing:
        raise CheckError(f"{RULE} lines do not name {', '.join(missing)}")
    return picked + checks


def write_deck(lines, path):
    body = ["source($input)", f'report("{RULE}", $report)', "deep", "threads(1)"] + lines
    path.write_text("\n".join(body) + "\n")


def count_markers(report):
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the report {report}: {error}")
    if root.tag != "report-database":
        raise CheckError(f"{report} is not a report database")
    items = root.find("items")
    if items is None:
        raise CheckError(f"{report} has no items section")
    return len(items.findall("item"))


def check_layout(layout, deck, work):
    layout = Path(layout).resolve()
    if not layout.is_file() or layout.stat().st_size == 0:
        raise CheckError(f"missing layout {layout}")
    report = work / f"{layout.stem}.capm.lyrdb"
    if report.exists():
        report.unlink()
    try:
        run = subprocess.run(
            ["klayout", "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={report}"],
            capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise CheckError("klayout is not installed")
    except subprocess.TimeoutExpired:
        raise CheckError(f"klayout timed out on {layout}")
    if run.returncode != 0:
        raise CheckError(f"klayout failed on {layout}: {run.stderr.strip()[-400:]}")
    return count_markers(report)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck")
    parser.add_argument("--work")
    parser.add_argument("layouts", nargs="*")
    args = parser.parse_args(argv)
    try:
        if not args.layouts:
            raise CheckError("no layout given")
        deck = Path(args.deck) if args.deck else default_deck()
        work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="capm_"))
        work.mkdir(parents=True, exist_ok=True)
        work = work.resolve()
        own_deck = work / "capm.drc"
        write_deck(rule_lines(deck_text(deck)), own_deck)
        total = 0
        for layout in args.layouts:
            markers = check_layout(layout, own_deck, work)
            print(f"{Path(layout).name}: {markers} {RULE} markers")
            total += markers
    except CheckError as error:
        print(f"capm check failed: {error}")
        return 1
    if total:
        print(f"{RULE}: {total} markers, the MIM plates straddle a lower layer")
        return 1
    print(f"{RULE}: no markers in {len(args.layouts)} layouts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
