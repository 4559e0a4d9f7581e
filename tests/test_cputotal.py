import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "cputotal.py"
BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def total(output):
    lines = [line for line in output.splitlines() if line.startswith("total: ")]
    if len(lines) != 1:
        raise AssertionError(f"expected one total line in {output!r}")
    return float(lines[0].split()[1]) * 60


class CpuTotal(unittest.TestCase):
    def test_counts_grandchildren(self):
        # A shell that waits for two busy children of 1.5 s each
        busy = BUSY.format(seconds=1.5)
        shell = f'{sys.executable} -c "{busy}" & {sys.executable} -c "{busy}"; wait'
        done = subprocess.run([sys.executable, str(SCRIPT), "sh", "-c", shell],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        seconds = total(done.stdout)
        self.assertGreater(seconds, 2.9)
        self.assertLess(seconds, 4.5)

    def test_passes_the_status_on(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "sh", "-c", "exit 3"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 3)
        self.assertLess(total(done.stdout), 1.0)

    def test_missing_command_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "no-such-command-here"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("total:", done.stdout)

    def test_no_command_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("total:", done.stdout)


if __name__ == "__main__":
    unittest.main()
