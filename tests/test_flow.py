import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


class RouteViolations(unittest.TestCase):
    def test_final_count_not_an_iteration(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route.json"), 3)

    def test_missing_count_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "flow_route_no_count.json")

    def test_garbled_json_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "flow_route_garbled.json")

    def test_count_as_text_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "flow_route_text_count.json")

    def test_missing_file_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(CASES / "no_such_route.json")


class CornerSlacks(unittest.TestCase):
    def test_each_corner_and_kind(self):
        slacks = flow.corner_slacks(CASES / "flow_corners.rpt")
        self.assertEqual(slacks[("slow", "max")], 17.8778)
        self.assertEqual(slacks[("slow", "min")], 0.7785)
        self.assertEqual(slacks[("fast", "max")], 19.1325)
        self.assertEqual(slacks[("fast", "min")], 0.0984)

    def test_slow_setup_and_fast_hold_worst(self):
        result = flow.figures(CASES / "flow_route.json", CASES / "flow_corners.rpt")
        self.assertEqual(result["setup_slack_ns"], 17.8778)
        self.assertEqual(result["hold_slack_ns"], 0.0984)
        self.assertEqual(result["route_violations"], 3)

    def test_fast_setup_and_slow_hold_worst(self):
        # the worst group is listed first in one table and last in another, and two are negative
        result = flow.figures(CASES / "flow_route.json", CASES / "flow_corners_fast_worse.rpt")
        self.assertEqual(result["setup_slack_ns"], -1.25)
        self.assertEqual(result["hold_slack_ns"], -0.05)
        self.assertEqual(result["slow_setup_slack_ns"], 12.5)
        self.assertEqual(result["fast_hold_slack_ns"], 0.3)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "flow_corners_no_fast.rpt")

    def test_empty_table_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "flow_corners_empty_table.rpt")

    def test_garbled_row_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "flow_corners_garbled.rpt")

    def test_missing_file_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(CASES / "no_such_corners.rpt")


class Command(unittest.TestCase):
    def test_flow_that_cannot_start_fails(self):
        # run.sh stops before it touches build/flow when FLOW_HOME is unset
        env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
        with tempfile.TemporaryDirectory() as folder:
            env["SIGNOFF_DIR"] = folder
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")],
                                  capture_output=True, text=True, env=env)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("slack_ns", done.stdout)
        self.assertNotIn("cpu_s", done.stdout)

    def test_arguments_fail(self):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "extra"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("slack_ns", done.stdout)


if __name__ == "__main__":
    unittest.main()
