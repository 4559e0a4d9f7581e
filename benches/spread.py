from pathlib import Path

from dacpulse import (CODES, LEVELS, SETTLE, code_error, mean_between, nominal, pulse, read_dc, report,
                      worst_window)
from readcheck import WaveformError, read_waveforms

PULSE = 2


# REPORT
def figures(folder, vdd):
    """Worst current of each code over DC and the second pulse at every bitline level, and the worst errors."""
    folder = Path(folder)
    dc = read_dc(folder / "spread_dc.txt")
    values = {}
    worst = {}
    dc_worst = 0.0
    pulse_worst = 0.0
    for code in CODES:
        found = []
        for level in LEVELS:
            current, bias = dc[(code, level)]
            found.append(current * 2 / bias)
            dc_worst = max(dc_worst, code_error(current, code, bias))
            name = f"spread_code{code}_bl{level}.txt"
            waves = read_waveforms(folder / name)
            for vector in ("rp", "i(vbl)", "i(vibias)"):
                if vector not in waves:
                    raise WaveformError(f"{name}: vector {vector} missing")
            time = waves["time"]
            rise, fall = pulse(time, waves["rp"], vdd, PULSE)
            bias = mean_between(time, [1e6 * abs(i) for i in waves["i(vibias)"]], rise, fall)
            current = [1e6 * i for i in waves["i(vbl)"]]
            average = worst_window(time, current, rise + SETTLE, fall, nominal(code, bias))
            found.append(average * 2 / bias)
            pulse_worst = max(pulse_worst, code_error(average, code, bias))
        worst[code] = max(found, key=lambda current: abs(current / code - 1))
    values["error_pct"] = max(dc_worst, pulse_worst)
    values["dc_error_pct"] = dc_worst
    values["pulse_error_pct"] = pulse_worst
    for code in CODES:
        values[f"i_code{code}_ua"] = worst[code]
    return values


if __name__ == "__main__":
    report("spread", figures)
