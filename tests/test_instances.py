import os
import unittest

from scripts import figures as read_figures, run_script

HERE = os.path.dirname(__file__)


def run(case):
    path = os.path.join(HERE, "cases", case) if case else ""
    return run_script("instances.py", path)


def figures(text):
    return read_figures(text, int)


class Instances(unittest.TestCase):
    def test_repeated(self):
        result = run("lna_core_repeated.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"m1_instances": 8, "m1_diode_instances": 8})

    def test_extraction_with_swapped_fingers(self):
        # two fingers for each instance, every other one with drain and source swapped
        result = run("lna_core_extracted.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"m1_instances": 16, "m1_diode_instances": 16})

    def test_merged_extraction_counts_instances_not_fingers(self):
        # 8 transistors of 7 fingers each for M1 and for its diode, drain and source swapped on half
        result = run("lna_core_merged.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"m1_instances": 8, "m1_diode_instances": 8})

    def test_single_m1(self):
        got = figures(run("lna_core_single_m1.spice").stdout)
        self.assertEqual(got["m1_instances"], 1)
        self.assertEqual(got["m1_diode_instances"], 1)

    def test_single_diode(self):
        # the diode then differs from M1's instance, so none of M1's geometry is found
        got = figures(run("lna_core_single_diode.spice").stdout)
        self.assertEqual(got["m1_instances"], 8)
        self.assertLess(got["m1_diode_instances"], 8)

    def test_multiplier_counts_once(self):
        got = figures(run("lna_core_multiplied.spice").stdout)
        self.assertEqual(got, {"m1_instances": 1, "m1_diode_instances": 1})

    def test_each_multiplied_line_counts_once(self):
        got = figures(run("lna_core_multiplied_twice.spice").stdout)
        self.assertEqual(got, {"m1_instances": 2, "m1_diode_instances": 2})

    def test_unterminated(self):
        result = run("lna_core_unterminated.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing(self):
        result = run("")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
