from pathlib import Path

from dacpulse import CODES, REFERENCE, SETTLE, mean_between, pulse, report
from readcheck import WaveformError, read_waveforms

LEVELS = tuple(range(0, 1301, 100))
PULSE = 2


# CURVES
def curves(folder, vdd):
    """Mean current of each code in the second pulse, from 1 ns after RP rises to RP falling,
    scaled to the 2 uA bias, at each bitline level in mV."""
    folder = Path(folder)
    table = {}
    for code in CODES:
        for level in LEVELS:
            name = f"curves_code{code}_bl{level}.txt"
            waves = read_waveforms(folder / name)
            for vector in ("rp", "i(vbl)", "i(vibias)"):
                if vector not in waves:
                    raise WaveformError(f"{name}: vector {vector} missing")
            time = waves["time"]
            rise, fall = pulse(time, waves["rp"], vdd, PULSE)
            bias = mean_between(time, [1e6 * abs(i) for i in waves["i(vibias)"]], rise, fall)
            current = mean_between(time, [1e6 * i for i in waves["i(vbl)"]], rise + SETTLE, fall)
            table[(code, level)] = current * REFERENCE / bias
    return table


# REPORT
def figures(folder, vdd):
    """Write curves.csv beside the runs and print each code's current at 0, 0.55 and 1.1 V."""
    table = curves(folder, vdd)
    lines = ["code_ua,bitline_mv,current_ua"]
    lines += [f"{code},{level},{current:.6g}" for (code, level), current in sorted(table.items())]
    (Path(folder) / "curves.csv").write_text("\n".join(lines) + "\n")
    values = {}
    for code in CODES:
        for level in (0, 500, 1100):
            values[f"i_code{code}_bl{level}_ua"] = table[(code, level)]
    return values


if __name__ == "__main__":
    report("curves", figures)
