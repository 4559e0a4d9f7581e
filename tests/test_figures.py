import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import figures  # noqa: E402

ROWS = {
    "access_time": {"name": "access_time", "figure": "access.access_ns", "max": 35, "unit": "ns",
                    "about": "pulse start to sense output"},
    "trip_sigma": {"name": "trip_sigma", "figure": "tripmm.vt_v", "max": 0.01, "unit": "V", "about": "sigma"},
    "model_access": {"name": "model_access", "figure": "model.access_error_pct", "max": 15, "unit": "%"},
}


class TableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_values(self, lines):
        path = self.path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
        return path

    def row_of(self, text, name):
        return [line for line in text.splitlines() if line.startswith(f"| {name} |")][0].split(" | ")

    def test_min_typ_max_in_both_orders(self):
        for order in (["access_time,ss,4.0,ns,schematic", "access_time,tt,2.5,ns,schematic",
                       "access_time,ff,2.1,ns,schematic"],
                      ["access_time,ff,2.1,ns,schematic", "access_time,tt,2.5,ns,schematic",
                       "access_time,ss,4.0,ns,schematic"]):
            text = figures.table(ROWS, figures.read_values(self.write_values(order)))
            fields = self.row_of(text, "access_time")
            self.assertEqual(fields[2:6], ["at most 35", "2.1", "2.5", "4"])

    def test_read_that_a_row_times_is_named(self):
        text = figures.table(ROWS, figures.read_values(self.write_values(["access_time,tt,2.5,ns,schematic"])))
        self.assertEqual(self.row_of(text, "access_time")[1], "pulse start to sense output, first read after wake-up")
        self.assertEqual(self.row_of(text, "trip_sigma")[1], "sigma")

    def test_typical_of_samples_is_their_median(self):
        lines = [f"trip_sigma,tt sample {k},{v},V,schematic" for k, v in enumerate((0.003, 0.009, 0.004), 1)]
        lines.append("trip_sigma,fs sample 1,0.001,V,schematic")
        fields = self.row_of(figures.table(ROWS, figures.read_values(self.write_values(lines))), "trip_sigma")
        self.assertEqual(fields[3:6], ["0.001", "0.004", "0.009"])

    def test_row_without_values_is_written_as_not_measured(self):
        text = figures.table(ROWS, figures.read_values(self.write_values(["access_time,tt,2.5,ns,schematic"])))
        self.assertIn("not measured", self.row_of(text, "model_access")[-1])

    def test_garbled_value_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.read_values(self.write_values(["access_time,tt,fast,ns,schematic"]))

    def test_missing_values_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.read_values(self.path / "values.csv")

    def test_unknown_bench_fails(self):
        rows = {"odd": {"name": "odd", "figure": "nobench.x", "max": 1}}
        with self.assertRaises(figures.FigureError):
            figures.table(rows, {})

    def test_fill_replaces_between_markers_only(self):
        document = f"head\n{figures.BEGIN}\nold\n{figures.END}\ntail\n"
        self.assertEqual(figures.fill(document, "new"), f"head\n{figures.BEGIN}\nnew\n{figures.END}\ntail\n")

    def test_fill_without_markers_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.fill("no markers", "new")


if __name__ == "__main__":
    unittest.main()
