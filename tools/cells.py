import sys
from pathlib import Path

PROGRAMMED_OHM = 150
UNPROGRAMMED_OHM = 1e9


def read_pattern(path):
    """Return 16 words of 16 bits, row r as bits[r][c], from lines MSB first."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 16:
        raise ValueError(f"{path}: {len(lines)} words, expected 16")
    bits = []
    for number, line in enumerate(lines):
        if len(line) != 16 or set(line) - {"0", "1"}:
            raise ValueError(f"{path}: word {number} is not 16 binary digits: {line!r}")
        bits.append([int(line[15 - c]) for c in range(16)])
    return bits


def cell_lines(bits):
    """One cell per select source F(16r+c).

    The bench picks the pattern with two parameters: inv=1 reads the inverse, and
    rows=1 replaces the pattern by an all-ones word 0 and all-zeros words elsewhere.
    A 1 is an unprogrammed cell.
    """
    lines = []
    for r in range(16):
        for c in range(16):
            n = 16 * r + c
            fixed = 1 if r == 0 else 0
            one = f"((1-rows)*abs({bits[r][c]}-inv)+rows*{fixed})"
            lines.append(
                f"xcell{n} f{n} 0 nr_cell r={{{PROGRAMMED_OHM}+{UNPROGRAMMED_OHM:g}*{one}}}"
            )
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: cells.py PATTERN OUTPUT")
    bits = read_pattern(argv[1])
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text("\n".join(cell_lines(bits)) + "\n")


if __name__ == "__main__":
    main(sys.argv)
