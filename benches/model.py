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
PAIRED = {10: 3, 12: 2, 14: 1, 16: 0, 18: 0}
NOMINAL_BIAS_UA = 2.0
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
THRESHOLD = re.compile(r"^threshold code (\d+) setting (\d) = (\S+) ohm$")
SWEEP = re.compile(r"^sweep(\d+)_point(\d+)_(ohm|bit)$")
TRACE_TIMES_NS = (0.5, 1.0, 2.0, 3.0)

# The ramp after the step is fitted from 1 to 2 ns after RP rises, and the ramp above the
# knee between 0.55 and 0.25 V below the clamp, where the clamp does not yet bend it.
LOW_WINDOW_NS = (1.0, 2.0)
HIGH_WINDOW_V = (0.55, 0.25)
KNEE_RATIO = 1.5   # least ratio of the two capacitances

# The step and the capacitance below the knee of the first read after wake-up, of a read
# right after a 1 and of a read right after a 0 in the same column
BITLINE_NAMES = ("v_step", "v_step_one", "v_step_zero", "c_low", "c_low_one", "c_low_zero", "v_knee", "c_high")

# The transistor threshold sweep steps by 3% on a grid from 10 kohm, and its 15 points
# span 0.81 to 1.23 times the model's threshold.
SWEEP_CODES = (10, 18)
SWEEP_UNIT_OHM = 10e3
SWEEP_RATIO = 1.03
SWEEP_POINTS = 15

# Each access run reads at 10 ns and stops 3 ns after its pulse should have ended
READ_EDGE_NS = 10.0
RUN_MARGIN_NS = 3.0


class BenchError(Exception):
    pass


DECK_CPU = {}   # CPU seconds of each deck that simulate ran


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


# OPEN BITLINE
def fit_line(times, volts):
    """Least-squares slope and intercept at time 0."""
    if len(times) < 3:
        raise BenchError("fewer than three samples to fit")
    count = len(times)
    mean_t = sum(times) / count
    mean_v = sum(volts) / count
    spread = sum((t - mean_t) ** 2 for t in times)
    if spread <= 0:
        raise BenchError("no spread in time to fit")
    slope = sum((t - mean_t) * (v - mean_v) for t, v in zip(times, volts)) / spread
    return slope, mean_v - slope * mean_t


def pulse_edges(waves, vector, vdd, pulse, source):
    """Time, bitline, and RP's rise and fall through mid-supply in the pulse-th read."""
    try:
        time, rp, bitline = waves["time"], waves["rp"], waves[vector]
    except KeyError as missing:
        raise BenchError(f"{source}: vector {missing} missing") from None
    rises = crossings(time, rp, vdd / 2, True)
    falls = crossings(time, rp, vdd / 2, False)
    if len(rises) <= pulse:
        raise BenchError(f"{source}: RP rose {len(rises)} times, fewer than {pulse + 1}")
    rise = rises[pulse]
    fall = next((t for t in falls if t > rise), time[-1])
    return time, bitline, rise, fall


def low_line(time, bitline, rise, source):
    """Slope and intercept of the line fitted to the ramp after the step."""
    start, end = (rise + ns * 1e-9 for ns in LOW_WINDOW_NS)
    low = [(t, v) for t, v in zip(time, bitline) if start <= t <= end]
    try:
        slope, intercept = fit_line([t for t, _ in low], [v for _, v in low])
    except BenchError as problem:
        raise BenchError(f"{source}: {problem}") from None
    if slope <= 0:
        raise BenchError(f"{source}: the bitline does not rise after the step")
    return slope, intercept


