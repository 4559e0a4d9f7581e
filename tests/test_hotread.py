import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import hotread  # noqa: E402
from readcheck import WaveformError  # noqa: E402

from synthetic import FIRST, VDD, current_wave, rises, rp_wave, sample_times, write_table  # noqa: E402


def write_run(folder, changes=(), pulses=1, bias=1.98, drop=None):
    """One read at FIRST: code 10 at the given bias, times each (start, stop, factor) of changes."""
    time = sample_times(2)
    columns = {
        "v(rp)": rp_wave(time, rises(pulses)),
        "vbl#branch": current_wave(time, 10 * bias / 2, changes),
        "vibias#branch": [-bias * 1e-6] * len(time),
    }
    write_table(Path(folder) / "hotread.txt", time, columns, drop)


class HotRead(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_current_at_its_nominal_has_no_error(self):
        write_run(self.path)
        values = hotread.figures(self.path, VDD)
        self.assertAlmostEqual(values["error_pct"], 0.0, places=6)
        self.assertAlmostEqual(values["i_pulse_ua"], 9.9, places=6)
        self.assertAlmostEqual(values["ibias_ua"], 1.98, places=6)
        self.assertAlmostEqual(values["tp_ns"], 10.0, delta=0.1)

    def test_high_or_low_window_after_the_first_nanosecond(self):
        for factor in (1.2, 0.8):
            write_run(self.path, [(FIRST + 1.5e-9, FIRST + 2.5e-9, factor)])
            self.assertAlmostEqual(hotread.figures(self.path, VDD)["error_pct"], 20.0, delta=0.5, msg=factor)

    def test_first_nanosecond_is_left_out(self):
        write_run(self.path, [(FIRST, FIRST + 0.9e-9, 2.5)])
        self.assertAlmostEqual(hotread.figures(self.path, VDD)["error_pct"], 0.0, places=6)

    def test_nominal_follows_the_bias(self):
        time = sample_times(2)
        columns = {"v(rp)": rp_wave(time, rises(1)), "vbl#branch": current_wave(time, 10),
                   "vibias#branch": [-1.0e-6] * len(time)}
        write_table(self.path / "hotread.txt", time, columns)
        self.assertAlmostEqual(hotread.figures(self.path, VDD)["error_pct"], 100.0, places=4)

    def test_missing_vector_pulse_or_file_fails(self):
        for drop in ("v(rp)", "vbl#branch", "vibias#branch"):
            write_run(self.path, drop=drop)
            with self.assertRaises(WaveformError, msg=drop):
                hotread.figures(self.path, VDD)
        write_run(self.path, pulses=0)
        with self.assertRaises(WaveformError):
            hotread.figures(self.path, VDD)
        (self.path / "hotread.txt").unlink()
        with self.assertRaises(WaveformError):
            hotread.figures(self.path, VDD)


if __name__ == "__main__":
    unittest.main()
