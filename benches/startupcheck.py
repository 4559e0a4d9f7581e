import os
import sys
from pathlib import Path

from readcheck import WaveformError, column, crossings, read_pattern, read_waveforms, value_at

WORDS = 16
BITS = 16
# A receiver samples on the rising edge, so each output is read this long before it
SETUP = 1e-9


# SERIAL WORDS
def sampled_bits(waves, vdd):
    """sdo at every rising clock edge where sdo_valid is high, with the edge times."""
    time = waves["time"]
    half = vdd / 2
    bits = []
    for edge in crossings(time, column(waves, "clk"), half, True):
        when = edge - SETUP
        if when < time[0]:
            continue
        if value_at(time, column(waves, "sdo_valid"), when) > half:
            bits.append((edge, 1 if value_at(time, column(waves, "sdo"), when) > half else 0))
    return bits


def words_from_bits(bits):
    """Groups of 16 bits, MSB first, as integers."""
    if len(bits) % BITS:
        raise WaveformError(f"{len(bits)} valid bits, not a whole number of words")
    words = []
    for start in range(0, len(bits), BITS):
        word = 0
        for _, bit in bits[start:start + BITS]:
            word = (word << 1) | bit
        words.append(word)
    return words


def pattern_words(path):
    """The stored words, bit c of word r being column c."""
    return [sum(bit << c for c, bit in enumerate(row)) for row in read_pattern(path)]


# END OF THE WALK
def last_rise(time, values, half):
    rises = crossings(time, values, half, True)
    return rises[-1] if rises else None


def check_end(waves, vdd, last_bit):
    """done must rise after the last bit and stay high, and EN must have risen and be low
    again at the end of the run."""
    time, half = waves["time"], vdd / 2
    failures = []
    done = column(waves, "done")
    done_at = last_rise(time, done, half)
    if done_at is None or done[-1] < half:
        failures.append("done did not rise and stay high")
    elif last_bit is not None and done_at < last_bit:
        failures.append("done rose before the last bit")
    en = column(waves, "en")
    if max(en) < half:
        failures.append("EN never rose")
    elif en[-1] > half:
        failures.append("EN is still high at the end of the run")
    return failures, done_at


def check(waves, expected, vdd):
    bits = sampled_bits(waves, vdd)
    failures = []
    try:
        words = words_from_bits(bits)
    except WaveformError as error:
        failures.append(str(error))
        words = words_from_bits(bits[: len(bits) - len(bits) % BITS])
    for address, want in enumerate(expected):
        if address >= len(words):
            failures.append(f"word {address} never shifted out")
        elif words[address] != want:
            failures.append(f"word {address}: read {words[address]:016b}, stored {want:016b}")
    if len(words) > len(expected):
        failures.append(f"{len(words)} words shifted out, {len(expected)} stored")
    end_failures, done_at = check_end(waves, vdd, bits[-1][0] if bits else None)
    failures.extend(end_failures)
    en_at = last_rise(waves["time"], column(waves, "en"), vdd / 2)
    return {"words": words, "failures": failures, "done_at": done_at, "en_at": en_at,
            "checked": min(len(words), len(expected))}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("startupcheck: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    pattern = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/seq_pattern.txt"
    try:
        expected = pattern_words(pattern)
        waves = read_waveforms(Path(folder) / "startup_waves.txt")
        result = check(waves, expected, float(vdd))
    except (WaveformError, ValueError, OSError) as error:
        sys.exit(f"startupcheck: {error}")
    print("words shifted out, MSB first")
    for address, word in enumerate(result["words"]):
        print(f"  {address:2d}  {word:016b}")
    for failure in result["failures"]:
        print(f"error: {failure}")
    if result["en_at"] is not None:
        print(f"en_rise_us = {1e6 * result['en_at']:.6g}")
    if result["done_at"] is not None:
        print(f"done_us = {1e6 * result['done_at']:.6g}")
    print(f"words_checked = {result['checked']}")
    print(f"failures = {len(result['failures'])}")
    if result["failures"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