def open_bitline(waves, vdd, clamp, amps, source):
    """Step, capacitances, knee and low slope of an open bitline charged by amps, in the first
    read after wake-up.

    The line fitted to the ramp after the step, taken back to RP's mid-supply crossing,
    gives the step v_step and its slope the capacitance c_low. The line fitted above the
    knee gives c_high, and the two lines meet at the knee.
    """
    time, bitline, rise, fall = pulse_edges(waves, "bl_open", vdd, 0, source)

    end = rise + LOW_WINDOW_NS[1] * 1e-9
    bottom, top = (clamp - volts for volts in HIGH_WINDOW_V)
    high = []
    for t, v in zip(time, bitline):
        if t <= end or t >= fall:
            continue
        if v > top:
            break
        if v >= bottom:
            high.append((t, v))
    slope_low, intercept_low = low_line(time, bitline, rise, source)
    try:
        slope_high, intercept_high = fit_line([t for t, _ in high], [v for _, v in high])
    except BenchError as problem:
        raise BenchError(f"{source}: {problem}") from None
    if slope_high <= 0 or slope_high * KNEE_RATIO > slope_low:
        raise BenchError(f"{source}: slopes {slope_low:.4g} and {slope_high:.4g} V/s have no knee")
    knee_time = (intercept_high - intercept_low) / (slope_low - slope_high)
    step = intercept_low + slope_low * rise
    knee = intercept_low + slope_low * knee_time
    if not step < knee < clamp:
        raise BenchError(f"{source}: knee at {knee:.3f} V is not between the step and the clamp")
    return {"v_step": step, "c_low": amps / slope_low, "v_knee": knee, "c_high": amps / slope_high,
            "slope": slope_low}


def later_read(waves, vector, vdd, knee, trip, amps, source):
    """Step and capacitance below the knee of a bitline in its second read.

    The first read of the same column must have ended below the trip voltage on the zero
    core and above it on the open core, so that the second read follows a known bit.
    """
    time, bitline, rise, _ = pulse_edges(waves, vector, vdd, 1, source)
    first_time, first_line, first_rise, first_fall = pulse_edges(waves, vector, vdd, 0, source)
    last = value_at(first_time, first_line, first_fall)
    if (vector == "bl_zero") != (last < trip):
        raise BenchError(f"{source}: the first read of {vector} ended at {last:.3f} V against a trip of {trip:.3f} V")
    slope, intercept = low_line(time, bitline, rise, source)
    step = intercept + slope * rise
    if not step < knee:
        raise BenchError(f"{source}: the step of {vector}, {step:.3f} V, is not below the knee at {knee:.3f} V")
    return step, amps / slope


# PARAMETERS
def parameters(trip, core, bitlines, sense, pulse, wake):
    """Model parameters in SI units from the figures of the block runs.

    Each code current is scaled to the nominal 2 uA bias by the bias current of its own run.
    The bitline figures of each code come from open_bitline, with that run's current.
    """
    values = {}
    for code in CODES:
        current = positive(core, f"i_code{code}_ua", "model_core")
        bias = positive(core, f"i_bias{code}_ua", "model_core")
        values[f"i_code{code}"] = current * NOMINAL_BIAS_UA / bias * 1e-6
    for name in BITLINE_NAMES:
        for code in CODES:
            if code not in bitlines or name not in bitlines[code]:
                raise BenchError(f"model_core: no {name} for code {code}")
            values[f"{name}{code}"] = bitlines[code][name]
    for code in CODES:
        values[f"t_sense{code}"] = positive(sense, f"t_sense{code}_ns", "model_sense") * 1e-9
    values["v_trip"] = positive(trip, "v_trip_v", "model_trip")
    values["v_clamp"] = max(positive(core, f"v_clamp{code}_v", "model_core") for code in CODES)
    for setting in SETTINGS:
        values[f"t_pulse{setting}"] = positive(pulse, f"tp{setting}_ns", "model_pulse") * 1e-9
    values["t_wake"] = positive(wake, "wake_us", "model_wake") * 1e-6
    values["t_rp"] = max(positive(pulse, f"t_rp{setting}_ns", "model_pulse") for setting in SETTINGS) * 1e-9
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


def compare(modelled, transistors):
    """Error of each code in percent against the transistors, and the worst of them."""
    if set(modelled) != set(transistors) or not modelled:
        raise BenchError("the model and the transistors read different codes")
    errors = {code: access_error_pct(modelled[code], transistors[code]) for code in modelled}
    return errors, max(errors.values())


