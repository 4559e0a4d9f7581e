import math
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
RISE = 5e-9
VDD = 1.8


# OPEN BITLINE TRACES
def open_trace(step=0.2, c_low=50e-15, knee=0.85, c_high=150e-15, clamp=1.6, amps=10e-6,
               fall=25e-9, stop=30e-9, sample=0.02e-9):
    """RP crossing mid-supply at RISE, and a bitline that jumps to the line through step at
    RISE within about 0.5 ns, follows it to the knee, then rises at amps over c_high to the clamp."""
    low_slope, high_slope = amps / c_low, amps / c_high
    knee_time = RISE + (knee - step) / low_slope
    time, rp, bitline = [], [], []
    for i in range(int(stop / sample) + 1):
        t = i * sample
        time.append(t)
        rp.append(VDD * min(1.0, max(0.0, (t - RISE) / 0.2e-9 + 0.5)) * (t < fall))
        if t < RISE:
            bitline.append(0.0)
            continue
        line = min(step + low_slope * (t - RISE), knee + high_slope * (t - knee_time), clamp)
        bitline.append(line - step * math.exp(-(t - RISE) / 0.1e-9))
    return {"time": time, "rp": rp, "bl_open": bitline}


def second_read(vector, first_end, step=0.05, c_low=55e-15, amps=10e-6, second=25e-9, stop=30e-9,
                sample=0.02e-9):
    """Two reads: RP crossing mid-supply at RISE and at second. The first read ends its bitline
    at first_end, the discharge clears it, and the second jumps to the line through step at
    second within about 0.5 ns and rises at amps over c_low."""
    time, rp, bitline = [], [], []
    for i in range(int(stop / sample) + 1):
        t = i * sample
        time.append(t)
        rp.append(edge(t, RISE) - edge(t, 15e-9) + edge(t, second))
        if t < RISE:
            bitline.append(0.0)
        elif t < 15e-9:
            bitline.append(first_end * min(1.0, (t - RISE) / 5e-9))
        elif t < second:
            bitline.append(first_end * math.exp(-(t - 15e-9) / 0.3e-9))
        else:
            bitline.append(step + amps / c_low * (t - second) - step * math.exp(-(t - second) / 0.1e-9))
    return {"time": time, "rp": rp, vector: bitline}


def fitted(**changes):
    values = dict(step=0.2, c_low=50e-15, knee=0.85, c_high=150e-15, clamp=1.6, amps=10e-6)
    values.update(changes)
    waves = open_trace(**values)
    return model.open_bitline(waves, VDD, values["clamp"], values["amps"], "trace")


# BLOCK FIGURES
def block_figures(clamps=(1.50, 1.52, 1.55, 1.53, 1.51), delays=(1.6, 1.7, 1.65, 1.62)):
    trip = {"v_trip_v": 0.6, "failures": 0}
    core = {"failures": 0}
    for code, clamp in zip(CODES, clamps):
        core[f"i_code{code}_ua"] = code * 0.8
        core[f"i_bias{code}_ua"] = 1.6
        core[f"v_clamp{code}_v"] = clamp
    bitlines = {code: {"v_step": 0.2 - code / 1000, "v_step_one": 0.15 - code / 1000, "v_step_zero": 0.01 - code / 1000,
                       "c_low": (40 + code) * 1e-15, "c_low_one": (41 + code) * 1e-15,
                       "c_low_zero": (45 + code) * 1e-15, "v_knee": 0.8 + code / 1000,
                       "c_high": 10 * code * 1e-15} for code in CODES}
    sense = {f"t_sense{code}_ns": 1.0 - code / 100 for code in CODES}
    sense["failures"] = 0
    pulse = {"tp0_ns": 8.0, "tp1_ns": 10.0, "tp2_ns": 14.0, "tp3_ns": 20.0, "failures": 0}
    for setting, delay in enumerate(delays):
        pulse[f"t_rp{setting}_ns"] = delay
    wake = {"wake_us": 2.5, "failures": 0}
    return trip, core, bitlines, sense, pulse, wake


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


