import re
import sys
from collections import defaultdict

LINES = ["BL", "SO", "VBP", "VBC", "VCL", "RP", "RPB", "RPB6", "RPB7", "RPB8", "RPB9", "DIS",
         "T1", "T2", "T3", "T4", "TB1", "TB2", "TB3", "TB4", "VDD", "VSS"] + [f"WL{r}" for r in range(16)]
UNITS = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"capacitance {text!r} not understood")
    scale = UNITS.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


def steer_nets(lines):
    """Sources of the dump switches, the devices whose gate is RP, are the steer nodes."""
    found = set()
    for fields in lines:
        if fields[0][0] in "xXmM" and len(fields) > 4 and fields[2] == "RP":
            found.update(net for net in (fields[1], fields[3]) if net not in ("VSS", "VDD"))
    return found


def wiring(path):
    records = [line.split() for line in open(path) if line.strip() and not line.startswith("*")]
    steer = steer_nets(records)
    if len(steer) != 9:
        raise ValueError(f"{len(steer)} steer nodes found, 9 expected")
    pairs = defaultdict(float)
    for fields in records:
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line {' '.join(fields)!r} not understood")
        ends = []
        for net in fields[1:3]:
            if net in LINES:
                ends.append(net)
            elif net in steer:
                ends.append("steer")
            else:
                ends.append("VSS")
        if ends[0] == ends[1]:
            continue
        a, b = sorted(ends, key=lambda net: (net in ("VSS", "VDD"), net))
        if b == "VDD":
            b = "VSS"
        if a in ("VSS", "VDD"):
            continue
        pairs[(a, b)] += value(fields[3])
    return pairs


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: standin_wiring.py EXTRACTED.spice")
    try:
        pairs = wiring(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"standin_wiring: {error}")
    print("* COLUMN WIRING")
    print("* Written by tools/standin_wiring.py from one extracted nr_colcore. Coupling between")
    print("* carried lines and to the steer nodes is kept, everything else goes to VSS.")
    for number, ((a, b), farads) in enumerate(sorted(pairs.items())):
        if farads < 0.05e-15:
            continue
        print(f"cwire{number} {a} {b} {{{farads * 1e15:.2f}f*cols}}")


if __name__ == "__main__":
    main()
