import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


class ReadFigures(unittest.TestCase):
    def test_counts(self):
        text = "FAIL at 5: word 3\nfailures = 2\nwords_checked = 16\n"
        self.assertEqual(logic.read_figures(text, ["failures", "words_checked"]),
                         {"failures": 2, "words_checked": 16})

    def test_missing_figure_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("failures = 0\n", ["failures", "words_checked"])

    def test_garbled_value_fails(self):
        for value in ("x", "1.5", "-1", ""):
            with self.subTest(value=value), self.assertRaises(logic.BenchError):
                logic.read_figures(f"unknown_outputs = {value}\n", ["unknown_outputs"])

    def test_repeated_figure_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("failures = 0\nfailures = 1\n", ["failures"])


class ResetBench(unittest.TestCase):
    def test_sequencer_known_after_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures = logic.simulate("reset", Path(folder))
        self.assertEqual(figures["unknown_outputs"], 0)

    def test_flops_without_reset_counted(self):
        # a[3:0] and done are never reset, the other five output bits are
        sources = ["benches/tb_reset.sv", str(CASES / "seq_unreset.sv")]
        with tempfile.TemporaryDirectory() as folder:
            _, figures = logic.simulate("reset", Path(folder), sources)
        self.assertEqual(figures["unknown_outputs"], 5)

    def test_simulator_stop_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(logic.BenchError):
            logic.simulate("reset", Path(folder), [str(CASES / "logic_fatal.sv")])

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(logic.BenchError):
            logic.simulate("reset", Path(folder), [str(CASES / "logic_no_figure.sv")])

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(logic.BenchError):
            logic.simulate("reset", Path(folder), [str(CASES / "no_such_bench.sv")])


class SeqBench(unittest.TestCase):
    """The sequencer on the model, with a parameter file written here."""

    def simulate(self, wake_us):
        with tempfile.TemporaryDirectory() as folder:
            params = Path(folder) / "case.params"
            lines = [f"t_wake {wake_us * 1e-6:g}" if line.startswith("t_wake ") else line
                     for line in (CASES / "model_tt.params").read_text().splitlines()]
            params.write_text("\n".join(lines) + "\n")
            return logic.simulate("seq", Path(folder), plusargs=[f"+params={params}"])

    def test_walk_within_the_wake_rule(self):
        output, figures = self.simulate(1.7)
        self.assertEqual(figures["failures"], 0, output)
        self.assertEqual(figures["words_checked"], 16)
        # 2 x 1.7 us at 40 MHz is 136 cycles
        self.assertEqual(figures["n_wake_least"], 136)
        self.assertEqual(figures["n_wake"], 256)

    def test_wake_time_past_the_rule_fails(self):
        # 2 x 3.3 us at 40 MHz is 264 cycles, more than N_WAKE
        output, figures = self.simulate(3.3)
        self.assertEqual(figures["failures"], 1, output)
        self.assertEqual(figures["n_wake_least"], 264)
        self.assertEqual(figures["words_checked"], 16)

    def test_without_a_corner_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
        with tempfile.TemporaryDirectory() as folder:
            environment["SIGNOFF_DIR"] = folder
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "seq"],
                                  capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("words_checked", done.stdout)


class Command(unittest.TestCase):
    def run_script(self, argv, path):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, PATH=path, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")] + argv,
                                  capture_output=True, text=True, env=env)

    def test_prints_figure_and_cpu_time(self):
        done = self.run_script(["reset"], os.environ["PATH"])
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("unknown_outputs = 0\n", done.stdout)
        self.assertRegex(done.stdout, r"cpu_s = \d+\.\d\n")

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as empty:
            done = self.run_script(["reset"], empty)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("unknown_outputs", done.stdout)
        self.assertNotIn("cpu_s", done.stdout)

    def test_unknown_bench_fails(self):
        done = self.run_script(["nobench"], os.environ["PATH"])
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
