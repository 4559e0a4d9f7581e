import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model import BenchError  # noqa: E402

CODES = (10, 12, 14, 16, 18)


# BLOCK FIGURES
def block_figures(clamps=(1.50, 1.52, 1.55, 1.53, 1.51)):
    trip = {"v_trip_v": 0.6, "failures": 0}
    core = {"failures": 0, "c_bl10_ff": 40.0, "c_slope10_ff": 52.0, "t_sense10_ns": 0.8, "t_sense18_ns": 0.6}
    for code, clamp in zip(CODES, clamps):
        core[f"i_code{code}_ua"] = code * 0.8
        core[f"i_bias{code}_ua"] = 1.6
        core[f"v_clamp{code}_v"] = clamp
    pulse = {"tp0_ns": 9.0, "tp1_ns": 11.0, "tp2_ns": 15.0, "tp3_ns": 21.0, "failures": 0}
    wake = {"wake_us": 2.5, "failures": 0}
    access = {"access_10ua_ns": 3.0, "t_rp_ns": 1.5, "tp_10ua_ns": 20.0, "tp_rp0_ns": 21.0, "failures": 0}
    return trip, core, pulse, wake, access


def edge(t, rise):
    return 1.8 * min(1.0, max(0.0, (t - rise) / 0.2e-9 + 0.5))


class ReadFigures(unittest.TestCase):
    def test_echoed_figures_are_read_and_measure_lines_skipped(self):
        text = ("Circuit: * run at tt\n"
                "t_rise              =  6.166586e-08\n"
                "xbias.mirror_gate                     0.691734\n"
                "i_code10_ua = 10.2552\n"
                "v_trip_v = 0.609957\n"
                "failures = 0\n")
        self.assertEqual(model.read_figures(text, "deck"),
                         {"i_code10_ua": 10.2552, "v_trip_v": 0.609957, "failures": 0.0})

    def test_error_lines_fail(self):
        for line in ("error: code 10: no read pulse", "Error: unknown subckt: xtb", "  ERROR here"):
            with self.assertRaises(BenchError):
                model.read_figures(f"v_trip_v = 0.6\n{line}\n", "deck")

    def test_garbled_or_infinite_value_fails(self):
        for value in ("0.6x", "nan", "inf", "--"):
            with self.assertRaises(BenchError):
                model.read_figures(f"v_trip_v = {value}\n", "deck")

    def test_a_figure_printed_twice_with_two_values_fails(self):
        self.assertEqual(model.read_figures("a = 1\na = 1\n", "deck"), {"a": 1.0})
        with self.assertRaises(BenchError):
            model.read_figures("a = 1\na = 2\n", "deck")

    def test_failed_measures_fail(self):
        model.check_failures({"failures": 0}, "deck")
        with self.assertRaises(BenchError):
            model.check_failures({"failures": 1}, "deck")
        with self.assertRaises(BenchError):
            model.check_failures({}, "deck")


class Parameters(unittest.TestCase):
    def test_known_answers(self):
        values = model.parameters(*block_figures())
        # 8 uA at a 1.6 uA bias is 10 uA at the nominal 2 uA
        self.assertAlmostEqual(values["i_code10"], 10e-6, delta=1e-12)
        self.assertAlmostEqual(values["i_code18"], 18e-6, delta=1e-12)
        self.assertAlmostEqual(values["c_bl"], 40e-15, delta=1e-20)
        self.assertAlmostEqual(values["v_trip"], 0.6)
        self.assertAlmostEqual(values["t_sense"], 0.8e-9, delta=1e-15)
        self.assertAlmostEqual(values["t_wake"], 2.5e-6, delta=1e-12)
        self.assertAlmostEqual(values["t_rp"], 1.5e-9, delta=1e-15)

    def test_pulses_lose_what_rp_loses_against_rp0(self):
        values = model.parameters(*block_figures())
        for setting, width in enumerate((8.0, 10.0, 14.0, 20.0)):
            self.assertAlmostEqual(values[f"t_pulse{setting}"], width * 1e-9, delta=1e-15)

    def test_clamp_is_the_highest_of_the_codes_in_either_order(self):
        for clamps in ((1.50, 1.52, 1.55, 1.53, 1.51), (1.55, 1.52, 1.50, 1.53, 1.51),
                       (1.50, 1.52, 1.51, 1.53, 1.55)):
            self.assertAlmostEqual(model.parameters(*block_figures(clamps))["v_clamp"], 1.55)

    def test_missing_or_negative_figure_fails(self):
        for index, name in ((0, "v_trip_v"), (1, "i_bias14_ua"), (1, "c_bl10_ff"), (2, "tp2_ns"),
                            (3, "wake_us"), (4, "tp_rp0_ns"), (4, "t_rp_ns")):
            figures = block_figures()
            del figures[index][name]
            with self.assertRaises(BenchError, msg=name):
                model.parameters(*figures)
            figures = block_figures()
            figures[index][name] = -1.0
            with self.assertRaises(BenchError, msg=name):
                model.parameters(*figures)

    def test_clamp_below_trip_fails(self):
        figures = block_figures(clamps=(0.5,) * 5)
        with self.assertRaises(BenchError):
            model.parameters(*figures)

    def test_parameter_file(self):
        values = model.parameters(*block_figures())
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            model.write_parameters(path, values, "block runs at tt")
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0], "# block runs at tt")
        read = {name: float(value) for name, value in (line.split() for line in lines[1:])}
        self.assertEqual(set(read), set(values))
        self.assertAlmostEqual(read["c_bl"], 40e-15, delta=1e-20)


