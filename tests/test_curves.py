import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import curves  # noqa: E402
from readcheck import WaveformError  # noqa: E402

from synthetic import VDD, current_wave, rises, rp_wave, sample_times, write_table  # noqa: E402


# SYNTHETIC RUN
def write_run(folder, code, level, changes=(), bias=2.0, drop=None, pulses=2):
    time = sample_times(2)
    columns = {"v(rp)": rp_wave(time, rises(pulses)), "vbl#branch": current_wave(time, code, changes),
               "vibias#branch": [-bias * 1e-6] * len(time)}
    write_table(Path(folder) / f"curves_code{code}_bl{level}.txt", time, columns, drop)


class CurvesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_all(self, changes=None, **options):
        for code in curves.CODES:
            for level in curves.LEVELS:
                write_run(self.path, code, level, (changes or {}).get((code, level), ()), **options)

    def test_flat_current_reads_its_code(self):
        self.write_all()
        table = curves.curves(self.path, VDD)
        self.assertAlmostEqual(table[(14, 700)], 14.0, places=6)
        self.assertAlmostEqual(table[(18, 1300)], 18.0, places=6)

    def test_half_current_in_the_second_pulse_halves_the_mean(self):
        second = rises(2)[1]
        self.write_all({(12, 300): [(second, second + 20e-9, 0.5)]})
        table = curves.curves(self.path, VDD)
        self.assertAlmostEqual(table[(12, 300)], 6.0, places=6)
        self.assertAlmostEqual(table[(12, 400)], 12.0, places=6)

    def test_first_pulse_and_first_ns_are_left_out(self):
        first, second = rises(2)
        self.write_all({(10, 0): [(first, first + 10e-9, 0.5), (second, second + 0.9e-9, 3.0)]})
        self.assertAlmostEqual(curves.curves(self.path, VDD)[(10, 0)], 10.0, places=6)

    def test_current_is_scaled_to_the_bench_bias(self):
        self.write_all(bias=1.6)
        self.assertAlmostEqual(curves.curves(self.path, VDD)[(16, 500)], 20.0, places=6)

    def test_figures_write_the_table(self):
        self.write_all()
        values = curves.figures(self.path, VDD)
        self.assertAlmostEqual(values["i_code14_bl1100_ua"], 14.0, places=6)
        lines = (self.path / "curves.csv").read_text().splitlines()
        self.assertEqual(lines[0], "code_ua,bitline_mv,current_ua")
        self.assertEqual(len(lines), 1 + len(curves.CODES) * len(curves.LEVELS))

    def test_missing_run_fails(self):
        self.write_all()
        (self.path / "curves_code16_bl900.txt").unlink()
        with self.assertRaises(WaveformError):
            curves.curves(self.path, VDD)

    def test_missing_meter_fails(self):
        self.write_all(drop="vbl#branch")
        with self.assertRaises(WaveformError):
            curves.curves(self.path, VDD)

    def test_one_pulse_fails(self):
        self.write_all(pulses=1)
        with self.assertRaises(WaveformError):
            curves.curves(self.path, VDD)


if __name__ == "__main__":
    unittest.main()
