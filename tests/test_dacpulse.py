import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dacpulse  # noqa: E402
from readcheck import WaveformError  # noqa: E402

from synthetic import VDD, WIDTH, current_wave, rises, rp_wave, sample_times, write_table  # noqa: E402
from synthetic import write_dc as write_table_dc  # noqa: E402

PULSES = 8


# SYNTHETIC RUN
def write_run(folder, code, changes=(), pulses=PULSES, inverted=False, drop=None, bias=2.0, scale=1.0):
    time = sample_times(PULSES)
    rp = rp_wave(time, rises(pulses), inverted)
    columns = {
        "v(rp)": rp,
        "v(vcl)": [0.5 - 0.1 * (r > VDD / 2) for r in rp],
        "v(vbp)": [0.65] * len(time),
        "vbl0#branch": current_wave(time, code * scale, changes),
        "vbl1#branch": current_wave(time, code * scale),
        "vbl2#branch": current_wave(time, code * scale),
        "vibias#branch": [-bias * 1e-6] * len(time),
    }
    write_table(Path(folder) / f"dac_code{code}.txt", time, columns, drop)


def write_dc(folder, error_at=None, skip=None, bias=2.0):
    write_table_dc(Path(folder) / "dac_dc.txt", dacpulse.CODES, (0, 550, 1100, 1250), error_at, 1.10, skip, bias)


def last_rise():
    return rises(PULSES)[-1]


class WindowTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        write_dc(self.path)

    def tearDown(self):
        self.folder.cleanup()

    def run_codes(self, changes_of=None, **options):
        for code in dacpulse.CODES:
            write_run(self.path, code, (changes_of or {}).get(code, ()), **options)
        return dacpulse.figures(self.path, VDD)

    def test_flat_current_has_no_error(self):
        values = self.run_codes()
        self.assertAlmostEqual(values["error_pct"], 0.0, places=6)
        self.assertAlmostEqual(values["i_pulse_code14_bl0_ua"], 14.0, places=6)
        self.assertAlmostEqual(values["tp_code14_ns"], 10.0, delta=0.1)
        self.assertAlmostEqual(values["vcl_min_v"], 0.4, places=6)

    def test_half_current_for_1_ns_in_the_last_pulse(self):
        dip = (last_rise() + 3e-9, last_rise() + 4e-9, 0.5)
        values = self.run_codes({14: [dip]})
        self.assertAlmostEqual(values["i_pulse_code14_bl0_ua"], 7.0, delta=0.2)
        self.assertAlmostEqual(values["pulse_error_pct"], 50.0, delta=1.5)
        self.assertAlmostEqual(values["error_pct"], 50.0, delta=1.5)

    def test_dip_in_the_first_ns_is_left_out(self):
        dip = (last_rise(), last_rise() + 0.9e-9, 0.5)
        values = self.run_codes({14: [dip]})
        self.assertAlmostEqual(values["pulse_error_pct"], 0.0, delta=0.05)

    def test_dip_in_an_earlier_pulse_is_left_out(self):
        dip = (rises(PULSES)[6] + 3e-9, rises(PULSES)[6] + 4e-9, 0.5)
        values = self.run_codes({14: [dip]})
        self.assertAlmostEqual(values["pulse_error_pct"], 0.0, delta=0.05)

    def test_dip_after_the_pulse_is_left_out(self):
        dip = (last_rise() + WIDTH + 0.5e-9, last_rise() + WIDTH + 3e-9, 0.0)
        values = self.run_codes({14: [dip]})
        self.assertAlmostEqual(values["pulse_error_pct"], 0.0, delta=0.05)

    def test_worst_of_a_low_and_a_high_window_in_both_orders(self):
        rise = last_rise()
        low_first = [(rise + 2e-9, rise + 3e-9, 0.8), (rise + 5e-9, rise + 6e-9, 1.3)]
        high_first = [(rise + 2e-9, rise + 3e-9, 1.3), (rise + 5e-9, rise + 6e-9, 0.8)]
        for changes in (low_first, high_first):
            values = self.run_codes({18: changes})
            self.assertAlmostEqual(values["i_pulse_code18_bl0_ua"], 18 * 1.3, delta=0.2)
        smaller_high = [(rise + 2e-9, rise + 3e-9, 0.7), (rise + 5e-9, rise + 6e-9, 1.2)]
        values = self.run_codes({18: smaller_high})
        self.assertAlmostEqual(values["i_pulse_code18_bl0_ua"], 18 * 0.7, delta=0.2)

    def test_worst_code_is_taken(self):
        rise = last_rise()
        values = self.run_codes({10: [(rise + 2e-9, rise + 3e-9, 0.9)], 16: [(rise + 2e-9, rise + 3e-9, 0.8)]})
        self.assertAlmostEqual(values["pulse_error_pct"], 20.0, delta=0.5)

    def test_dc_error_wins_when_larger(self):
        write_dc(self.path, error_at=(12, 550))
        values = self.run_codes()
        self.assertAlmostEqual(values["dc_error_pct"], 10.0, places=6)
        self.assertAlmostEqual(values["error_pct"], 10.0, places=6)

    def test_dc_point_above_the_range_is_not_judged(self):
        write_dc(self.path, error_at=(12, 1250))
        values = self.run_codes()
        self.assertAlmostEqual(values["dc_error_pct"], 0.0, places=6)

    def test_error_is_taken_against_the_bench_bias(self):
        write_dc(self.path, bias=2.2)
        for code in dacpulse.CODES:
            write_run(self.path, code, bias=2.2)
        values = dacpulse.figures(self.path, VDD)
        self.assertAlmostEqual(values["dc_error_pct"], 100 * (1 - 1 / 1.1), places=4)
        self.assertAlmostEqual(values["pulse_error_pct"], 100 * (1 - 1 / 1.1), delta=0.05)
        self.assertAlmostEqual(values["ibias_code14_ua"], 2.2, places=6)

    def test_current_that_follows_the_bias_has_no_error(self):
        write_dc(self.path, bias=1.0)
        for code in dacpulse.CODES:
            write_run(self.path, code, bias=1.0, scale=0.5)
        values = dacpulse.figures(self.path, VDD)
        self.assertAlmostEqual(values["pulse_error_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(values["dc_error_pct"], 100.0, places=4)

    def test_inverted_pulse_fails(self):
        with self.assertRaises(WaveformError):
            self.run_codes(inverted=True)


class BrokenInputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_run_fails(self):
        write_dc(self.path)
        with self.assertRaises(WaveformError):
            dacpulse.figures(self.path, VDD)

    def test_missing_dc_file_fails(self):
        for code in dacpulse.CODES:
            write_run(self.path, code)
        with self.assertRaises(WaveformError):
            dacpulse.figures(self.path, VDD)

    def test_missing_dc_point_fails(self):
        write_dc(self.path, skip=(16, 1100))
        with self.assertRaises(WaveformError):
            dacpulse.read_dc(self.path / "dac_dc.txt")

    def test_garbled_dc_line_fails(self):
        (self.path / "dac_dc.txt").write_text("10 0 nine 2.0\n")
        with self.assertRaises(WaveformError):
            dacpulse.read_dc(self.path / "dac_dc.txt")

    def test_too_few_pulses_fail(self):
        write_dc(self.path)
        for code in dacpulse.CODES:
            write_run(self.path, code, pulses=7)
        with self.assertRaises(WaveformError):
            dacpulse.figures(self.path, VDD)

    def test_missing_bias_meter_fails(self):
        write_dc(self.path)
        for code in dacpulse.CODES:
            write_run(self.path, code, drop="vibias#branch")
        with self.assertRaises(WaveformError):
            dacpulse.figures(self.path, VDD)

    def test_dc_line_without_bias_fails(self):
        (self.path / "dac_dc.txt").write_text("10 0 10.0\n")
        with self.assertRaises(WaveformError):
            dacpulse.read_dc(self.path / "dac_dc.txt")

    def test_zero_bias_fails(self):
        (self.path / "dac_dc.txt").write_text("10 0 10.0 0\n")
        with self.assertRaises(WaveformError):
            dacpulse.read_dc(self.path / "dac_dc.txt")

    def test_missing_meter_fails(self):
        write_dc(self.path)
        for code in dacpulse.CODES:
            write_run(self.path, code, drop="vbl2#branch")
        with self.assertRaises(WaveformError):
            dacpulse.figures(self.path, VDD)


if __name__ == "__main__":
    unittest.main()
