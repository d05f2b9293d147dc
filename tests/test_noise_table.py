import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
from scripts import figures, run_script  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KNOWN = os.path.join(CASES, "noise_known")


def run(*runs):
    arguments = []
    for corner, folder in runs:
        arguments += ["--run", corner, folder]
    return run_script("noise_table.py", *arguments)


class KnownAnswer(unittest.TestCase):
    def test_shares_of_the_squares(self):
        # rms values chosen so that their squares give round shares; summed unsquared they would not
        result = run(("tt", KNOWN))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        expected = {"lg": 20, "m1": 30, "rq1": 10, "ld1": 12, "m2": 8, "m3": 5, "ls": 4, "rest": 11}
        for group, share in expected.items():
            self.assertAlmostEqual(got[f"noise_tt_{group}_pct"], share, delta=0.01, msg=group)

    def test_two_corners_keep_their_columns(self):
        result = run(("tt", KNOWN), ("ss_hot", KNOWN))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["noise_ss_hot_m1_pct"], 30, delta=0.01)
        self.assertIn("ss_hot", result.stdout.splitlines()[0])


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        shutil.copy(os.path.join(KNOWN, "cells.spice"), self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_case(self, case):
        shutil.copy(os.path.join(CASES, case), os.path.join(self.folder.name, "noise_summary.txt"))
        return run(("tt", self.folder.name))

    def test_total_off_by_two(self):
        result = self.run_case("noise_total_doubled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("add up to 25.0 %", result.stderr)

    def test_one_device_doubled(self):
        result = self.run_case("noise_entry_doubled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("add up to", result.stderr)

    def test_garbled_value(self):
        result = self.run_case("noise_garbled.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_no_total(self):
        result = self.run_case("noise_no_total.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no onoise_total", result.stderr)

    def test_device_missing_from_netlist(self):
        result = self.run_case("noise_unknown_device.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("x66", result.stderr)

    def test_missing_summary(self):
        result = run(("tt", self.folder.name))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("noise_summary.txt", result.stderr)

    def test_netlist_without_lna_core(self):
        shutil.copy(os.path.join(KNOWN, "noise_summary.txt"), self.folder.name)
        with open(os.path.join(self.folder.name, "cells.spice"), "w") as handle:
            handle.write(".subckt gain_device d1 vctrl vss\n.ends\n")
        result = run(("tt", self.folder.name))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no lna_core", result.stderr)


if __name__ == "__main__":
    unittest.main()
