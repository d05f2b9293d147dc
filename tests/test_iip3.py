import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import iip3  # noqa: E402
from scripts import figures, run_script  # noqa: E402

F1, F2 = 2.44e9, 2.45e9
STEP = 5e-12


def record(out, src, path, start=0.0, length=150e-9):
    time = start + np.arange(int(round(length / STEP))) * STEP
    with open(path, "w") as handle:
        handle.write(" time            v(out)          v(src)\n")
        for t, o, s in zip(time, out(time), src(time)):
            handle.write(f" {t:.9e} {o:.9e} {s:.9e}\n")


def two_tone(amplitude):
    return lambda t: amplitude * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))


def products(fundamental, lower, upper):
    return lambda t: (fundamental * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))
                      + lower * np.cos(2 * math.pi * (2 * F1 - F2) * t + 0.3)
                      + upper * np.cos(2 * math.pi * (2 * F2 - F1) * t - 1.1))


def run(path):
    return run_script("iip3.py", path)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "iip3.data")

    def tearDown(self):
        self.folder.cleanup()

    def test_lower_product_larger(self):
        # 20 mV open-circuit tones into 50 ohm are -30 dBm available each
        record(products(0.5, 2e-3, 1e-3), two_tone(0.02), self.path)
        result = run(self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["iip3_pin_dbm"], -30.0, delta=0.01)
        self.assertAlmostEqual(got["iip3_lower_dbm"], -30 + 10 * math.log10(250), delta=0.01)
        self.assertAlmostEqual(got["iip3_upper_dbm"], -30 + 10 * math.log10(500), delta=0.01)
        self.assertAlmostEqual(got["iip3_dbm"], got["iip3_lower_dbm"], delta=1e-6)
        self.assertAlmostEqual(got["iip3_gain_db"], 20 * math.log10(50), delta=0.01)

    def test_upper_product_larger(self):
        record(products(0.5, 1e-3, 2e-3), two_tone(0.02), self.path)
        got = figures(run(self.path).stdout)
        self.assertAlmostEqual(got["iip3_dbm"], -30 + 10 * math.log10(250), delta=0.01)
        self.assertAlmostEqual(got["iip3_dbm"], got["iip3_upper_dbm"], delta=1e-6)

    def test_cubic_stage(self):
        # y = 10 (x - x^3) with x the incident wave: intercept where x^2 = 4/3
        incident = two_tone(0.005)
        record(lambda t: 10 * (incident(t) - incident(t) ** 3), lambda t: 2 * incident(t), self.path)
        got = figures(run(self.path).stdout)
        expected = 10 * math.log10((4 / 3) / (2 * 50) / 1e-3)
        self.assertAlmostEqual(got["iip3_dbm"], expected, delta=0.02)

    def test_window_taken_from_the_end(self):
        # a start-up transient in the first 50 ns must not reach the window
        settled = products(0.5, 2e-3, 1e-3)
        record(lambda t: np.where(t < 50e-9, 3 * np.sin(7e9 * t), settled(t)), two_tone(0.02), self.path)
        got = figures(run(self.path).stdout)
        self.assertAlmostEqual(got["iip3_dbm"], -30 + 10 * math.log10(250), delta=0.01)


class BadRecords(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "iip3.data")
        record(products(0.5, 2e-3, 1e-3), two_tone(0.02), self.path)
        with open(self.path) as handle:
            self.lines = handle.readlines()

    def tearDown(self):
        self.folder.cleanup()

    def rewrite(self, lines):
        with open(self.path, "w") as handle:
            handle.writelines(lines)

    def assertFails(self):
        result = run(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("iip3_dbm", result.stdout)

    def test_missing_record(self):
        os.remove(self.path)
        self.assertFails()

    def test_text_in_a_sample(self):
        self.lines[500] = " 2.5e-09 garbled 0.0\n"
        self.rewrite(self.lines)
        self.assertFails()

    def test_cut_line(self):
        self.lines[700] = self.lines[700].split()[0] + "\n"
        self.rewrite(self.lines)
        self.assertFails()

    def test_missing_header(self):
        self.rewrite(self.lines[1:])
        self.assertFails()

    def test_not_a_number(self):
        self.lines[900] = " 4.495e-09 nan 0.0\n"
        self.rewrite(self.lines)
        self.assertFails()

    def test_uneven_step(self):
        del self.lines[-400]
        self.rewrite(self.lines)
        self.assertFails()

    def test_record_shorter_than_a_beat(self):
        self.rewrite(self.lines[:1] + self.lines[-5000:])
        self.assertFails()

    def test_linear_output_has_no_product(self):
        record(products(0.5, 0.0, 0.0), two_tone(0.02), self.path)
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
