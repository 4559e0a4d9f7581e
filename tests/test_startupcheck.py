import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import readcheck  # noqa: E402
import startupcheck  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 50e-9
STEP = 1e-9
LAUNCH = 0.5e-9


# SYNTHETIC WALK
def walk(words, lsb_first=False, flip=None, done=True, en_falls=True, gap=3):
    """Waveforms of a walk with known answers.

    Rising clock edges are at (k + 1) periods. EN rises after edge 2. Each word is shifted
    out on 16 edges, then gap edges pass before the next, and every output changes
    LAUNCH after the edge that launches it. flip = (word, bit) inverts one bit on the line.
    """
    launches = []
    edge = 4
    for number, word in enumerate(words):
        order = range(16) if lsb_first else reversed(range(16))
        for position, bit in enumerate(order):
            value = (word >> bit) & 1
            if flip == (number, position):
                value ^= 1
            launches.append((edge, value))
            edge += 1
        edge += gap
    last = edge
    stop = (last + 4) * PERIOD
    time = [i * STEP for i in range(int(stop / STEP))]
    waves = {"time": time, "clk": [], "sdo": [], "sdo_valid": [], "done": [], "en": []}
    by_edge = dict(launches)
    for t in time:
        cycles = t / PERIOD
        waves["clk"].append(VDD if cycles >= 1 and cycles % 1 < 0.5 else 0.0)
        launched = int((t - LAUNCH) / PERIOD) if t >= LAUNCH else -1
        valid = launched in by_edge
        waves["sdo_valid"].append(VDD * valid)
        waves["sdo"].append(VDD * by_edge.get(launched, 0))
        waves["done"].append(VDD * (done and launched >= last))
        high = launched >= 2 and not (en_falls and launched >= last)
        waves["en"].append(VDD * high)
    return waves


def stored():
    return startupcheck.pattern_words(CASES / "seq_pattern.txt")


def write_wrdata(path, waves):
    names = list(waves)
    lines = [" ".join(names)]
    for i in range(len(waves["time"])):
        lines.append(" ".join(f"{waves[name][i]:.9e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


# DECODING
class Decoding(unittest.TestCase):
    def test_pattern_words_bit_order(self):
        words = stored()
        self.assertEqual(words[0], 0b1110101101100010)
        self.assertEqual(words[15], 0b1111010110100001)

    def test_whole_walk_matches(self):
        result = startupcheck.check(walk(stored()), stored(), VDD)
        self.assertEqual(result["failures"], [])
        self.assertEqual(result["words"], stored())
        self.assertEqual(result["checked"], 16)

    def test_done_time(self):
        result = startupcheck.check(walk(stored()), stored(), VDD)
        last_edge = 4 + 16 * 19
        self.assertAlmostEqual(result["done_at"], last_edge * PERIOD + LAUNCH, delta=2 * STEP)
        self.assertAlmostEqual(result["en_at"], 2 * PERIOD + LAUNCH, delta=2 * STEP)

    def test_back_to_back_words(self):
        result = startupcheck.check(walk(stored(), gap=0), stored(), VDD)
        self.assertEqual(result["failures"], [])

    def test_one_flipped_bit_fails_its_word(self):
        result = startupcheck.check(walk(stored(), flip=(7, 3)), stored(), VDD)
        self.assertEqual(len(result["failures"]), 1)
        self.assertIn("word 7", result["failures"][0])

    def test_lsb_first_fails(self):
        result = startupcheck.check(walk(stored(), lsb_first=True), stored(), VDD)
        self.assertTrue(any("word 0" in failure for failure in result["failures"]))

    def test_bits_are_taken_before_the_edge(self):
        # The line changes just after each edge, so sampling after it would shift every word
        bits = startupcheck.sampled_bits(walk([0x8001]), VDD)
        self.assertEqual([bit for _, bit in bits], [1] + [0] * 14 + [1])
        self.assertAlmostEqual(bits[0][0], 5 * PERIOD, delta=STEP)

    def test_missing_words_fail(self):
        result = startupcheck.check(walk(stored()[:10]), stored(), VDD)
        self.assertIn("word 10 never shifted out", result["failures"])
        self.assertEqual(result["checked"], 10)

    def test_extra_word_fails(self):
        result = startupcheck.check(walk(stored() + [0x1234]), stored(), VDD)
        self.assertTrue(any("17 words" in failure for failure in result["failures"]))

    def test_partial_word_fails(self):
        waves = walk(stored())
        cut = int((4 + 15 * 19 + 8) * PERIOD / STEP)
        waves = {name: values[:cut] for name, values in waves.items()}
        result = startupcheck.check(waves, stored(), VDD)
        self.assertTrue(any("not a whole number" in failure for failure in result["failures"]))

    def test_done_missing_fails(self):
        result = startupcheck.check(walk(stored(), done=False), stored(), VDD)
        self.assertIn("done did not rise and stay high", result["failures"])

    def test_en_left_high_fails(self):
        result = startupcheck.check(walk(stored(), en_falls=False), stored(), VDD)
        self.assertIn("EN is still high at the end of the run", result["failures"])

    def test_missing_vector_fails(self):
        waves = walk(stored())
        del waves["sdo_valid"]
        with self.assertRaises(readcheck.WaveformError):
            startupcheck.check(waves, stored(), VDD)


# COMMAND LINE
class CommandLine(unittest.TestCase):
    def run_check(self, waves=None, text=None):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "startup_waves.txt"
            if waves is not None:
                write_wrdata(path, waves)
            if text is not None:
                path.write_text(text)
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(VDD))
            return subprocess.run([sys.executable, str(ROOT / "benches" / "startupcheck.py")],
                                  cwd=ROOT, env=environment, capture_output=True, text=True)

    def test_prints_the_figures(self):
        done = self.run_check(walk(stored()))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("words_checked = 16", done.stdout)
        self.assertIn("failures = 0", done.stdout)

    def test_a_wrong_word_exits_non_zero(self):
        done = self.run_check(walk(stored(), flip=(0, 0)))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("failures = 1", done.stdout)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_check().returncode, 0)

    def test_short_file_fails(self):
        self.assertNotEqual(self.run_check(text="time v(clk) v(sdo)\n0 0 0\n").returncode, 0)

    def test_garbled_file_fails(self):
        done = self.run_check(text=(CASES / "wrdata_garbled.txt").read_text())
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
