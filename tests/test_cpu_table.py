import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "cpu_table.py")
CASE = os.path.join(HERE, "cases", "cpu_table")


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, folder, *arguments], capture_output=True, text=True)


def rows(text):
    found = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[(cells[0], cells[1])] = (int(cells[2]), cells[3])
    return found


class CpuTable(unittest.TestCase):
    def test_minutes_for_each_bench(self):
        result = run(CASE, "--untimed", "logic")
        self.assertEqual(result.returncode, 0, result.stderr)
        got = rows(result.stdout)
        self.assertEqual(got[(".", "cal")], (2, "6.0"))
        self.assertEqual(got[(".", "rf")], (2, "0.5"))
        self.assertEqual(got[(".", "logic")], (1, "not timed"))
        self.assertEqual(got[(os.path.join("faults", "tank"), "rf")], (1, "1.5"))
        self.assertEqual(got[("all", "")], (6, "8.0"))

    def test_log_without_the_line_fails(self):
        result = run(CASE)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("logic", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = os.path.join(folder, "signoff")
            shutil.copytree(CASE, copy)
            os.remove(os.path.join(copy, "spec", "rf", "ss_hot", "run.log"))
            with open(os.path.join(copy, "spec", "rf", "ss_hot", "run.sp"), "w") as handle:
                handle.write("rf\n.end\n")
            result = run(copy, "--untimed", "logic")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("ss_hot", result.stderr)

    def test_garbled_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = os.path.join(folder, "signoff")
            shutil.copytree(CASE, copy)
            with open(os.path.join(copy, "spec", "cal", "tt", "run.log"), "a") as handle:
                handle.write("ngspice cpu time: 1.2.3 s\n")
            result = run(copy, "--untimed", "logic")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("1.2.3", result.stderr)

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
