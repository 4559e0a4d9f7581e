from pathlib import Path

from dacpulse import CODES, REFERENCE, SETTLE, mean_between, report, pulse_run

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
            time, current, rise, fall, bias = pulse_run(folder, f"curves_code{code}_bl{level}.txt", vdd, PULSE)
            table[(code, level)] = mean_between(time, current, rise + SETTLE, fall) * REFERENCE / bias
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
