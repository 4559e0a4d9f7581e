import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cells  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Cells(unittest.TestCase):
    def test_checkerboard_bits(self):
        bits = cells.read_pattern(CASES / "checkerboard.txt")
        self.assertEqual(bits[0][0], 0)
        self.assertEqual(bits[0][1], 1)
        self.assertEqual(bits[1][0], 1)
        self.assertEqual(bits[15][15], 0)

    def test_one_cell_per_select_source(self):
        lines = cells.cell_lines(cells.read_pattern(CASES / "checkerboard.txt"))
        self.assertEqual(len(lines), 256)
        self.assertEqual(lines[17].split()[1], "f17")
        self.assertIn("abs(0-inv)", lines[17])
        self.assertIn("abs(1-inv)", lines[1])

    def test_row_zero_is_all_ones_in_the_rows_run(self):
        lines = cells.cell_lines(cells.read_pattern(CASES / "checkerboard.txt"))
        self.assertIn("rows*1)", lines[0])
        self.assertIn("rows*0)", lines[16])

    def test_bad_word_fails(self):
        with self.assertRaises(ValueError):
            cells.read_pattern(CASES / "pattern_bad_word.txt")


if __name__ == "__main__":
    unittest.main()