class OpenBitline(unittest.TestCase):
    def test_line_fit(self):
        slope, intercept = model.fit_line([1.0, 2.0, 3.0, 4.0], [0.5, 0.3, 0.1, -0.1])
        self.assertAlmostEqual(slope, -0.2)
        self.assertAlmostEqual(intercept, 0.7)
        for times, volts in (([1.0, 2.0], [0.0, 1.0]), ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])):
            with self.assertRaises(BenchError):
                model.fit_line(times, volts)

    def test_known_step_capacitances_and_knee(self):
        found = fitted()
        self.assertAlmostEqual(found["v_step"], 0.2, delta=1e-3)
        self.assertAlmostEqual(found["c_low"] / 50e-15, 1, delta=0.002)
        self.assertAlmostEqual(found["v_knee"], 0.85, delta=2e-3)
        self.assertAlmostEqual(found["c_high"] / 150e-15, 1, delta=0.005)
        self.assertAlmostEqual(found["slope"], 10e-6 / 50e-15, delta=0.002 * 2e8)

    def test_other_values_and_a_negative_step(self):
        found = fitted(step=-0.05, c_low=100e-15, knee=0.7, c_high=200e-15, clamp=1.4, amps=18e-6)
        self.assertAlmostEqual(found["v_step"], -0.05, delta=1e-3)
        self.assertAlmostEqual(found["c_low"] / 100e-15, 1, delta=0.002)
        self.assertAlmostEqual(found["v_knee"], 0.7, delta=2e-3)
        self.assertAlmostEqual(found["c_high"] / 200e-15, 1, delta=0.005)

    def test_capacitance_follows_the_current_given(self):
        waves = open_trace()
        doubled = model.open_bitline(waves, VDD, 1.6, 20e-6, "trace")
        self.assertAlmostEqual(doubled["c_low"] / 100e-15, 1, delta=0.002)
        self.assertAlmostEqual(doubled["c_high"] / 300e-15, 1, delta=0.005)

    def test_missing_vector_or_pulse_fails(self):
        waves = open_trace()
        del waves["bl_open"]
        with self.assertRaises(BenchError):
            model.open_bitline(waves, VDD, 1.6, 10e-6, "trace")
        waves = open_trace()
        waves["rp"] = [0.0] * len(waves["time"])
        with self.assertRaises(BenchError):
            model.open_bitline(waves, VDD, 1.6, 10e-6, "trace")

    def test_short_run_or_no_knee_fails(self):
        with self.assertRaises(BenchError):
            model.open_bitline(open_trace(stop=5.5e-9), VDD, 1.6, 10e-6, "trace")
        # A straight ramp to the clamp has no points above the knee's window
        with self.assertRaises(BenchError):
            model.open_bitline(open_trace(knee=1.7, c_high=50e-15), VDD, 1.6, 10e-6, "trace")
        # A ramp that steepens above the knee
        with self.assertRaises(BenchError):
            fitted(c_high=40e-15)


