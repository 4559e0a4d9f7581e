import io
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import capm_check  # noqa: E402

CAPM = (89, 44)
M1 = (68, 20)
NWELL = (64, 20)


def write_layout(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


class CapmCheck(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.plate = (CAPM, (0, 0, 10, 10))
        self.clean = write_layout(self.work / "clean.gds", [self.plate, (M1, (12, 0, 14, 10))])
        self.straddle = write_layout(self.work / "straddle.gds", [self.plate, (M1, (5, -2, 15, 3))])
        self.inside_well = write_layout(self.work / "well.gds", [self.plate, (NWELL, (-1, -1, 11, 11))])

    def run_check(self, *layouts, deck=None):
        args = ["--work", str(self.work / "run")] + [str(path) for path in layouts]
        if deck:
            args = ["--deck", str(deck)] + args
        out = io.StringIO()
        with redirect_stdout(out):
            status = capm_check.main(args)
        return status, out.getvalue()

    def test_plate_clear_passes(self):
        status, out = self.run_check(self.clean)
        self.assertEqual(status, 0, out)
        self.assertIn("clean.gds: 0 capm.10 markers", out)

    def test_metal1_crossing_the_plate_fails(self):
        # The overlap's two edges inside the plate are the markers
        status, out = self.run_check(self.straddle)
        self.assertEqual(status, 1, out)
        self.assertIn("straddle.gds: 2 capm.10 markers", out)

    def test_plate_inside_the_well_passes(self):
        status, out = self.run_check(self.inside_well)
        self.assertEqual(status, 0, out)

    def test_either_order_fails(self):
        for order in ((self.clean, self.straddle), (self.straddle, self.clean)):
            status, out = self.run_check(*order)
            self.assertEqual(status, 1, out)
            self.assertIn("capm.10: 2 markers", out)

    def test_missing_layout_fails(self):
        status, out = self.run_check(self.work / "absent.gds")
        self.assertEqual(status, 1, out)
        self.assertIn("missing layout", out)

    def test_no_layout_fails(self):
        status, out = self.run_check()
        self.assertEqual(status, 1, out)

    def test_deck_without_the_rule_fails(self):
        deck = self.work / "other.lydrc"
        deck.write_text("<klayout-macro><text>capm = polygons(89, 44)\n</text></klayout-macro>\n")
        status, out = self.run_check(self.clean, deck=deck)
        self.assertEqual(status, 1, out)

    def test_garbled_deck_fails(self):
        deck = self.work / "garbled.lydrc"
        deck.write_text("<klayout-macro><text>capm.10")
        status, out = self.run_check(self.clean, deck=deck)
        self.assertEqual(status, 1, out)

    def test_report_without_items_fails(self):
        report = self.work / "empty.lyrdb"
        report.write_text("<report-database><categories/></report-database>")
        with self.assertRaises(capm_check.CheckError):
            capm_check.count_markers(report)


if __name__ == "__main__":
    unittest.main()
