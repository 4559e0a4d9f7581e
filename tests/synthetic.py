from pathlib import Path

VDD = 1.8
PERIOD = 25e-9
WIDTH = 10e-9
STEP = 0.05e-9
FIRST = 5e-9


# PULSES AND CURRENTS
def rises(count):
    return [FIRST + k * PERIOD for k in range(count)]


def sample_times(pulses):
    stop = FIRST + pulses * PERIOD
    return [i * STEP for i in range(int(stop / STEP) + 1)]


def rp_wave(time, starts, inverted=False):
    return [VDD * (any(s <= t < s + WIDTH for s in starts) != inverted) for t in time]


def current_wave(time, code, changes=()):
    """Code current in uA, times factor inside each (start, stop, factor) of changes, in A."""
    values = []
    for t in time:
        level = code
        for start, stop, factor in changes:
            if start <= t < stop:
                level = code * factor
        values.append(level * 1e-6)
    return values


# FILES
def write_table(path, time, columns, drop=None):
    """A table with a header line, as the benches write their waveforms."""
    columns = {name: values for name, values in columns.items() if name != drop}
    lines = [" ".join(["time", *columns])]
    for i, t in enumerate(time):
        lines.append(" ".join(f"{v:.9e}" for v in [t, *(c[i] for c in columns.values())]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_dc(path, codes, levels, error_at=None, factor=1.0, skip=None, bias=2.0):
    """One line a code and level: code, level in mV, current in uA, bias in uA."""
    lines = []
    for code in codes:
        for level in levels:
            if (code, level) == skip:
                continue
            current = code * (factor if (code, level) == error_at else 1.0)
            lines.append(f"{code} {level} {current} {bias}")
    Path(path).write_text("\n".join(lines) + "\n")
