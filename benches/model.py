import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from readcheck import WaveformError, crossings, read_waveforms, value_at

ROOT = Path(__file__).resolve().parent.parent
CODES = (10, 12, 14, 16, 18)
SETTINGS = (0, 1, 2, 3)
NOMINAL_BIAS_UA = 2.0
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
TRACE_TIMES_NS = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)


class BenchError(Exception):
    pass


# FIGURES
def read_figures(text, source):
    """Every 'name = number' line of a run's output; an error line or a bad number fails."""
    figures = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise BenchError(f"{source}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number: {field}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise BenchError(f"{source}: {name} printed twice")
        figures[name] = value
    return figures


def need(figures, name, source):
    if name not in figures:
        raise BenchError(f"{source}: {name} missing")
    return figures[name]


def check_failures(figures, source):
    """Every deck counts the measures that it could not take."""
    count = need(figures, "failures", source)
    if count != 0:
        raise BenchError(f"{source}: {count:g} failed measures")


def positive(figures, name, source):
    value = need(figures, name, source)
    if value <= 0:
        raise BenchError(f"{source}: {name} = {value} is not positive")
    return value


# PARAMETERS
def parameters(trip, core, pulse, wake, access):
    """Model parameters in SI units from the figures of the block and access runs.

    Each code current is scaled to the nominal 2 uA bias by the bias current of its own run.
    The pulse widths are those of RP0, shortened by what the macro's RP loses against RP0
    in the access run.
    """
    values = {}
    for code in CODES:
        current = positive(core, f"i_code{code}_ua", "model_core")
        bias = positive(core, f"i_bias{code}_ua", "model_core")
        values[f"i_code{code}"] = current * NOMINAL_BIAS_UA / bias * 1e-6
    values["c_bl"] = positive(core, "c_bl10_ff", "model_core") * 1e-15
    values["v_trip"] = positive(trip, "v_trip_v", "model_trip")
    values["v_clamp"] = max(positive(core, f"v_clamp{code}_v", "model_core") for code in CODES)
    values["t_sense"] = positive(core, "t_sense10_ns", "model_core") * 1e-9
    shortening = positive(access, "tp_rp0_ns", "model_access") - positive(access, "tp_10ua_ns", "model_access")
    for setting in SETTINGS:
        width = positive(pulse, f"tp{setting}_ns", "model_pulse") - shortening
        if width <= 0:
            raise BenchError(f"model_pulse: setting {setting} leaves no pulse")
        values[f"t_pulse{setting}"] = width * 1e-9
    values["t_wake"] = positive(wake, "wake_us", "model_wake") * 1e-6
    values["t_rp"] = positive(access, "t_rp_ns", "model_access") * 1e-9
    if values["v_clamp"] <= values["v_trip"]:
        raise BenchError("model_core: the clamp is below the trip voltage")
    return values


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise BenchError("an access time is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


# BITLINE TRACES
def read_trace(path):
    """The model's bitline trace: time from RP rising in ns, volts."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    time, volts = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            t, v = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}:{number}: expected a time and a voltage") from None
        time.append(t)
        volts.append(v)
    if len(time) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    return time, volts


def compare_traces(model, waves, vdd, times_ns):
    """Lines giving both bitlines at each time after RP rising."""
    model_time, model_volts = model
    try:
        time, rp, bitline = waves["time"], waves["xmacro.rp"], waves["xmacro.xcol0.bl"]
        rises = crossings(time, rp, vdd / 2, True)
        if not rises:
            raise BenchError("model_access: RP never rose")
        lines = []
        for t in times_ns:
            if not model_time[0] <= t <= model_time[-1]:
                raise BenchError(f"model trace does not reach {t} ns")
            modelled = value_at(model_time, model_volts, t)
            simulated = value_at(time, bitline, rises[0] + t * 1e-9)
            lines.append(f"bitline {t:.1f} ns after RP rising: model {modelled:.3f} V, transistors {simulated:.3f} V")
        return lines
    except (KeyError, WaveformError) as problem:
        raise BenchError(f"model_access: {problem}") from None


# RUNS
def compose(template, header, netlist, extra=()):
    """A deck: the template's title line, the corner's header and netlist, then the template."""
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise BenchError(f"{template}: empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *lines[1:]]) + "\n"


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(folder, log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, folder, header, netlist, extra=()):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist, extra))
    figures = read_figures(run(["ngspice", "-b", deck.name], folder, f"{name}.log"), name)
    check_failures(figures, name)
    return figures


def model_access(folder, params, ibias, vdd):
    binary = Path(folder) / "tb_access.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "nouread_model.sv"),
         str(ROOT / "model" / "tb_access.sv")], folder, "iverilog.log")
    output = run(["vvp", "-n", str(binary), f"+params={params}", f"+ibias={ibias:.6g}", f"+vdd={vdd:.6g}",
                  "+bitline=model_bitline.txt"], folder, "tb_access.log")
    return positive(read_figures(output, "tb_access"), "model_access_ns", "tb_access")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    # BLOCK RUNS
    trip = simulate("model_trip", folder, header, netlist)
    core = simulate("model_core", folder, header, netlist, [f".csparam v_trip={trip['v_trip_v']:.6g}"])
    pulse = simulate("model_pulse", folder, header, netlist)
    wake = simulate("model_wake", folder, header, netlist)
    access = simulate("model_access", folder, header, netlist)

    # MODEL
    values = parameters(trip, core, pulse, wake, access)
    params = folder / "model.params"
    write_parameters(params, values, f"Block and access runs of bench model at corner {corner} "
                     f"({os.environ['SIGNOFF_PROCESS']}, {vdd:g} V, {os.environ['SIGNOFF_TEMP']} C)")
    bias = positive(core, "i_bias10_ua", "model_core") * 1e-6
    model_ns = model_access(folder, params, bias, vdd)
    transistor_ns = positive(access, "access_10ua_ns", "model_access")

    # REPORT
    try:
        transistors = read_waveforms(folder / "model_access_bitline.txt")
    except WaveformError as problem:
        raise BenchError(f"model_access: {problem}") from None
    for line in compare_traces(read_trace(folder / "model_bitline.txt"), transistors, vdd, TRACE_TIMES_NS):
        print(line)
    for code in CODES:
        print(f"i_code{code}_ua = {values[f'i_code{code}'] * 1e6:.5g}")
    print(f"c_bl_ff = {values['c_bl'] * 1e15:.5g}")
    print(f"v_trip_v = {values['v_trip']:.5g}")
    print(f"v_clamp_v = {values['v_clamp']:.5g}")
    print(f"t_sense_ns = {values['t_sense'] * 1e9:.5g}")
    for setting in SETTINGS:
        print(f"t_pulse{setting}_ns = {values[f't_pulse{setting}'] * 1e9:.5g}")
    print(f"t_wake_us = {values['t_wake'] * 1e6:.5g}")
    print(f"t_rp_ns = {values['t_rp'] * 1e9:.5g}")
    print(f"model_access_ns = {model_ns:.5g}")
    print(f"transistor_access_ns = {transistor_ns:.5g}")
    print(f"access_error_pct = {access_error_pct(model_ns, transistor_ns):.4g}")


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as problem:
        print(f"error: {problem}")
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