# THRESHOLDS
def read_thresholds(text, pairs):
    """Threshold resistance in ohms of each (code, setting) in pairs, from tb_threshold."""
    found = {}
    for line in text.splitlines():
        match = THRESHOLD.match(line.strip())
        if match:
            code, setting, field = match.groups()
            try:
                ohms = float(field)
            except ValueError:
                raise BenchError(f"threshold not a number: {line.strip()}") from None
            if not ohms > 0 or not math.isfinite(ohms):
                raise BenchError(f"threshold not positive: {line.strip()}")
            found[(int(code), int(setting))] = ohms
        elif line.startswith("threshold"):
            raise BenchError(f"unread line: {line.strip()}")
    missing = [pair for pair in pairs if pair not in found]
    if missing:
        raise BenchError(f"no threshold for code {missing[0][0]} at setting {missing[0][1]}")
    return found


def sweep_grid(model_ohms):
    """The least resistance of a code's transistor sweep, a point of the grid from 10 kohm."""
    centre = round(math.log(model_ohms / SWEEP_UNIT_OHM) / math.log(SWEEP_RATIO))
    return SWEEP_UNIT_OHM * SWEEP_RATIO ** (centre - SWEEP_POINTS // 2)


def first_one(figures, code, base):
    """The first resistance of the grid that reads 1, from the reads of the bisection.

    Every read below it must give 0 and every read from it 1, and the point just below it
    must have been read, so the threshold lies between them.
    """
    reads = {}
    for name, value in figures.items():
        match = SWEEP.match(name)
        if not match or int(match.group(1)) != code:
            continue
        point, kind = int(match.group(2)), match.group(3)
        reads.setdefault(point, {})[kind] = value
    if not reads:
        raise BenchError(f"model_access: no sweep reads at code {code}")
    bits = {}
    for point, read in sorted(reads.items()):
        if set(read) != {"ohm", "bit"} or read["bit"] not in (0, 1) or not 0 <= point < SWEEP_POINTS:
            raise BenchError(f"model_access: code {code}, point {point}: garbled read")
        expected = base * SWEEP_RATIO ** point
        if abs(read["ohm"] / expected - 1) > 1e-4:
            raise BenchError(f"model_access: code {code}, point {point} read {read['ohm']:g} ohm, "
                             f"expected {expected:g}")
        bits[point] = int(read["bit"])
    ones = [point for point, bit in bits.items() if bit == 1]
    zeros = [point for point, bit in bits.items() if bit == 0]
    if ones and zeros and min(ones) < max(zeros):
        raise BenchError(f"model_access: code {code} reads 1 at point {min(ones)} and 0 at {max(zeros)}")
    if not ones:
        raise BenchError(f"model_access: code {code} reads 0 over the whole sweep, up to "
                         f"{base * SWEEP_RATIO ** (SWEEP_POINTS - 1):.4g} ohm")
    point = min(ones)
    if point == 0:
        raise BenchError(f"model_access: code {code} reads 1 over the whole sweep, from {base:.4g} ohm")
    if point - 1 not in bits:
        raise BenchError(f"model_access: code {code}: the point below {point} was not read")
    return base * SWEEP_RATIO ** point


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


def compare_traces(model, waves, vdd, times_ns, label="model_access", pulse=0):
    """Lines giving both bitlines at each time after RP rising in the pulse-th read."""
    model_time, model_volts = model
    try:
        time, rp, bitline = waves["time"], waves["xmacro.rp"], waves["xmacro.xcol0.bl"]
        rises = crossings(time, rp, vdd / 2, True)
        if len(rises) <= pulse:
            raise BenchError(f"{label}: RP rose {len(rises)} times, fewer than {pulse + 1}")
        rises = rises[pulse:]
        lines = []
        for t in times_ns:
            if not model_time[0] <= t <= model_time[-1]:
                raise BenchError(f"model trace does not reach {t} ns")
            modelled = value_at(model_time, model_volts, t)
            simulated = value_at(time, bitline, rises[0] + t * 1e-9)
            lines.append(f"bitline {t:.1f} ns after RP rising: model {modelled:.3f} V, transistors {simulated:.3f} V")
        return lines
    except (KeyError, WaveformError) as problem:
        raise BenchError(f"{label}: {problem}") from None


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
    """Run one deck in folder and return its figures; its CPU time goes into DECK_CPU."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist, extra))
    before = cpu_seconds()
    output = run(["ngspice", "-b", deck.name], folder, f"{name}.log")
    DECK_CPU[name] = cpu_seconds() - before
    figures = read_figures(output, name)
    check_failures(figures, name)
    return figures


def block_runs(folder, header, netlist, vdd):
    """Run every block simulation of the model in folder and return its parameters and the
    bias current that the core run sank from IBIAS, in amps."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    trip = simulate("model_trip", folder, header, netlist)
    core = simulate("model_core", folder, header, netlist)
    clamp = max(positive(core, f"v_clamp{code}_v", "model_core") for code in CODES)
    bitlines = {}
    for code in CODES:
        source = f"model_core code {code}"
        try:
            waves = read_waveforms(folder / f"model_core_code{code}.txt")
        except WaveformError as problem:
            raise BenchError(f"{source}: {problem}") from None
        amps = positive(core, f"i_code{code}_ua", "model_core") * 1e-6
        bitlines[code] = open_bitline(waves, vdd, clamp, amps, source)
        knee, v_trip = bitlines[code]["v_knee"], positive(trip, "v_trip_v", "model_trip")
        for history, vector in (("one", "bl_open"), ("zero", "bl_zero")):
            step, capacitance = later_read(waves, vector, vdd, knee, v_trip, amps, source)
            bitlines[code][f"v_step_{history}"] = step
            bitlines[code][f"c_low_{history}"] = capacitance
    ramps = [f".param v_trip={positive(trip, 'v_trip_v', 'model_trip'):.6g}"]
    ramps += [f".param slope{code}={bitlines[code]['slope']:.6g}" for code in CODES]
    sense = simulate("model_sense", folder, header, netlist, ramps)
    pulse = simulate("model_pulse", folder, header, netlist)
    wake = simulate("model_wake", folder, header, netlist)
    values = parameters(trip, core, bitlines, sense, pulse, wake)
    return values, positive(core, "i_bias10_ua", "model_core") * 1e-6


# MODEL RUNS
def compile_model(folder, bench):
    binary = Path(folder) / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "nouread_model.sv"),
         str(ROOT / "model" / f"{bench}.sv")], folder, f"iverilog_{bench}.log")
    return binary