class LaterRead(unittest.TestCase):
    def test_step_and_capacitance_after_a_one_and_after_a_zero(self):
        for vector, first_end, step, c_low in (("bl_open", 1.5, 0.12, 54e-15), ("bl_zero", 0.01, -0.02, 58e-15)):
            waves = second_read(vector, first_end, step=step, c_low=c_low)
            found_step, found_c = model.later_read(waves, vector, VDD, 0.85, 0.6, 10e-6, "trace")
            self.assertAlmostEqual(found_step, step, delta=1e-3, msg=vector)
            self.assertAlmostEqual(found_c / c_low, 1, delta=0.002, msg=vector)

    def test_capacitance_follows_the_current_given(self):
        waves = second_read("bl_zero", 0.01, c_low=55e-15)
        _, found_c = model.later_read(waves, "bl_zero", VDD, 0.85, 0.6, 20e-6, "trace")
        self.assertAlmostEqual(found_c / 110e-15, 1, delta=0.002)

    def test_first_read_on_the_wrong_side_of_the_trip_fails(self):
        with self.assertRaises(BenchError):
            model.later_read(second_read("bl_zero", 1.5), "bl_zero", VDD, 0.85, 0.6, 10e-6, "trace")
        with self.assertRaises(BenchError):
            model.later_read(second_read("bl_open", 0.01), "bl_open", VDD, 0.85, 0.6, 10e-6, "trace")

    def test_one_pulse_missing_vector_or_step_above_the_knee_fails(self):
        waves = second_read("bl_zero", 0.01)
        waves["rp"] = [edge(t, RISE) for t in waves["time"]]
        with self.assertRaises(BenchError):
            model.later_read(waves, "bl_zero", VDD, 0.85, 0.6, 10e-6, "trace")
        with self.assertRaises(BenchError):
            model.later_read(second_read("bl_zero", 0.01), "bl_open", VDD, 0.85, 0.6, 10e-6, "trace")
        with self.assertRaises(BenchError):
            model.later_read(second_read("bl_zero", 0.01, step=0.9), "bl_zero", VDD, 0.85, 0.6, 10e-6, "trace")


class Parameters(unittest.TestCase):
    def test_known_answers(self):
        values = model.parameters(*block_figures())
        # 8 uA at a 1.6 uA bias is 10 uA at the nominal 2 uA
        self.assertAlmostEqual(values["i_code10"], 10e-6, delta=1e-12)
        self.assertAlmostEqual(values["i_code18"], 18e-6, delta=1e-12)
        self.assertAlmostEqual(values["v_step12"], 0.188)
        self.assertAlmostEqual(values["v_step_one12"], 0.138)
        self.assertAlmostEqual(values["v_step_zero12"], -0.002)
        self.assertAlmostEqual(values["c_low14"], 54e-15, delta=1e-20)
        self.assertAlmostEqual(values["c_low_one14"], 55e-15, delta=1e-20)
        self.assertAlmostEqual(values["c_low_zero14"], 59e-15, delta=1e-20)
        self.assertAlmostEqual(values["v_knee16"], 0.816)
        self.assertAlmostEqual(values["c_high18"], 180e-15, delta=1e-20)
        self.assertAlmostEqual(values["t_sense10"], 0.9e-9, delta=1e-15)
        self.assertAlmostEqual(values["t_sense18"], 0.82e-9, delta=1e-15)
        self.assertAlmostEqual(values["v_trip"], 0.6)
        self.assertAlmostEqual(values["t_pulse2"], 14e-9, delta=1e-15)
        self.assertAlmostEqual(values["t_wake"], 2.5e-6, delta=1e-12)

    def test_clamp_and_delay_are_the_highest_in_either_order(self):
        for clamps in ((1.50, 1.52, 1.55, 1.53, 1.51), (1.55, 1.52, 1.50, 1.53, 1.51),
                       (1.50, 1.52, 1.51, 1.53, 1.55)):
            self.assertAlmostEqual(model.parameters(*block_figures(clamps))["v_clamp"], 1.55)
        for delays in ((1.6, 1.7, 1.65, 1.62), (1.7, 1.6, 1.65, 1.62), (1.6, 1.62, 1.65, 1.7)):
            values = model.parameters(*block_figures(delays=delays))
            self.assertAlmostEqual(values["t_rp"], 1.7e-9, delta=1e-15)

    def test_missing_or_negative_figure_fails(self):
        for index, name in ((0, "v_trip_v"), (1, "i_bias14_ua"), (1, "v_clamp12_v"), (3, "t_sense16_ns"),
                            (4, "tp2_ns"), (4, "t_rp3_ns"), (5, "wake_us")):
            figures = block_figures()
            del figures[index][name]
            with self.assertRaises(BenchError, msg=name):
                model.parameters(*figures)
            figures = block_figures()
            figures[index][name] = -1.0
            with self.assertRaises(BenchError, msg=name):
                model.parameters(*figures)

    def test_missing_bitline_figure_fails(self):
        figures = block_figures()
        del figures[2][14]
        with self.assertRaises(BenchError):
            model.parameters(*figures)
        for name in ("v_knee", "v_step_zero", "c_low_one"):
            figures = block_figures()
            del figures[2][16][name]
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
        self.assertAlmostEqual(read["c_low10"], 50e-15, delta=1e-20)

    def test_run_lengths(self):
        values = model.parameters(*block_figures())
        lines = model.run_lengths(values)
        # 10 ns, then 1.7 ns to RP and the setting's pulse, and 3 ns more
        self.assertIn(".csparam stop10=3.47e-08", lines)
        self.assertIn(".csparam stop16=2.27e-08", lines)
        self.assertEqual(len(lines), 5)


