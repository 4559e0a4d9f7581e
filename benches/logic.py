import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import model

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
        "plusargs": ["+pattern=tests/cases/seq_pattern.txt"],
        "figures": ["failures", "words_checked", "n_wake", "n_wake_least"],
        "model": True,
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


def simulate(name, folder, sources=None, plusargs=()):
    """Compile and run one Icarus bench in folder, and return its output and figures."""
    bench = BENCHES[name]
    sources = sources or bench["sources"]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    with open(folder / f"{name}.log", "w") as log:
        run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(image)] + [str(s) for s in sources], log)
        output = run(["vvp", "-n", str(image)] + bench["plusargs"] + list(plusargs), log)
    return output, read_figures(output, bench["figures"])


def model_parameters(folder):
    """The model's parameter file, from the block runs of the model bench in this run."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"no corner to simulate the blocks at: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values, _ = model.block_runs(folder, header, netlist, vdd)
    except (model.BenchError, OSError) as error:
        raise BenchError(str(error)) from None
    params = folder / "model.params"
    model.write_parameters(params, values, f"Block runs of bench seq at corner {corner}")
    return params


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: logic.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    name = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / name))
    try:
        plusargs = [f"+params={model_parameters(folder)}"] if BENCHES[name].get("model") else []
        output, _ = simulate(name, folder, plusargs=plusargs)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    model.print_deck_cpu()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
