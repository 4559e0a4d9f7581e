import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_records  # noqa: E402
from model_records import RecordError  # noqa: E402

CODES = (10, 12, 14, 16, 18)
PAIRED = {10: 3, 12: 2, 14: 1, 16: 0, 18: 0}


def threshold_output(skip=None, value=None):
    lines = []
    for code in CODES:
        for setting in range(4):
            if (code, setting) == skip:
                continue
            ohms = value if value is not None else 600e3 / code + 1000 * setting
            lines.append(f"threshold code {code} setting {setting} = {ohms} ohm")
    return "\n".join(lines + ["tb_threshold.sv:78: $finish called at 93351000000 (1fs)"]) + "\n"


def pattern_output(wrong=None, skip=None):
    lines = ["pattern ones = 121", "pattern programmed = 130.1 to 169.8 ohm, unprogrammed from 1.042e+08 ohm"]
    for code in CODES:
        if code != skip:
            lines.append(f"pattern code {code} setting {PAIRED[code]}: {(wrong or {}).get(code, 0)} wrong bits of 256")
    return "\n".join(lines) + "\n"


class Thresholds(unittest.TestCase):
    def test_known_values(self):
        found = model_records.read_thresholds(threshold_output())
        self.assertEqual(len(found), 20)
        self.assertAlmostEqual(found[(10, 3)], 63e3)
        self.assertAlmostEqual(found[(18, 0)], 600e3 / 18)

    def test_missing_pair_fails(self):
        with self.assertRaises(RecordError):
            model_records.read_thresholds(threshold_output(skip=(14, 2)))
        with self.assertRaises(RecordError):
            model_records.read_thresholds("")

    def test_garbled_or_negative_value_fails(self):
        for value in ("6e4x", "-5000", "0"):
            with self.assertRaises(RecordError, msg=value):
                model_records.read_thresholds(threshold_output(value=value))
        with self.assertRaises(RecordError):
            model_records.read_thresholds(threshold_output() + "threshold code 10 setting 3 ohm\n")


class Pattern(unittest.TestCase):
    def test_wrong_bits_of_each_code(self):
        found = model_records.read_pattern(pattern_output(wrong={12: 3, 16: 1}))
        self.assertEqual(found, {10: 0, 12: 3, 14: 0, 16: 1, 18: 0})

    def test_missing_code_or_wrong_setting_fails(self):
        with self.assertRaises(RecordError):
            model_records.read_pattern(pattern_output(skip=18))
        with self.assertRaises(RecordError):
            model_records.read_pattern(pattern_output().replace("code 10 setting 3", "code 10 setting 2"))
        with self.assertRaises(RecordError):
            model_records.read_pattern(pattern_output().replace("of 256", "of 128"))
        with self.assertRaises(RecordError):
            model_records.read_pattern(pattern_output() + "pattern code 10 setting 3: many wrong bits\n")


class CommandLog(unittest.TestCase):
    def test_figures_and_missing_ones(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            lines = ["code 10: bitline 0.5 ns after RP rising: model 0.139 V, transistors 0.261 V"]
            lines += [f"{name} = 1.5" for name in model_records.PARAMETER_FIGURES]
            lines += [f"{name} = 2.5" for name in model_records.COMMAND_FIGURES[:-3]]
            lines += ["access_error_pct = 1.06", "after_error_pct = 0.87", "cpu_s = 32.5"]
            path.write_text("\n".join(lines) + "\n")
            self.assertAlmostEqual(model_records.read_command_log(path)["access_error_pct"], 1.06)
            self.assertAlmostEqual(model_records.read_command_log(path)["after_error_pct"], 0.87)
            path.write_text("\n".join(line for line in lines if not line.startswith("after_error_pct")) + "\n")
            with self.assertRaises(RecordError):
                model_records.read_command_log(path)
            path.write_text("\n".join(lines[:-1]) + "\n")
            with self.assertRaises(RecordError):
                model_records.read_command_log(path)
            path.write_text("\n".join(lines[2:]) + "\n")
            with self.assertRaises(RecordError):
                model_records.read_command_log(path)
            path.write_text("\n".join(lines + ["error: model_wake: 1 failed measures"]) + "\n")
            with self.assertRaises(RecordError):
                model_records.read_command_log(path)
            with self.assertRaises(RecordError):
                model_records.read_command_log(Path(folder) / "none.log")


class Tables(unittest.TestCase):
    def test_corner_columns_keep_their_values(self):
        thresholds = {"tt": model_records.read_thresholds(threshold_output()),
                      "ss": model_records.read_thresholds(threshold_output(value=50e3))}
        patterns = {"tt": {code: 0 for code in CODES}, "ss": {code: 2 if code == 14 else 0 for code in CODES}}
        access = {}
        for corner, wake, error in (("tt", 1.7, 3.4), ("ss", 2.4, 5.6)):
            access[corner] = {name: 1.0 for name in model_records.PARAMETER_FIGURES + model_records.COMMAND_FIGURES}
            access[corner].update({"t_wake_us": wake, "access_error_pct": error, "access_error18_pct": error / 2})
        text = model_records.report(["tt", "ss"], access, thresholds, patterns)
        self.assertIn("| 10 | 3 | 63.0 | 50.0 |", text)
        self.assertIn("| 14 | 1 | 0 | 2 |", text)
        self.assertIn("| access_error_pct | 3.4 | 5.6 |", text)
        self.assertIn("| access_error18_pct | 1.7 | 2.8 |", text)
        self.assertIn("| t_wake_us | 1.7 | 2.4 |", text)

    def test_unknown_corner_fails(self):
        self.assertEqual(model_records.corner_supply("ss"), 1.62)
        with self.assertRaises(RecordError):
            model_records.corner_supply("nokit")


if __name__ == "__main__":
    unittest.main()