class CapacitanceMovesTheModel(unittest.TestCase):
    """Twice the bitline capacitance in the block run must move the model's access time."""

    def access_ns(self, folder, binary, scale):
        trip, core, _, sense, pulse, wake = block_figures()
        bitlines = {}
        for code in CODES:
            amps = core[f"i_code{code}_ua"] * 1e-6
            waves = open_trace(step=0.15, c_low=53e-15 * scale, c_high=150e-15 * scale, amps=amps)
            bitlines[code] = model.open_bitline(waves, VDD, 1.6, amps, f"code {code}")
            for history in ("one", "zero"):
                bitlines[code][f"v_step_{history}"] = bitlines[code]["v_step"]
                bitlines[code][f"c_low_{history}"] = bitlines[code]["c_low"]
        values = model.parameters(trip, core, bitlines, sense, pulse, wake)
        params = Path(folder) / f"scale{scale}.params"
        model.write_parameters(params, values, "synthetic block runs")
        return model.model_access(folder, binary, params, 2e-6, 1.8, 10)

    def test_doubled_capacitance_moves_access_by_more_than_15_percent(self):
        with tempfile.TemporaryDirectory() as folder:
            binary = model.compile_model(folder, "tb_access")
            single = self.access_ns(folder, binary, 1)
            double = self.access_ns(folder, binary, 2)
        self.assertGreater(double / single, 1.15)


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

    def test_worst_code_in_either_order(self):
        transistors = {code: 3.0 for code in CODES}
        for worst_code in (10, 14, 18):
            modelled = {code: 3.0 * (1.12 if code == worst_code else 1.01) for code in CODES}
            errors, worst = model.compare(modelled, transistors)
            self.assertAlmostEqual(worst, 12.0)
            self.assertAlmostEqual(errors[worst_code], 12.0)
        with self.assertRaises(BenchError):
            model.compare({10: 3.0}, {12: 3.0})


class Thresholds(unittest.TestCase):
    def output(self, value="59556.7"):
        return (f"threshold code 10 setting 3 = {value} ohm\nthreshold code 18 setting 0 = 34006.7 ohm\n"
                "tb_threshold.sv:78: $finish called at 93351000000 (1fs)\n")

    def test_known_values(self):
        found = model.read_thresholds(self.output(), [(10, 3), (18, 0)])
        self.assertAlmostEqual(found[(10, 3)], 59556.7)
        self.assertAlmostEqual(found[(18, 0)], 34006.7)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(BenchError):
            model.read_thresholds(self.output(), [(10, 3), (12, 2)])
        for value in ("6e4x", "-5000", "0", "nan"):
            with self.assertRaises(BenchError, msg=value):
                model.read_thresholds(self.output(value), [(10, 3)])
        with self.assertRaises(BenchError):
            model.read_thresholds(self.output() + "threshold code 10 setting 3 ohm\n", [(10, 3)])

    def test_grid_from_10_kohm_around_the_model(self):
        for ohms in (34006.7, 59556.7, 123456.0):
            base = model.sweep_grid(ohms)
            exponent = math.log(base / 10e3) / math.log(1.03)
            self.assertAlmostEqual(exponent, round(exponent), places=6)
            middle = base * 1.03 ** 7
            self.assertLess(abs(math.log(middle / ohms)), math.log(1.03) / 2 + 1e-9)


