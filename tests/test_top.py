import math
import os
import tempfile
import unittest

import numpy as np
from scripts import figures, run_script

FREQUENCY = 2.44e9
CYCLES = 40
POINTS = 4000


def record(path, out, src, cycles=CYCLES, points=POINTS, start=13e-6, header=" time v(rf_out) v(rf_src)"):
    step = cycles / FREQUENCY / points
    time = start + np.arange(points) * step
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for t, o, s in zip(time, out(time), src(time)):
            handle.write(f" {t:.12e} {o:.9e} {s:.9e}\n")


def carrier(amplitude, phase=0.0, offset=0.0):
    return lambda t: offset + amplitude * np.sin(2 * math.pi * FREQUENCY * (t - 13e-6) + phase)


def run(path):
    return run_script("top.py", path)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "top.data")

    def tearDown(self):
        self.folder.cleanup()

    def test_gain_from_incident_wave(self):
        # 2 mV open circuit is 1 mV incident; 30 mV out on the 1.2 V rail is 29.54 dB
        record(self.path, carrier(0.03, 1.1, 1.2), carrier(0.002))
        result = run(self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["gain_db"], 20 * math.log10(30), delta=0.01)
        self.assertAlmostEqual(got["top_incident_mv"], 1.0, delta=1e-3)
        self.assertAlmostEqual(got["top_output_mv"], 30.0, delta=0.03)

    def test_harmonics_left_out(self):
        second = lambda t: 0.01 * np.cos(4 * math.pi * FREQUENCY * t)
        record(self.path, lambda t: carrier(0.01)(t) + second(t), carrier(0.002))
        got = figures(run(self.path).stdout)
        self.assertAlmostEqual(got["gain_db"], 20.0, delta=0.01)

    def test_window_taken_from_the_end(self):
        # half a cycle of start-up at the front of the record must not reach the window
        tail = carrier(0.01)
        out = lambda t: np.where(t < 13e-6 + 0.5 / FREQUENCY, 0.5, tail(t))
        record(self.path, out, carrier(0.002), cycles=40.5, points=4050)
        got = figures(run(self.path).stdout)
        self.assertAlmostEqual(got["gain_db"], 20.0, delta=0.01)

    def test_columns_not_swapped(self):
        # the output column is the larger tone; reading them swapped would give -20 dB
        record(self.path, carrier(0.01), carrier(0.002))
        self.assertGreater(figures(run(self.path).stdout)["gain_db"], 0)


class BadRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "top.data")

    def tearDown(self):
        self.folder.cleanup()

    def test_missing(self):
        self.assertNotEqual(run(self.path).returncode, 0)

    def test_wrong_header(self):
        record(self.path, carrier(0.01), carrier(0.002), header=" time v(out) v(src)")
        self.assertNotEqual(run(self.path).returncode, 0)

    def test_garbled_line(self):
        record(self.path, carrier(0.01), carrier(0.002))
        with open(self.path, "a") as handle:
            handle.write(" 1.3e-05 x.y 0.1\n")
        self.assertNotEqual(run(self.path).returncode, 0)

    def test_short_record(self):
        record(self.path, carrier(0.01), carrier(0.002), cycles=8, points=800)
        self.assertNotEqual(run(self.path).returncode, 0)

    def test_step_off_the_carrier(self):
        # 97.3 points a cycle: no window of whole cycles spans a whole number of samples
        record(self.path, carrier(0.01), carrier(0.002), cycles=39.9, points=3882)
        self.assertNotEqual(run(self.path).returncode, 0)

    def test_no_source(self):
        record(self.path, carrier(0.01), lambda t: 0 * t)
        self.assertNotEqual(run(self.path).returncode, 0)


if __name__ == "__main__":
    unittest.main()
