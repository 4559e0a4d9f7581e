import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import readcheck  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 50e-9
STEP = 0.1e-9


# SYNTHETIC RUN
def square(time, rises, width, high=VDD):
    """A signal that is high for width after each rise, with 0.2 ns edges."""
    values = []
    for t in time:
        level = 0.0
        for rise in rises:
            if rise <= t < rise + width:
                level = high * min(1.0, (t - rise) / 0.2e-9)
            elif rise + width <= t < rise + width + 0.2e-9:
                level = high * (1 - (t - rise - width) / 0.2e-9)
        values.append(level)
    return values


def synthetic_run(expected, one_level=1.0, zero_level=0.1, wrong=None, idd=250e-6,
                  wl_delay=2e-9, capture_delay=12e-9, late=None):
    """Waveforms of 16 reads with known answers.

    Edge k is at 10 ns + k periods, the capture edge capture_delay after it, and the
    wordline of the row read falls wl_delay after the capture edge. Q is set right after
    each capture. wrong = (read, column) flips one captured bit, and late = (read, delay)
    moves that read's Q change by delay.
    """
    words = len(expected)
    stop = 10e-9 + (words + 1.5) * PERIOD
    time = [i * STEP for i in range(int(stop / STEP))]
    edges = [10e-9 + k * PERIOD for k in range(words + 2)]
    captures = [edges[k] + capture_delay for k in range(1, words + 1)]
    changes = [capture + (late[1] if late and late[0] == k else 0.0)
               for k, capture in enumerate(captures, start=1)]
    waves = {"time": time, "clk": square(time, edges, PERIOD / 2)}
    waves["xmacro.capclk"] = square(time, captures, 5e-9)
    waves["i(vddm)"] = [-idd] * len(time)
    waves["ramp"] = [1.4 * t / stop for t in time]
    trip_time = 0.6 / 1.4 * stop
    waves["so_replica"] = [VDD if t >= trip_time else 0.0 for t in time]
    for row in range(16):
        k = row + 1
        waves[f"xmacro.wl{row}"] = square(time, [edges[k] + 2e-9], capture_delay - 2e-9 + wl_delay)
    for c in range(16):
        q, line = [], []
        for t in time:
            k = max([i for i, change in enumerate(changes, start=1) if change <= t], default=0)
            bit = expected[k - 1][c] if k else 0
            if wrong and wrong[0] == k and wrong[1] == c:
                bit = 1 - bit
            q.append(VDD * bit)
            current = max([i for i in range(1, words + 1) if edges[i] <= t], default=0)
            if current and t < captures[current - 1] + 1e-9:
                line.append(one_level if expected[current - 1][c] else zero_level)
            else:
                line.append(0.0)
        waves[f"q{c}"] = q
        waves[f"xmacro.xcol{c}.bl"] = line
    return waves


def checkerboard():
    return readcheck.read_pattern(CASES / "checkerboard.txt")


# MEASURES
class Measures(unittest.TestCase):
    def test_crossing_directions(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 1.0, 0.0, 0.0]
        self.assertEqual(readcheck.crossings(time, values, 0.5, True), [0.5])
        self.assertEqual(readcheck.crossings(time, values, 0.5, False), [2.5])

    def test_average_of_a_step(self):
        time = [0.0, 1.0, 1.0 + 1e-9, 2.0]
        values = [1.0, 1.0, 3.0, 3.0]
        self.assertAlmostEqual(readcheck.average(time, values, 0.0, 2.0), 2.0, places=6)

    def test_value_outside_the_run_fails(self):
        with self.assertRaises(readcheck.WaveformError):
            readcheck.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