def model_access(folder, binary, params, ibias, vdd, code, after_zero=False):
    """The model's access time of code on its paired setting, as the first read after wake-up
    or, with after_zero, as a read right after a programmed cell in the same column."""
    index = CODES.index(code)
    name = "after" if after_zero else "access"
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+ibias={ibias:.6g}", f"+vdd={vdd:.6g}",
               f"+code={index}", f"+setting={PAIRED[code]}", f"+bitline=model_{name}_bitline{code}.txt"]
    if after_zero:
        command.append("+after=zero")
    output = run(command, folder, f"tb_{name}{code}.log")
    return positive(read_figures(output, "tb_access"), "model_access_ns", "tb_access")


def model_thresholds(folder, params, ibias, vdd):
    binary = compile_model(folder, "tb_threshold")
    output = run(["vvp", "-n", str(binary), f"+params={params}", f"+ibias={ibias:.6g}", f"+vdd={vdd:.6g}"],
                 folder, "tb_threshold.log")
    found = read_thresholds(output, [(code, PAIRED[code]) for code in SWEEP_CODES])
    return {code: found[(code, PAIRED[code])] for code in SWEEP_CODES}


def run_lengths(values):
    """Each access run stops a margin after its code's pulse should have ended."""
    lines = []
    for code in CODES:
        stop = READ_EDGE_NS * 1e-9 + values["t_rp"] + values[f"t_pulse{PAIRED[code]}"] + RUN_MARGIN_NS * 1e-9
        lines.append(f".csparam stop{code}={stop:.6g}")
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_parameters(values):
    for code in CODES:
        print(f"i_code{code}_ua = {values[f'i_code{code}'] * 1e6:.5g}")
        for history in ("", "_one", "_zero"):
            print(f"v_step{history}{code}_v = {values[f'v_step{history}{code}']:.4g}")
        for history in ("", "_one", "_zero"):
            print(f"c_low{history}{code}_ff = {values[f'c_low{history}{code}'] * 1e15:.5g}")
        print(f"v_knee{code}_v = {values[f'v_knee{code}']:.4g}")
        print(f"c_high{code}_ff = {values[f'c_high{code}'] * 1e15:.5g}")
        print(f"t_sense{code}_ns = {values[f't_sense{code}'] * 1e9:.5g}")
    print(f"v_trip_v = {values['v_trip']:.5g}")
    print(f"v_clamp_v = {values['v_clamp']:.5g}")
    for setting in SETTINGS:
        print(f"t_pulse{setting}_ns = {values[f't_pulse{setting}'] * 1e9:.5g}")
    print(f"t_wake_us = {values['t_wake'] * 1e6:.5g}")
    print(f"t_rp_ns = {values['t_rp'] * 1e9:.5g}")


