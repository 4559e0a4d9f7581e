from pathlib import Path

from dacpulse import CODES, LEVELS, SETTLE, code_error, nominal, read_dc, report, pulse_run, worst_window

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
            time, current, rise, fall, bias = pulse_run(folder, f"spread_code{code}_bl{level}.txt", vdd, PULSE)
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