class AccessError(unittest.TestCase):
    def test_error_against_the_transistors_in_both_directions(self):
        self.assertAlmostEqual(model.access_error_pct(3.3, 3.0), 10.0)
        self.assertAlmostEqual(model.access_error_pct(2.7, 3.0), 10.0)
        self.assertAlmostEqual(model.access_error_pct(3.0, 3.3), 100 * 0.3 / 3.3)

    def test_no_access_time_fails(self):
        with self.assertRaises(BenchError):
            model.access_error_pct(3.0, 0.0)
        with self.assertRaises(BenchError):
            model.access_error_pct(-1.0, 3.0)


class Traces(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_model_trace(self, text):
        path = self.path / "model_bitline.txt"
        path.write_text(text)
        return path

    def transistors(self, rise=10e-9, slope=0.2e9):
        """RP crossing mid-supply at rise on a 0.2 ns edge, the bitline rising at slope V/s from it."""
        time = [i * 0.1e-9 for i in range(300)]
        return {"time": time, "xmacro.rp": [edge(t, rise) for t in time],
                "xmacro.xcol0.bl": [max(0.0, t - rise) * slope for t in time]}

    def test_model_trace_is_read(self):
        path = self.write_model_trace("0.000 0.0\n0.050 0.01\n0.100 0.02\n")
        self.assertEqual(model.read_trace(path), ([0.0, 0.05, 0.1], [0.0, 0.01, 0.02]))

    def test_missing_or_garbled_model_trace_fails(self):
        with self.assertRaises(BenchError):
            model.read_trace(self.path / "none.txt")
        for text in ("0.0 0.0\n0.05 x\n", "0.0 0.0 1\n0.05 0.1\n", "0.0 0.0\n", ""):
            with self.assertRaises(BenchError, msg=text):
                model.read_trace(self.write_model_trace(text))

    def test_both_bitlines_at_known_times(self):
        trace = ([0.0, 1.0, 2.0, 3.0], [0.0, 0.3, 0.6, 0.9])
        lines = model.compare_traces(trace, self.transistors(), 1.8, (1.0, 2.0))
        self.assertEqual(lines, ["bitline 1.0 ns after RP rising: model 0.300 V, transistors 0.200 V",
                                 "bitline 2.0 ns after RP rising: model 0.600 V, transistors 0.400 V"])

    def test_first_rp_rise_is_the_read(self):
        waves = self.transistors(rise=10e-9)
        waves["xmacro.rp"] = [edge(t, 10e-9) - edge(t, 20e-9) + edge(t, 25e-9) for t in waves["time"]]
        lines = model.compare_traces(([0.0, 2.0], [0.0, 0.6]), waves, 1.8, (1.0,))
        self.assertIn("transistors 0.200 V", lines[0])

    def test_missing_vector_or_pulse_fails(self):
        trace = ([0.0, 3.0], [0.0, 0.9])
        waves = self.transistors()
        del waves["xmacro.xcol0.bl"]
        with self.assertRaises(BenchError):
            model.compare_traces(trace, waves, 1.8, (1.0,))
        waves = self.transistors()
        waves["xmacro.rp"] = [0.0] * len(waves["time"])
        with self.assertRaises(BenchError):
            model.compare_traces(trace, waves, 1.8, (1.0,))
        with self.assertRaises(BenchError):
            model.compare_traces(trace, self.transistors(), 1.8, (4.0,))


class Decks(unittest.TestCase):
    def test_deck_keeps_its_title_line_first(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "deck.sp"
            template.write_text("Title line\n\nVDD vdd 0 {vdd}\n.end\n")
            deck = model.compose(template, "/h.spice", "/n.spice", [".csparam v_trip=0.6"])
        self.assertEqual(deck.splitlines(), ["Title line", ".include /h.spice", ".include /n.spice",
                                             ".csparam v_trip=0.6", "", "VDD vdd 0 {vdd}", ".end"])

    def test_failing_command_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model.run(["sh", "-c", "echo partial; exit 3"], folder, "run.log")
            self.assertEqual((Path(folder) / "run.log").read_text(), "partial\n")
            with self.assertRaises(OSError):
                model.run(["no-such-simulator"], folder, "run.log")

    def test_command_without_its_run_folder_fails_and_prints_cpu_time(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True,
                              text=True, env=environment, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stdout)
        self.assertRegex(done.stdout, r"(?m)^cpu_s = [0-9.]+$")
        self.assertNotIn("access_error_pct", done.stdout)


if __name__ == "__main__":
    unittest.main()
