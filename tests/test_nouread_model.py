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


def settle(start, target, tau, seconds):
    return target + (start - target) * math.exp(-seconds / tau)


def charge(values, code, ohms, amps, seconds, last=""):
    """The bitline from the step through the knee, held at the clamp, after the read last
    ("" for the first read after wake-up, "_one" or "_zero")."""
    start, knee = values[f"v_step{last}{code}"], values[f"v_knee{code}"]
    low, high = ohms * values[f"c_low{last}{code}"], ohms * values[f"c_high{code}"]
    if start >= knee:
        v = settle(start, amps * ohms, high, seconds)
    elif amps * ohms <= knee or seconds <= -low * math.log((amps * ohms - knee) / (amps * ohms - start)):
        v = settle(start, amps * ohms, low, seconds)
    else:
        knee_time = -low * math.log((amps * ohms - knee) / (amps * ohms - start))
        v = settle(knee, amps * ohms, high, seconds - knee_time)
    return min(v, values["v_clamp"])


def crossing(values, code, ohms, amps, last=""):
    """Time from RP rising to the trip, found on the bitline by bisection."""
    low, high = 0.0, 1e-6
    for _ in range(200):
        middle = (low + high) / 2
        if charge(values, code, ohms, amps, middle, last) >= values["v_trip"]:
            high = middle
        else:
            low = middle
    return high


def threshold(values, code, amps, width, last=""):
    """Resistance whose bitline is at the trip a sense delay before the pulse ends."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if charge(values, code, middle, amps, width - values[f"t_sense{code}"], last) >= values["v_trip"]:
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
        cls.threshold = threshold(cls.values, 10, cls.amps, cls.values["t_pulse3"], "_zero")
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
        expected = crossing(self.values, 10, 1e9, self.amps, "_zero") + self.values["t_sense10"]
        self.assertAlmostEqual(float(self.q("access_ns")), expected * 1e9, delta=1e-4)
        self.assertLess(float(self.q("access_programmed_ns")), 0)

    def test_each_column_starts_from_its_last_read(self):
        access = {}
        for last, name in (("", "access_after_wake_ns"), ("_one", "access_after_one_ns"), ("_zero", "access_ns")):
            access[last] = crossing(self.values, 10, 1e9, self.amps, last) + self.values["t_sense10"]
            self.assertAlmostEqual(float(self.q(name)), access[last] * 1e9, delta=1e-4, msg=name)
        # At tt a read after a 0 is the slowest and the first read after wake-up the fastest
        self.assertGreater(access["_zero"], access["_one"] * 1.2)
        self.assertGreater(access["_one"], access[""] * 1.05)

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
        return subprocess.run(["vvp", "-n", str(self.binary), "+vdd=1.8", f"+ibias={IBIAS}", "+code=0",
                               "+setting=3", *arguments],
                              capture_output=True, text=True)

    def test_example_file_reads(self):
        done = self.run_bench(f"+params={PARAMS}")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertRegex(done.stdout, r"(?m)^model_access_ns = [0-9.]+$")

    def test_doubled_capacitance_moves_the_access_time(self):
        def access_ns(factor):
            lines = []
            for line in PARAMS.read_text().splitlines():
                name, _, value = line.partition(" ")
                if name.startswith(("c_low", "c_high")):
                    line = f"{name} {float(value) * factor:g}"
                lines.append(line)
            done = self.run_with("\n".join(lines) + "\n")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            return float(done.stdout.split("model_access_ns = ")[1].split()[0])
        self.assertGreater(access_ns(2) / access_ns(1), 1.15)

    def test_read_after_a_zero_or_a_one(self):
        values = read_params(PARAMS)
        for arguments, last in (((), ""), (("+after=one",), "_one"), (("+after=zero",), "_zero")):
            done = self.run_bench(f"+params={PARAMS}", *arguments)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            found = float(done.stdout.split("model_access_ns = ")[1].split()[0])
            expected = crossing(values, 10, 1e9, values["i_code10"], last) + values["t_sense10"]
            self.assertAlmostEqual(found, expected * 1e9, delta=1e-4, msg=arguments)
        self.assertNotEqual(self.run_bench(f"+params={PARAMS}", "+after=two").returncode, 0)

    def test_negative_step_reads(self):
        lines = ["v_step18 -0.05" if line.startswith("v_step18 ") else line
                 for line in PARAMS.read_text().splitlines()]
        done = self.run_with("\n".join(lines) + "\n")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_missing_code_or_setting_stops(self):
        for arguments in (("+code=0",), ("+setting=3",), ("+code=8", "+setting=3"), ("+code=0", "+setting=4")):
            done = subprocess.run(["vvp", "-n", str(self.binary), "+vdd=1.8", f"+ibias={IBIAS}",
                                   f"+params={PARAMS}", *arguments], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0, arguments)

    def test_missing_file_stops(self):
        self.assertNotEqual(self.run_bench().returncode, 0)
        self.assertNotEqual(self.run_bench("+params=/no/such/file.params").returncode, 0)

    def test_bad_lines_stop(self):
        text = PARAMS.read_text()
        lines = text.splitlines()
        cases = {
            "garbled number": text.replace("\nc_low10 ", "\nc_low10 x"),
            "garbled step": text.replace("\nv_step12 ", "\nv_step12 x"),
            "trailing text": "\n".join(line + " V" if line.startswith("v_trip") else line for line in lines),
            "missing line": "\n".join(line for line in lines if not line.startswith("t_wake")),
            "missing code": "\n".join(line for line in lines if not line.startswith("v_knee16")),
            "missing history": "\n".join(line for line in lines if not line.startswith("v_step_zero14")),
            "unknown name": text + "v_bogus 1.0\n",
            "given twice": text + "c_high18 1e-14\n",
            "negative": text.replace("\nt_sense14 ", "\nt_sense14 -"),
            "negative capacitance": text.replace("\nc_low18 ", "\nc_low18 -"),
            "name alone": text + "t_rp\n",
        }
        for case, content in cases.items():
            done = self.run_with(content)
            self.assertNotEqual(done.returncode, 0, case)
            self.assertIn("nouread_model", done.stdout + done.stderr, case)


if __name__ == "__main__":
    unittest.main()
