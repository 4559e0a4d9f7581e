import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model import BenchError, read_figures  # noqa: E402
from model import read_thresholds as read_model_thresholds  # noqa: E402

LIMITS = ROOT / "signoff" / "nouread.limits.toml"
BUILD = ROOT / "build" / "model"
CODES = (10, 12, 14, 16, 18)
SETTINGS = (0, 1, 2, 3)
PAIRED = {10: 3, 12: 2, 14: 1, 16: 0, 18: 0}
BITS = 256
IBIAS = 2e-6
PATTERN = re.compile(r"^pattern code (\d+) setting (\d): (\d+) wrong bits of (\d+)$")
COMMAND_FIGURES = tuple(f"{kind}{code}_{unit}" for read in ("access", "after") for code in CODES
                        for kind, unit in ((f"model_{read}", "ns"), (f"transistor_{read}", "ns"),
                                           (f"{read}_error", "pct"))) + ("access_error_pct", "after_error_pct", "cpu_s")
PARAMETER_FIGURES = tuple(f"{name}{code}_{unit}" for name, unit in (
    ("i_code", "ua"), ("v_step", "v"), ("v_step_one", "v"), ("v_step_zero", "v"), ("c_low", "ff"),
    ("c_low_one", "ff"), ("c_low_zero", "ff"), ("v_knee", "v"), ("c_high", "ff"), ("t_sense", "ns"))
    for code in CODES) + (
    "v_trip_v", "v_clamp_v", "t_pulse0_ns", "t_pulse1_ns", "t_pulse2_ns", "t_pulse3_ns", "t_wake_us", "t_rp_ns")


class RecordError(Exception):
    pass


# OUTPUTS
def read_thresholds(text):
    """Threshold resistance in ohms of every code and setting."""
    try:
        return read_model_thresholds(text, [(code, setting) for code in CODES for setting in SETTINGS])
    except BenchError as problem:
        raise RecordError(str(problem)) from None


def read_pattern(text):
    """Wrong bits of each code at its paired setting."""
    found = {}
    for line in text.splitlines():
        match = PATTERN.match(line.strip())
        if match:
            code, setting, wrong, bits = (int(field) for field in match.groups())
            if setting != PAIRED.get(code) or bits != BITS:
                raise RecordError(f"unexpected read: {line.strip()}")
            found[code] = wrong
        elif line.startswith("pattern code"):
            raise RecordError(f"unread line: {line.strip()}")
    missing = [code for code in CODES if code not in found]
    if missing:
        raise RecordError(f"no pattern read at code {missing[0]}")
    return found


def read_command_log(path):
    """The figures that the model bench printed for one corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        figures = read_figures(path.read_text(), str(path))
    except BenchError as problem:
        raise RecordError(str(problem)) from None
    missing = [name for name in COMMAND_FIGURES + PARAMETER_FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path}: {missing[0]} missing")
    return figures


# RUNS
def corner_supply(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise RecordError(f"no corner {corner} in {LIMITS}")
    return corners[corner]["vdd"]


def compile_bench(name):
    binary = BUILD / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "nouread_model.sv"),
         str(ROOT / "model" / f"{name}.sv")])
    return binary


def run(command):
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited with {done.returncode}: {done.stdout}{done.stderr}")
    return done.stdout


def corner_folder(corner):
    return BUILD / corner / "spec" / "model" / corner


def simulate(binary, corner):
    params = corner_folder(corner) / "model.params"
    if not params.is_file():
        raise RecordError(f"{params}: missing, run signoff sim signoff/nouread.toml model --corner {corner} "
                          f"--out build/model/{corner}")
    return run(["vvp", "-n", str(binary), f"+params={params}", f"+vdd={corner_supply(corner)}", f"+ibias={IBIAS}"])


# TABLES
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report(corners, access, thresholds, patterns):
    kohm = {corner: {key: f"{ohms / 1e3:.1f}" for key, ohms in found.items()} for corner, found in thresholds.items()}
    sections = [
        "Parameters",
        table(["Parameter", *corners],
              [[name, *(f"{access[c][name]:.4g}" for c in corners)] for name in PARAMETER_FIGURES]),
        "Access of each code on its paired setting",
        table(["Figure", *corners], [[name, *(f"{access[c][name]:.4g}" for c in corners)] for name in COMMAND_FIGURES]),
        "Threshold at the paired setting, kohm",
        table(["Code (uA)", "Setting", *corners],
              [[str(code), str(PAIRED[code]), *(kohm[c][(code, PAIRED[code])] for c in corners)] for code in CODES]),
        "Threshold of every code and setting, kohm",
        table(["Code (uA)", "Setting", *corners],
              [[str(code), str(setting), *(kohm[c][(code, setting)] for c in corners)]
               for code in CODES for setting in SETTINGS]),
        f"Random pattern, wrong bits of {BITS}",
        table(["Code (uA)", "Setting", *corners],
              [[str(code), str(PAIRED[code]), *(str(patterns[c][code]) for c in corners)] for code in CODES]),
    ]
    return "\n\n".join(sections) + "\n"


def main(corners):
    if not corners:
        raise RecordError("give the corners")
    BUILD.mkdir(parents=True, exist_ok=True)
    threshold_bench = compile_bench("tb_threshold")
    pattern_bench = compile_bench("tb_pattern")
    access, thresholds, patterns = {}, {}, {}
    for corner in corners:
        access[corner] = read_command_log(corner_folder(corner) / "command.log")
        thresholds[corner] = read_thresholds(simulate(threshold_bench, corner))
        patterns[corner] = read_pattern(simulate(pattern_bench, corner))
    lines = ["corner,code_ua,setting,ohms"]
    lines += [f"{corner},{code},{setting},{ohms:.6g}" for corner in corners
              for (code, setting), ohms in sorted(thresholds[corner].items())]
    (BUILD / "thresholds.csv").write_text("\n".join(lines) + "\n")
    print(report(corners, access, thresholds, patterns), end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
