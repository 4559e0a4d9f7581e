import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")

HEADING = re.compile(r"^Corner: (\w+) (max|min)$")
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def stage_folder(kind):
    return WORK / kind / "sky130hd" / "nouread_seq" / "base"


def route_violations(path):
    """Detailed-route DRC count from the route stage's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path}: no route violation count")
    return value


def corner_slacks(path):
    """Worst slack of each corner and delay kind, {(corner, 'max'|'min'): ns}.

    The report holds one 'report_checks -format slack_only' table for each heading
    'Corner: NAME max|min', with one row for each path group.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    slacks = {}
    key = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        heading = HEADING.match(text)
        row = ROW.match(text)
        if heading:
            key = heading.groups()
            if key in slacks:
                raise ReportError(f"{path}:{number}: corner {' '.join(key)} repeated")
            slacks[key] = None
        elif not text or set(text) == {"-"} or text.split() == ["Group", "Slack"]:
            continue
        elif row and key is not None:
            value = float(row.group(2))
            slacks[key] = value if slacks[key] is None else min(slacks[key], value)
        else:
            raise ReportError(f"{path}:{number}: unexpected line: {text!r}")
    for corner in CORNERS:
        for delay in ("max", "min"):
            if slacks.get((corner, delay)) is None:
                raise ReportError(f"{path}: no {delay} slack at corner {corner}")
    extra = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if extra:
        raise ReportError(f"{path}: unknown corner {', '.join(extra)}")
    return slacks


def figures(route_json, corners_report):
    """The flow's figures, the slacks worst over the corners."""
    slacks = corner_slacks(corners_report)
    result = {"route_violations": route_violations(route_json)}
    for corner in CORNERS:
        result[f"{corner}_setup_slack_ns"] = slacks[(corner, "max")]
        result[f"{corner}_hold_slack_ns"] = slacks[(corner, "min")]
    result["setup_slack_ns"] = min(slacks[(corner, "max")] for corner in CORNERS)
    result["hold_slack_ns"] = min(slacks[(corner, "min")] for corner in CORNERS)
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: flow.py", file=sys.stderr)
        return 2
    # The flow's own output goes to a log, where no line of it can pass for a figure.
    log_path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"error: flow/run.sh exited with {done.returncode}, log in {log_path}", file=sys.stderr)
        return 1
    route_json = stage_folder("logs") / "5_2_route.json"
    corners_report = stage_folder("reports") / "6_corners.rpt"
    try:
        result = figures(route_json, corners_report)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
