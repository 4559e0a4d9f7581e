import math
import os
import sys
from pathlib import Path

RUNS = {"pattern": 0, "inverse": 1}
WORDS = 16
BITS = 16


class WaveformError(Exception):
    pass


# WAVEFORM FILES
def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = [normalise(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column is not time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name appears twice")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if any(b <= a for a, b in zip(columns["time"], columns["time"][1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def normalise(name):
    """Map ngspice's vector names (v(xmacro.rp), xmacro.rp, i(vddm), vddm#branch) to one form."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.endswith("#branch"):
        name = "i(" + name[: -len("#branch")] + ")"
    return name


def column(waves, name):
    if name not in waves:
        raise WaveformError(f"vector {name} not in the run")
    return waves[name]


# MEASURES
def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} outside the run")
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def average(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("averaging window outside the run")
    total = 0.0
    for i in range(1, len(time)):
        lo, hi = max(time[i - 1], start), min(time[i], stop)
        if hi > lo:
            total += (value_at(time, values, lo) + value_at(time, values, hi)) / 2 * (hi - lo)
    return total / (stop - start)


def read_pattern(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != WORDS or any(len(line) != BITS or set(line) - {"0", "1"} for line in lines):
        raise WaveformError(f"{path}: not {WORDS} words of {BITS} binary digits")
    return [[int(line[BITS - 1 - c]) for c in range(BITS)] for line in lines]


def clock_edges(waves, vdd):
    edges = crossings(waves["time"], column(waves, "clk"), vdd / 2, True)
    if len(edges) < 2:
        raise WaveformError("fewer than two clock edges")
    return edges


def trip_voltage(waves, vdd):
    """Ramp voltage where the replica sense output crosses mid-supply."""
    time = waves["time"]
    found = crossings(time, column(waves, "so_replica"), vdd / 2, True)
    if not found:
        raise WaveformError("replica sense never tripped")
    return value_at(time, column(waves, "ramp"), found[0])


def q_settled(waves, vdd, start, stop):
    """Last time any Q output crosses mid-supply between start and stop, or None."""
    time = waves["time"]
    last = None
    for c in range(BITS):
        values = column(waves, f"q{c}")
        for rising in (True, False):
            for t in crossings(time, values, vdd / 2, rising):
                if start < t < stop and (last is None or t > last):
                    last = t
    return last


def check_reads(waves, expected, vdd, trip):
    """Compare each captured word with its expected bits.

    Read k (1 to 16) is registered on clock edge k, reads word k-1 and is sampled just
    before edge k+1. Margins are each bitline against the trip voltage at the capture
    edge, positive when the bit reads right. Q is valid once its last output has crossed
    mid-supply after edge k, and q_valid is the latest of those times over the reads.
    """
    time = waves["time"]
    edges = clock_edges(waves, vdd)
    captures = crossings(time, column(waves, "xmacro.capclk"), vdd / 2, True)
    words = len(expected)
    if len(edges) < words + 2:
        raise WaveformError(f"{len(edges)} clock edges, {words + 2} needed")
    result = {"errors": 0, "margin": None, "zero_margin": None, "wl_after": None,
              "q_valid": None, "words": []}
    for k in range(1, words + 1):
        start, sample = edges[k], edges[k + 1] - 0.3e-9
        capture = [t for t in captures if start < t < edges[k + 1]]
        if len(capture) != 1:
            raise WaveformError(f"read {k}: {len(capture)} capture edges")
        row = k - 1
        word = 0
        for c in range(BITS):
            bit = 1 if value_at(time, column(waves, f"q{c}"), sample) > vdd / 2 else 0
            word |= bit << c
            want = expected[row][c]
            result["errors"] += bit != want
            line = value_at(time, column(waves, f"xmacro.xcol{c}.bl"), capture[0])
            margin = line - trip if want else trip - line
            result["margin"] = margin if result["margin"] is None else min(result["margin"], margin)
            if not want:
                worst = result["zero_margin"]
                result["zero_margin"] = margin if worst is None else min(worst, margin)
        result["words"].append(word)
        falls = [t for t in crossings(time, column(waves, f"xmacro.wl{row}"), vdd / 2, False)
                 if t > capture[0]]
        if not falls:
            raise WaveformError(f"read {k}: wordline {row} never fell after capture")
        after = falls[0] - capture[0]
        result["wl_after"] = after if result["wl_after"] is None else min(result["wl_after"], after)
        settled = q_settled(waves, vdd, start, edges[k + 1])
        if settled is not None:
            worst = result["q_valid"]
            result["q_valid"] = settled - start if worst is None else max(worst, settled - start)
    if result["q_valid"] is None:
        raise WaveformError("no Q output changed in any read")
    result["idd"] = -average(time, column(waves, "i(vddm)"), edges[1], edges[words + 1])
    return result


def pulse_widths(waves, vdd, count):
    """Widths of the first count read pulses (RP high at mid-supply)."""
    time, rp = waves["time"], column(waves, "xmacro.rp")
    rises = crossings(time, rp, vdd / 2, True)
    falls = crossings(time, rp, vdd / 2, False)
    widths = []
    for rise in rises:
        after = [t for t in falls if t > rise]
        if after:
            widths.append(after[0] - rise)
    if len(widths) < count:
        raise WaveformError(f"{len(widths)} read pulses, {count} expected")
    return widths[:count]


# REPORT
def figures(folder, pattern, vdd):
    expected = read_pattern(pattern)
    inverse = [[1 - bit for bit in word] for word in expected]
    pattern_run = read_waveforms(Path(folder) / "array_pattern.txt")
    inverse_run = read_waveforms(Path(folder) / "array_inverse.txt")
    rows_run = read_waveforms(Path(folder) / "array_rows.txt")
    trip = trip_voltage(pattern_run, vdd)
    reads = [check_reads(pattern_run, expected, vdd, trip),
             check_reads(inverse_run, inverse, vdd, trip)]
    ones, zeros = pulse_widths(rows_run, vdd, 2)
    idd = sum(read["idd"] for read in reads) / len(reads)
    return {
        "bit_errors": sum(read["errors"] for read in reads),
        "margin_mv": 1e3 * min(read["margin"] for read in reads),
        "zero_margin_mv": 1e3 * min(read["zero_margin"] for read in reads),
        "vt_v": trip,
        "wl_after_capture_ns": 1e9 * min(read["wl_after"] for read in reads),
        "q_valid_ns": 1e9 * max(read["q_valid"] for read in reads),
        "idd_ua": 1e6 * idd,
        "power_mw": 1e3 * idd * vdd,
        "rp_ones_ns": 1e9 * ones,
        "rp_zeros_ns": 1e9 * zeros,
        "rp_spread_pct": 100 * abs(ones - zeros) / min(ones, zeros),
    }, reads


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("readcheck: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    pattern = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/checkerboard.txt"
    try:
        values, reads = figures(folder, pattern, float(vdd))
    except (WaveformError, ValueError) as error:
        sys.exit(f"readcheck: {error}")
    for name, read in zip(RUNS, reads):
        print(f"{name} words, Q15 to Q0")
        for address, word in enumerate(read["words"]):
            print(f"  {address:2d}  {word:016b}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