def print_deck_cpu():
    for name, seconds in DECK_CPU.items():
        print(f"cpu_{name}_s = {seconds:.1f}")


def access_bench(folder, header, netlist, vdd, values, params, bias):
    """The model's access time of each code against the transistors'."""
    binary = compile_model(folder, "tb_access")
    extra = run_lengths(values) + [".csparam access=1", ".csparam sweep=0"]
    access = simulate("model_access", folder, header, netlist, extra)

    # FIRST READ AND READ AFTER A ZERO
    # The second read's trace starts at the second RP rising of its run
    for name, after_zero, pulse in (("access", False, 0), ("after", True, 1)):
        modelled = {code: model_access(folder, binary, params, bias, vdd, code, after_zero) for code in CODES}
        transistors = {code: positive(access, f"{name}{code}_ns", "model_access") for code in CODES}
        errors, worst = compare(modelled, transistors)
        for code in CODES:
            try:
                waves = read_waveforms(folder / f"model_{name}_code{code}.txt")
            except WaveformError as problem:
                raise BenchError(f"model_access: {problem}") from None
            trace = read_trace(folder / f"model_{name}_bitline{code}.txt")
            for line in compare_traces(trace, waves, vdd, TRACE_TIMES_NS, pulse=pulse):
                print(f"code {code}, {name}: {line}")
            print(f"model_{name}{code}_ns = {modelled[code]:.5g}")
            print(f"transistor_{name}{code}_ns = {transistors[code]:.5g}")
            print(f"{name}_error{code}_pct = {errors[code]:.4g}")
        print(f"{name}_error_pct = {worst:.4g}")


def threshold_bench(folder, header, netlist, vdd, values, params, bias):
    """The model's threshold resistance of the swept codes against the transistors'."""
    thresholds = model_thresholds(folder, params, bias, vdd)
    extra = run_lengths(values) + [".csparam access=0", ".csparam sweep=1", f".csparam ratio={SWEEP_RATIO}",
                                   f".csparam points={SWEEP_POINTS}"]
    extra += [f".csparam base{code}={sweep_grid(thresholds[code]):.6g}" for code in SWEEP_CODES]
    sweep = simulate("model_access", folder, header, netlist, extra)

    swept = {code: first_one(sweep, code, sweep_grid(thresholds[code])) for code in SWEEP_CODES}
    errors, worst = compare(thresholds, swept)
    for code in SWEEP_CODES:
        print(f"model_threshold{code}_kohm = {thresholds[code] / 1e3:.5g}")
        print(f"transistor_threshold{code}_kohm = {swept[code] / 1e3:.5g}")
        print(f"transistor_below{code}_kohm = {swept[code] / SWEEP_RATIO / 1e3:.5g}")
        print(f"error{code}_pct = {errors[code]:.4g}")
    print(f"error_pct = {worst:.4g}")


BENCHES = {"access": access_bench, "threshold": threshold_bench}


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in BENCHES):
        raise BenchError("usage: model.py [" + "|".join(BENCHES) + "]")
    name = argv[1] if len(argv) == 2 else "access"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])

    # BLOCK RUNS
    values, bias = block_runs(folder, header, netlist, vdd)
    params = folder / "model.params"
    write_parameters(params, values, f"Block runs of the {name} bench at corner {corner} "
                     f"({os.environ['SIGNOFF_PROCESS']}, {vdd:g} V, {os.environ['SIGNOFF_TEMP']} C)")
    print_parameters(values)

    # MODEL AGAINST THE TRANSISTORS
    BENCHES[name](folder, header, netlist, vdd, values, params, bias)
    print_deck_cpu()


if __name__ == "__main__":
    status = 0
    try:
        main(sys.argv)
    except (BenchError, KeyError, OSError, ValueError) as problem:
        print(f"error: {problem}")
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
