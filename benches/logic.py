import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "reset": {
        "top": "tb_reset",
        "sources": ["benches/tb_reset.sv", "rtl/nouread_seq.sv"],
        "plusargs": [],
        "figures": ["unknown_outputs"],
    },
    "seq": {
        "top": "tb_seq",
        "sources": ["benches/tb_seq.sv", "rtl/nouread_seq.sv", "model/nouread_model.sv"],
        "plusargs": ["+params=tests/cases/model_tt.params", "+pattern=tests/cases/seq_pattern.txt"],
        "figures": ["failures", "words_checked"],
    },
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Return {name: int} for each of names, printed exactly once as 'name = N'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing: " + ", ".join(missing))
    return found


def run(command, log):
    """Run one tool, append its output to log, and fail on a non-zero exit."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def simulate(name, folder, sources=None):
    """Compile and run one Icarus bench in folder, and return its output and figures."""
    bench = BENCHES[name]
    sources = sources or bench["sources"]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    with open(folder / f"{name}.log", "w") as log:
        run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)] + [str(s) for s in sources], log)
        output = run(["vvp", "-n", str(image)] + bench["plusargs"], log)
    return output, read_figures(output, bench["figures"])


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: logic.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / name))
    try:
        output, _ = simulate(name, folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
