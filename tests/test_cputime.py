import resource
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cputime.sh"


class CpuTime(unittest.TestCase):
    def test_busy_parent_named_ngspice(self):
        with tempfile.TemporaryDirectory() as folder:
            shell = Path(folder) / "ngspice"
            shutil.copy(shutil.which("sh"), shell)
            busy = f'i=0; while [ $i -lt 3000000 ]; do i=$((i + 1)); done; sh {SCRIPT}'
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            done = subprocess.run([str(shell), "-c", busy], capture_output=True, text=True)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        name, value = done.stdout.strip().split(" = ")
        self.assertEqual(name, "cpu_s")
        # ps gives whole seconds, truncated, and the children's total also holds ps itself
        self.assertGreater(spent, 2.0)
        self.assertLessEqual(int(value), spent + 0.1)
        self.assertLess(spent - int(value), 1.5)

    def test_no_simulator_above_fails(self):
        done = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("cpu_s", done.stdout)


if __name__ == "__main__":
    unittest.main()
