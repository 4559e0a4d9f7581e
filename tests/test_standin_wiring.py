import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import standin_wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_small.spice"


class WiringTest(unittest.TestCase):
    def test_known_extraction(self):
        pairs = standin_wiring.wiring(CASE)
        self.assertAlmostEqual(pairs[("RP", "VCL")], 3.5e-15, delta=1e-20)
        self.assertAlmostEqual(pairs[("BL", "steer")], 1.0e-15, delta=1e-20)
        self.assertAlmostEqual(pairs[("VBP", "VSS")], 2.0e-15, delta=1e-20)
        self.assertAlmostEqual(pairs[("RPB", "VSS")], 1.0e-15, delta=1e-20)
        self.assertAlmostEqual(pairs[("BL", "VSS")], 10e-15, delta=1e-20)
        self.assertNotIn(("VCL", "RP"), pairs)

    def test_written_lines(self):
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "standin_wiring.py"), str(CASE)],
                                capture_output=True, text=True, check=True)
        self.assertIn("RP VCL {3.50f*cols}", result.stdout)
        self.assertIn("BL steer {1.00f*cols}", result.stdout)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "standin_wiring.py"), "nowhere.spice"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_capacitance_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bad.spice"
            path.write_text(CASE.read_text().replace("3.4f", "three"))
            with self.assertRaises(ValueError):
                standin_wiring.wiring(path)

    def test_wrong_number_of_steer_nodes_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "short.spice"
            path.write_text("\n".join(line for line in CASE.read_text().splitlines()
                                      if not line.startswith("X8")) + "\n")
            with self.assertRaises(ValueError):
                standin_wiring.wiring(path)


if __name__ == "__main__":
    unittest.main()
