import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spread  # noqa: E402
from readcheck import WaveformError  # noqa: E402

from synthetic import VDD, current_wave, rises, rp_wave, sample_times, write_table  # noqa: E402
from synthetic import write_dc as write_table_dc  # noqa: E402

CODES = (10, 12, 14, 16, 18)
LEVELS = (0, 550, 1100)


# SYNTHETIC RUN
def write_run(folder, code, level, changes=(), pulses=2, drop=None, bias=2.0):
    """Two read pulses, with the code current times factor inside each (start, stop, factor)."""
    time = sample_times(2)
    columns = {"v(rp)": rp_wave(time, rises(pulses)), "vbl#branch": current_wave(time, code, changes),
               "vibias#branch": [-bias * 1e-6] * len(time)}
    write_table(Path(folder) / f"spread_code{code}_bl{level}.txt", time, columns, drop)


def write_dc(folder, error_at=None, skip=None, bias=2.0):
    write_table_dc(Path(folder) / "spread_dc.txt", CODES, LEVELS, error_at, 0.9, skip, bias)


def second_rise():
    return rises(2)[1]


class FiguresTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        write_dc(self.path)

    def tearDown(self):
        self.folder.cleanup()

    def run_codes(self, changes=None, **options):
        for code in CODES:
            for level in LEVELS:
                write_run(self.path, code, level, (changes or {}).get((code, level), ()), **options)
        return spread.figures(self.path, VDD)

    def test_flat_current_has_no_error(self):
        values = self.run_codes()
        self.assertAlmostEqual(values["error_pct"], 0.0, places=6)
        self.assertAlmostEqual(values["i_code14_ua"], 14.0, places=6)

    def test_half_current_for_1_ns_in_the_second_pulse(self):
        dip = (second_rise() + 4e-9, second_rise() + 5e-9, 0.5)
        values = self.run_codes({(12, 550): [dip]})
        self.assertAlmostEqual(values["i_code12_ua"], 6.0, delta=0.2)
        self.assertAlmostEqual(values["pulse_error_pct"], 50.0, delta=1.5)
        self.assertAlmostEqual(values["i_code10_ua"], 10.0, places=6)

    def test_dip_in_the_first_pulse_is_left_out(self):
        dip = (rises(2)[0] + 4e-9, rises(2)[0] + 5e-9, 0.5)
        values = self.run_codes({(12, 550): [dip]})
        self.assertAlmostEqual(values["error_pct"], 0.0, delta=0.05)

    def test_worst_of_a_low_and_a_high_window_in_both_orders(self):
        rise = second_rise()
        low_first = [(rise + 2e-9, rise + 3e-9, 0.8), (rise + 5e-9, rise + 6e-9, 1.3)]
        high_first = [(rise + 2e-9, rise + 3e-9, 1.3), (rise + 5e-9, rise + 6e-9, 0.8)]
        for changes in (low_first, high_first):
            values = self.run_codes({(18, 1100): changes})
            self.assertAlmostEqual(values["i_code18_ua"], 18 * 1.3, delta=0.2)
            self.assertAlmostEqual(values["error_pct"], 30.0, delta=1.0)

    def test_worst_level_of_a_code_is_taken(self):
        rise = second_rise()
        values = self.run_codes({(16, 0): [(rise + 3e-9, rise + 4e-9, 0.9)],
                                 (16, 1100): [(rise + 3e-9, rise + 4e-9, 1.2)]})
        self.assertAlmostEqual(values["i_code16_ua"], 16 * 1.2, delta=0.2)

    def test_error_is_taken_against_the_bench_bias(self):
        write_dc(self.path, bias=1.8)
        values = self.run_codes(bias=1.8)
        self.assertAlmostEqual(values["dc_error_pct"], 100 * (1 / 0.9 - 1), places=4)
        self.assertAlmostEqual(values["pulse_error_pct"], 100 * (1 / 0.9 - 1), delta=0.05)

    def test_dc_error_wins_when_larger(self):
        write_dc(self.path, error_at=(14, 1100))
        values = self.run_codes()
        self.assertAlmostEqual(values["dc_error_pct"], 10.0, places=6)
        self.assertAlmostEqual(values["error_pct"], 10.0, places=6)
        self.assertAlmostEqual(values["i_code14_ua"], 12.6, places=6)


class BrokenInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_all(self, **options):
        for code in CODES:
            for level in LEVELS:
                write_run(self.path, code, level, **options)

    def test_missing_run_fails(self):
        write_dc(self.path)
        self.write_all()
        (self.path / "spread_code16_bl550.txt").unlink()
        with self.assertRaises(WaveformError):
            spread.figures(self.path, VDD)

    def test_missing_dc_point_fails(self):
        write_dc(self.path, skip=(10, 0))
        self.write_all()
        with self.assertRaises(WaveformError):
            spread.figures(self.path, VDD)

    def test_garbled_dc_line_fails(self):
        (self.path / "spread_dc.txt").write_text("10 0 ten 2.0\n")
        self.write_all()
        with self.assertRaises(WaveformError):
            spread.figures(self.path, VDD)

    def test_one_pulse_fails(self):
        write_dc(self.path)
        self.write_all(pulses=1)
        with self.assertRaises(WaveformError):
            spread.figures(self.path, VDD)

    def test_missing_bias_meter_fails(self):
        write_dc(self.path)
        self.write_all(drop="vibias#branch")
        with self.assertRaises(WaveformError):
            spread.figures(self.path, VDD)

    def test_missing_meter_fails(self):
        write_dc(self.path)
        self.write_all(drop="vbl#branch")
        with self.assertRaises(WaveformError):
            spread.figures(self.path, VDD)


if __name__ == "__main__":
    unittest.main()