class Reads(unittest.TestCase):
    def test_correct_reads_give_known_margins(self):
        expected = checkerboard()
        waves = synthetic_run(expected, one_level=1.0, zero_level=0.1)
        trip = readcheck.trip_voltage(waves, VDD)
        self.assertAlmostEqual(trip, 0.6, delta=0.01)
        result = readcheck.check_reads(waves, expected, VDD, trip)
        self.assertEqual(result["errors"], 0)
        self.assertAlmostEqual(result["margin"], 0.4, delta=0.01)
        self.assertAlmostEqual(result["zero_margin"], 0.5, delta=0.01)
        self.assertAlmostEqual(result["wl_after"], 2e-9, delta=0.15e-9)
        self.assertAlmostEqual(result["idd"], 250e-6, delta=1e-9)
        self.assertEqual(result["words"], [0xAAAA, 0x5555] * 8)

    def test_a_wrong_bit_is_counted(self):
        expected = checkerboard()
        waves = synthetic_run(expected, wrong=(5, 3))
        result = readcheck.check_reads(waves, expected, VDD, 0.6)
        self.assertEqual(result["errors"], 1)

    def test_worst_margin_in_both_orders(self):
        expected = checkerboard()
        low_ones = synthetic_run(expected, one_level=0.7, zero_level=0.1)
        high_zeros = synthetic_run(expected, one_level=1.0, zero_level=0.45)
        self.assertAlmostEqual(readcheck.check_reads(low_ones, expected, VDD, 0.6)["margin"],
                               0.1, delta=0.01)
        self.assertAlmostEqual(readcheck.check_reads(high_zeros, expected, VDD, 0.6)["margin"],
                               0.15, delta=0.01)

    def test_q_valid_after_the_edge(self):
        expected = checkerboard()
        result = readcheck.check_reads(synthetic_run(expected), expected, VDD, 0.6)
        self.assertAlmostEqual(result["q_valid"], 12e-9, delta=0.2e-9)
        later = synthetic_run(expected, capture_delay=20e-9)
        self.assertAlmostEqual(readcheck.check_reads(later, expected, VDD, 0.6)["q_valid"],
                               20e-9, delta=0.2e-9)

    def test_q_valid_is_the_latest_read(self):
        expected = checkerboard()
        for read in (2, 15):
            late = synthetic_run(expected, late=(read, 3e-9))
            early = synthetic_run(expected, late=(read, -3e-9))
            self.assertAlmostEqual(readcheck.check_reads(late, expected, VDD, 0.6)["q_valid"],
                                   15e-9, delta=0.2e-9)
            self.assertAlmostEqual(readcheck.check_reads(early, expected, VDD, 0.6)["q_valid"],
                                   12e-9, delta=0.2e-9)

    def test_q_that_never_changes_fails(self):
        expected = checkerboard()
        waves = synthetic_run(expected)
        for c in range(16):
            waves[f"q{c}"] = [0.0] * len(waves["time"])
        with self.assertRaises(readcheck.WaveformError):
            readcheck.check_reads(waves, expected, VDD, 0.6)

    def test_wordline_before_capture_fails(self):
        expected = checkerboard()
        waves = synthetic_run(expected, wl_delay=-1e-9)
        with self.assertRaises(readcheck.WaveformError):
            readcheck.check_reads(waves, expected, VDD, 0.6)

    def test_pulse_widths_in_order(self):
        time = [i * STEP for i in range(1000)]
        waves = {"time": time, "xmacro.rp": square(time, [10e-9, 50e-9], 10e-9)}
        waves["xmacro.rp"] = [max(a, b) for a, b in zip(square(time, [10e-9], 10e-9),
                                                        square(time, [50e-9], 12e-9))]
        widths = readcheck.pulse_widths(waves, VDD, 2)
        self.assertAlmostEqual(widths[0], 10e-9, delta=0.05e-9)
        self.assertAlmostEqual(widths[1], 12e-9, delta=0.05e-9)

    def test_missing_pulse_fails(self):
        time = [i * STEP for i in range(1000)]
        waves = {"time": time, "xmacro.rp": square(time, [10e-9], 10e-9)}
        with self.assertRaises(readcheck.WaveformError):
            readcheck.pulse_widths(waves, VDD, 2)


# FILES
class Files(unittest.TestCase):
    def test_names_are_normalised(self):
        waves = readcheck.read_waveforms(CASES / "wrdata_small.txt")
        self.assertIn("xmacro.rp", waves)
        self.assertIn("i(vddm)", waves)
        self.assertEqual(waves["time"], [0.0, 1e-9, 2e-9])

    def test_garbled_file_fails(self):
        with self.assertRaises(readcheck.WaveformError):
            readcheck.read_waveforms(CASES / "wrdata_garbled.txt")

    def test_not_a_number_fails(self):
        with self.assertRaises(readcheck.WaveformError):
            readcheck.read_waveforms(CASES / "wrdata_nan.txt")

    def test_short_row_fails(self):
        with self.assertRaises(readcheck.WaveformError):
            readcheck.read_waveforms(CASES / "wrdata_short_row.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(readcheck.WaveformError):
            readcheck.read_waveforms(CASES / "no_such_file.txt")

    def test_missing_vector_fails(self):
        waves = readcheck.read_waveforms(CASES / "wrdata_small.txt")
        with self.assertRaises(readcheck.WaveformError):
            readcheck.column(waves, "q0")

    def test_pattern_with_a_bad_word_fails(self):
        with self.assertRaises(readcheck.WaveformError):
            readcheck.read_pattern(CASES / "pattern_bad_word.txt")

    def test_script_fails_without_its_run(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "readcheck.py")],
                                  cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("bit_errors", done.stdout)

    def test_script_fails_without_environment(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "readcheck.py")],
                              cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