class Sweep(unittest.TestCase):
    BASE = 40e3

    def figures(self, threshold_point, points, code=10):
        """Reads of a bisection: every point at or above threshold_point reads 1."""
        figures = {"failures": 0}
        for point in points:
            figures[f"sweep{code}_point{point}_ohm"] = self.BASE * 1.03 ** point
            figures[f"sweep{code}_point{point}_bit"] = 1 if point >= threshold_point else 0
        return figures

    def test_first_one_of_a_bisection(self):
        figures = self.figures(9, (7, 11, 9, 8))
        self.assertAlmostEqual(model.first_one(figures, 10, self.BASE), self.BASE * 1.03 ** 9)
        figures.update(self.figures(4, (7, 3, 5, 4), code=18))
        self.assertAlmostEqual(model.first_one(figures, 18, self.BASE), self.BASE * 1.03 ** 4)
        self.assertAlmostEqual(model.first_one(figures, 10, self.BASE), self.BASE * 1.03 ** 9)

    def test_a_one_below_a_zero_fails(self):
        figures = self.figures(9, (7, 11, 9, 8))
        figures["sweep10_point7_bit"] = 1
        figures["sweep10_point8_bit"] = 0
        with self.assertRaises(BenchError):
            model.first_one(figures, 10, self.BASE)

    def test_threshold_outside_the_grid_fails(self):
        with self.assertRaises(BenchError):
            model.first_one(self.figures(15, (7, 11, 13, 14)), 10, self.BASE)
        with self.assertRaises(BenchError):
            model.first_one(self.figures(0, (7, 3, 1, 0)), 10, self.BASE)

    def test_point_below_not_read_fails(self):
        with self.assertRaises(BenchError):
            model.first_one(self.figures(9, (7, 11, 9)), 10, self.BASE)

    def test_garbled_or_missing_reads_fail(self):
        with self.assertRaises(BenchError):
            model.first_one({"failures": 0}, 10, self.BASE)
        figures = self.figures(9, (7, 11, 9, 8))
        figures["sweep10_point8_bit"] = 0.5
        with self.assertRaises(BenchError):
            model.first_one(figures, 10, self.BASE)
        figures = self.figures(9, (7, 11, 9, 8))
        del figures["sweep10_point8_ohm"]
        with self.assertRaises(BenchError):
            model.first_one(figures, 10, self.BASE)
        figures = self.figures(9, (7, 11, 9, 8))
        figures["sweep10_point9_ohm"] *= 1.03
        with self.assertRaises(BenchError):
            model.first_one(figures, 10, self.BASE)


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

    def test_second_rp_rise_is_the_read_after_a_zero(self):
        waves = self.transistors(rise=25e-9)
        waves["xmacro.rp"] = [edge(t, 10e-9) - edge(t, 20e-9) + edge(t, 25e-9) for t in waves["time"]]
        lines = model.compare_traces(([0.0, 2.0], [0.0, 0.6]), waves, 1.8, (1.0,), pulse=1)
        self.assertIn("transistors 0.200 V", lines[0])
        with self.assertRaises(BenchError):
            model.compare_traces(([0.0, 2.0], [0.0, 0.6]), waves, 1.8, (1.0,), pulse=2)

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

    def test_unknown_bench_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "nobench"], capture_output=True,
                              text=True, cwd=ROOT)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error: usage", done.stdout)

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
