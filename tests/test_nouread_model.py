import math
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "nouread_model.sv"
RULES = ROOT / "tests" / "cases" / "tb_model_rules.sv"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
IBIAS = 2.0e-6


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def crossing(values, ohms, amps):
    return -ohms * values["c_bl"] * math.log(1 - values["v_trip"] / (amps * ohms))


def threshold(values, amps, width):
    """Resistance whose sense output flips exactly as the pulse ends."""
    low, high = values["v_trip"] / amps * (1 + 1e-9), 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if crossing(values, middle, amps) + values["t_sense"] <= width:
            high = middle
        else:
            low = middle
    return high


def compile_bench(folder, bench):
    binary = Path(folder) / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)], check=True,
                   capture_output=True, text=True)
    return binary


class PortRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values = read_params(PARAMS)
        cls.amps = cls.values["i_code10"]
        cls.threshold = threshold(cls.values, cls.amps, cls.values["t_pulse3"])
        with tempfile.TemporaryDirectory() as folder:
            binary = compile_bench(folder, RULES)
            done = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMS}",
                                   f"+below={cls.threshold * 0.99:.6g}", f"+above={cls.threshold * 1.01:.6g}"],
                                  capture_output=True, text=True)
        if done.returncode != 0:
            raise AssertionError(done.stdout + done.stderr)
        cls.seen = {}
        for line in done.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                cls.seen[name] = value

    def q(self, name):
        self.assertIn(name, self.seen)
        return self.seen[name]

    def test_reads(self):
        self.assertEqual(self.q("q_checkerboard"), "aaaa")
        self.assertEqual(self.q("q_unprogrammed"), "ffff")
        self.assertEqual(self.q("q_programmed"), "0000")

    def test_lot_pair_at_code_10(self):
        # 20 kohm in column 0 reads 0, 300 kohm in column 1 reads 1
        self.assertEqual(self.q("q_lot"), "0002")

    def test_threshold_follows_the_bitline_equation(self):
        self.assertEqual(self.q("q_below"), "0000")
        self.assertEqual(self.q("q_above"), "ffff")
        self.assertGreater(self.threshold, 20e3)
        self.assertLess(self.threshold, 300e3)

    def test_access_time_is_crossing_plus_sense(self):
        expected = crossing(self.values, 1e9, self.amps) + self.values["t_sense"]
        self.assertAlmostEqual(float(self.q("access_ns")), expected * 1e9, delta=1e-4)
        self.assertLess(float(self.q("access_programmed_ns")), 0)

    def test_one_cycle_of_latency(self):
        self.assertEqual(self.q("q_after_edge"), "0000")
        self.assertEqual(self.q("q_before_next_edge"), "aaaa")

    def test_unknown_until_the_wake_time_after_en_rises(self):
        self.assertEqual(self.q("q_at_start"), "xxxx")
        self.assertEqual(self.q("q_before_wake"), "xxxx")
        self.assertEqual(self.q("q_after_enable"), "xxxx")
        self.assertEqual(self.q("q_after_enable_wake"), "ffff")

    def test_code_change_with_en_high_needs_a_new_wake_time(self):
        self.assertEqual(self.q("q_after_code_change"), "xxxx")
        self.assertEqual(self.q("q_during_second_wake"), "xxxx")
        self.assertEqual(self.q("q_after_second_wake"), "aaaa")

    def test_standby_holds_q_and_reads_nothing(self):
        self.assertEqual(self.q("q_standby"), "aaaa")
        self.assertEqual(self.q("q_code_change_in_standby"), "aaaa")

    def test_read_that_en_interrupts_leaves_q_unknown(self):
        self.assertEqual(self.q("q_interrupted"), "xxxx")
        self.assertEqual(self.q("q_interrupted_later"), "xxxx")
        self.assertEqual(self.q("q_after_interrupt_wake"), "aaaa")

    def test_setting_change_during_a_read_leaves_q_unknown(self):
        self.assertEqual(self.q("q_setting_changed"), "xxxx")
        self.assertEqual(self.q("q_setting_restored"), "ffff")

    def test_supply_and_bias_outside_their_range(self):
        self.assertEqual(self.q("q_low_supply"), "xxxx")
        self.assertEqual(self.q("q_no_bias"), "xxxx")
        self.assertEqual(self.q("q_bias_back"), "aaaa")


class ParameterFile(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = compile_bench(cls.folder.name, ROOT / "model" / "tb_access.sv")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_with(self, text):
        path = Path(self.folder.name) / "case.params"
        path.write_text(text)
        return self.run_bench(f"+params={path}")

    def run_bench(self, *arguments):
        return subprocess.run(["vvp", "-n", str(self.binary), "+vdd=1.8", f"+ibias={IBIAS}", *arguments],
                              capture_output=True, text=True)

    def test_example_file_reads(self):
        done = self.run_bench(f"+params={PARAMS}")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertRegex(done.stdout, r"(?m)^model_access_ns = [0-9.]+$")

    def test_missing_file_stops(self):
        self.assertNotEqual(self.run_bench().returncode, 0)
        self.assertNotEqual(self.run_bench("+params=/no/such/file.params").returncode, 0)

    def test_bad_lines_stop(self):
        text = PARAMS.read_text()
        lines = text.splitlines()
        cases = {
            "garbled number": text.replace("\nc_bl ", "\nc_bl x"),
            "trailing text": "\n".join(line + " V" if line.startswith("v_trip") else line for line in lines),
            "missing line": "\n".join(line for line in lines if not line.startswith("t_wake")),
            "unknown name": text + "v_bogus 1.0\n",
            "given twice": text + "c_bl 1e-14\n",
            "negative": text.replace("\nt_sense ", "\nt_sense -"),
            "name alone": text + "t_rp\n",
        }
        for case, content in cases.items():
            done = self.run_with(content)
            self.assertNotEqual(done.returncode, 0, case)
            self.assertIn("nouread_model", done.stdout + done.stderr, case)


if __name__ == "__main__":
    unittest.main()
