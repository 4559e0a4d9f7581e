import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


class FiguresTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_log(self, bench, corner, text):
        folder = self.path / bench / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(text)

    def test_figure_lines_are_read_and_measure_lines_are_not(self):
        self.write_log("delay", "tt", "tp_a                =  8.83e-09 targ=  1.09e-07\ntp0_ns = 8.83086\n"
                       "tp1_ns = 1.1e+01\nnote = text\n")
        figures = plots.read_figures(self.path / "delay" / "spec" / "delay" / "tt" / "run.log")
        self.assertEqual(figures, {"tp0_ns": 8.83086, "tp1_ns": 11.0})

    def test_each_corner_keeps_its_own_values(self):
        for number, corner in enumerate(plots.CORNERS):
            self.write_log("delay", corner, f"tp0_ns = {number + 1}\ntp1_ns = {10 * (number + 1)}\n")
        table = plots.corner_figures(self.path, "delay", ["tp1_ns", "tp0_ns"])
        self.assertEqual(table["tt"], [10.0, 1.0])
        self.assertEqual(table["fs"], [50.0, 5.0])

    def test_missing_figure_fails(self):
        for corner in plots.CORNERS:
            self.write_log("delay", corner, "tp0_ns = 1\n")
        with self.assertRaises(plots.PlotError):
            plots.corner_figures(self.path, "delay", ["tp0_ns", "tp1_ns"])

    def test_missing_corner_fails(self):
        self.write_log("delay", "tt", "tp0_ns = 1\n")
        with self.assertRaises(plots.PlotError):
            plots.corner_figures(self.path, "delay", ["tp0_ns"])

    def test_curves_are_sorted_by_voltage(self):
        rows = ["code_ua,bitline_mv,current_ua"]
        for code in plots.CODES:
            rows += [f"{code},1100,{code - 0.5}", f"{code},0,{code + 0.5}"]
        (self.path / "curves.csv").write_text("\n".join(rows) + "\n")
        curves = plots.read_curves(self.path / "curves.csv")
        self.assertEqual(curves[14], [(0.0, 14.5), (1.1, 13.5)])

    def test_garbled_curve_row_fails(self):
        (self.path / "curves.csv").write_text("code_ua,bitline_mv,current_ua\n14,zero,14.0\n")
        with self.assertRaises(plots.PlotError):
            plots.read_curves(self.path / "curves.csv")

    def test_missing_code_fails(self):
        rows = ["code_ua,bitline_mv,current_ua"] + [f"{code},0,{code}" for code in plots.CODES[:-1]]
        (self.path / "curves.csv").write_text("\n".join(rows) + "\n")
        with self.assertRaises(plots.PlotError):
            plots.read_curves(self.path / "curves.csv")

    def write_thresholds(self, rows):
        (self.path / "thresholds.csv").write_text("corner,code_ua,setting,ohms\n" + "\n".join(rows) + "\n")

    def test_thresholds_take_the_paired_setting(self):
        rows = []
        for corner in plots.CORNERS:
            for code in plots.CODES:
                for setting in range(4):
                    rows.append(f"{corner},{code},{setting},{1000 * code + setting}")
        self.write_thresholds(rows)
        table = plots.read_thresholds(self.path / "thresholds.csv")
        self.assertEqual(table["tt"], [10.003, 12.002, 14.001, 16.0, 18.0])

    def test_missing_threshold_fails(self):
        self.write_thresholds([f"tt,{code},{plots.PAIRED[code]},50000" for code in plots.CODES])
        with self.assertRaises(plots.PlotError):
            plots.read_thresholds(self.path / "thresholds.csv")

    def test_garbled_threshold_fails(self):
        self.write_thresholds(["tt,10,3,many"])
        with self.assertRaises(plots.PlotError):
            plots.read_thresholds(self.path / "thresholds.csv")


if __name__ == "__main__":
    unittest.main()
