import bisect
import os
import sys
from pathlib import Path

from readcheck import WaveformError, crossings, read_waveforms

CODES = (10, 12, 14, 16, 18)
LEVELS = {0: "i(vbl0)", 550: "i(vbl1)", 1100: "i(vbl2)"}
READS = 8
REFERENCE = 2.0
SETTLE = 1e-9
WINDOW = 1e-9
STEP = 0.02e-9


# DC POINTS
def read_dc(path):
    """Read the DC meter's lines 'code level_mv current_ua ibias_ua' into a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            code, level = int(fields[0]), int(fields[1])
            current, bias = float(fields[2]), float(fields[3])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if not bias > 0:
            raise WaveformError(f"{path}:{number}: bias current {bias} is not positive")
        points[(code, level)] = (current, bias)
    missing = [(c, l) for c in CODES for l in LEVELS if (c, l) not in points]
    if missing:
        raise WaveformError(f"{path}: no point for code {missing[0][0]} at {missing[0][1]} mV")
    return points


def nominal(code, bias):
    """A code's current for the bias current that the bench sinks from IBIAS, both in uA."""
    return code * bias / REFERENCE


def code_error(current, code, bias):
    """Error in percent of a code's current against its nominal for the bench bias."""
    return 100 * abs(current / nominal(code, bias) - 1)


def dc_error(points):
    """Worst error of any code against its nominal current, bitline 0 to 1.1 V."""
    return max(code_error(points[(c, l)][0], c, points[(c, l)][1]) for c in CODES for l in LEVELS)


# PULSE WINDOWS
def pulse(time, rp, vdd, number):
    """Rise and fall of read pulse number (1 first) at mid-supply."""
    rises = crossings(time, rp, vdd / 2, True)
    if len(rises) < number:
        raise WaveformError(f"{len(rises)} read pulses, {number} expected")
    rise = rises[number - 1]
    falls = [t for t in crossings(time, rp, vdd / 2, False) if t > rise]
    if not falls:
        raise WaveformError(f"read pulse {number} never fell")
    return rise, falls[0]


def cumulative(time, values):
    """Running integral of the piecewise-linear values at each sample."""
    total = [0.0]
    for i in range(1, len(time)):
        total.append(total[-1] + (values[i - 1] + values[i]) / 2 * (time[i] - time[i - 1]))
    return total


def integral_to(time, values, total, when):
    """Integral from the first sample to when, from the running integral."""
    i = bisect.bisect_left(time, when)
    if i == 0:
        return 0.0
    if i == len(time):
        return total[-1]
    share = (when - time[i - 1]) / (time[i] - time[i - 1])
    at = values[i - 1] + share * (values[i] - values[i - 1])
    return total[i - 1] + (values[i - 1] + at) / 2 * (when - time[i - 1])


def mean_between(time, values, start, stop):
    """Time average of the piecewise-linear values from start to stop."""
    total = cumulative(time, values)
    return (integral_to(time, values, total, stop) - integral_to(time, values, total, start)) / (stop - start)


def worst_window(time, values, start, stop, target):
    """Average over the 1 ns window in start to stop that lies furthest from target."""
    if stop - start < WINDOW:
        raise WaveformError(f"pulse window of {(stop - start) * 1e9:.3g} ns is under 1 ns")
    if start < time[0] or stop > time[-1]:
        raise WaveformError("pulse window outside the run")
    total = cumulative(time, values)
    worst = None
    begin = start
    while begin + WINDOW <= stop + 1e-15:
        average = (integral_to(time, values, total, begin + WINDOW)
                   - integral_to(time, values, total, begin)) / WINDOW
        if worst is None or abs(average - target) > abs(worst - target):
            worst = average
        begin += STEP
    return worst


def pulse_run(folder, name, vdd, number):
    """Time, bitline current in uA, the pulse's rise and fall and the mean bias current in uA of one run."""
    waves = read_waveforms(Path(folder) / name)
    for vector in ("rp", "i(vbl)", "i(vibias)"):
        if vector not in waves:
            raise WaveformError(f"{name}: vector {vector} missing")
    time = waves["time"]
    rise, fall = pulse(time, waves["rp"], vdd, number)
    bias = mean_between(time, [1e6 * abs(i) for i in waves["i(vibias)"]], rise, fall)
    return time, [1e6 * i for i in waves["i(vbl)"]], rise, fall, bias


def least_in_pulses(time, values, rp, vdd):
    """Least value while RP is above mid-supply."""
    high = [v for v, r in zip(values, rp) if r > vdd / 2]
    if not high:
        raise WaveformError("RP never high")
    return min(high)


# REPORT
def figures(folder, vdd):
    folder = Path(folder)
    values = {}
    dc = dc_error(read_dc(folder / "dac_dc.txt"))
    pulse_worst = 0.0
    vcl_least = None
    for code in CODES:
        waves = read_waveforms(folder / f"dac_code{code}.txt")
        time = waves["time"]
        for name in ("rp", "vcl", "i(vibias)", *LEVELS.values()):
            if name not in waves:
                raise WaveformError(f"dac_code{code}.txt: vector {name} missing")
        rise, fall = pulse(time, waves["rp"], vdd, READS)
        bias = mean_between(time, [1e6 * abs(i) for i in waves["i(vibias)"]], rise, fall)
        values[f"tp_code{code}_ns"] = 1e9 * (fall - rise)
        values[f"ibias_code{code}_ua"] = bias
        for level, name in LEVELS.items():
            current = [1e6 * i for i in waves[name]]
            average = worst_window(time, current, rise + SETTLE, fall, nominal(code, bias))
            values[f"i_pulse_code{code}_bl{level}_ua"] = average
            pulse_worst = max(pulse_worst, code_error(average, code, bias))
        least = least_in_pulses(time, waves["vcl"], waves["rp"], vdd)
        vcl_least = least if vcl_least is None else min(vcl_least, least)
    values["dc_error_pct"] = dc
    values["pulse_error_pct"] = pulse_worst
    values["error_pct"] = max(dc, pulse_worst)
    values["vcl_min_v"] = vcl_least
    return values


def report(name, figures):
    """Print the figures of the run in $SIGNOFF_DIR, or exit non-zero naming what failed."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit(f"{name}: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        values = figures(folder, float(vdd))
    except (WaveformError, ValueError) as error:
        sys.exit(f"{name}: {error}")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    report("dacpulse", figures)
