from pathlib import Path

from dacpulse import SETTLE, code_error, nominal, pulse_run, report, worst_window

CODE = 10
PULSE = 1


# REPORT
def figures(folder, vdd):
    """Worst 1 ns average of code 10 into the bitline at 0 V in the first read after wake-up, as current_accuracy takes it."""
    time, current, rise, fall, bias = pulse_run(Path(folder), "hotread.txt", vdd, PULSE)
    average = worst_window(time, current, rise + SETTLE, fall, nominal(CODE, bias))
    return {"tp_ns": 1e9 * (fall - rise), "ibias_ua": bias, "i_pulse_ua": average,
            "error_pct": code_error(average, CODE, bias)}


if __name__ == "__main__":
    report("hotread", figures)
