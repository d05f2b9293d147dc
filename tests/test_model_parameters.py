import os
import shutil
import subprocess
import tempfile
import unittest

from scripts import figures

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ["model/coulna_model.sv", "rtl/coulna_ctrl.sv", "benches/model/model_tb.sv"]
TT = os.path.join(ROOT, "model", "parameters", "tt.txt")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class ParameterFiles(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary] + [os.path.join(ROOT, s) for s in SOURCES],
                       check=True)
        with open(TT) as handle:
            cls.lines = handle.read().splitlines()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def simulate(self, *plusargs):
        return subprocess.run(["vvp", "-n", self.binary, "+iref=10e-6", *plusargs],
                              capture_output=True, text=True)

    def write(self, name, lines):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_every_corner_runs(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                path = os.path.join(ROOT, "model", "parameters", corner + ".txt")
                result = self.simulate("+coulna_parameters=" + path)
                self.assertEqual(result.returncode, 0, result.stdout)
                got = figures("\n".join(line for line in result.stdout.splitlines() if line.startswith("model_")))
                self.assertGreater(got["model_gain_s0_db"], got["model_gain_s7_db"])
                self.assertEqual(got["model_cal_ok"], 1)

    def test_no_file(self):
        result = self.simulate()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no +coulna_parameters", result.stdout)

    def test_missing_parameter(self):
        path = self.write("missing.txt", [line for line in self.lines if not line.startswith("tank2 ")])
        result = self.simulate("+coulna_parameters=" + path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("44 of the 45", result.stdout)

    def test_parameter_twice(self):
        path = self.write("twice.txt", self.lines + ["tank2 100"])
        result = self.simulate("+coulna_parameters=" + path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("tank2 is given twice", result.stdout)

    def test_garbled_value(self):
        path = self.write("garbled.txt", [("tank2 abc" if line.startswith("tank2 ") else line) for line in self.lines])
        result = self.simulate("+coulna_parameters=" + path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a name and a number", result.stdout)

    def test_unknown_name(self):
        path = self.write("unknown.txt", self.lines + ["tank3 100"])
        result = self.simulate("+coulna_parameters=" + path)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown parameter tank3", result.stdout)

    def test_missing_file(self):
        result = self.simulate("+coulna_parameters=" + os.path.join(self.folder, "no_such.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot open", result.stdout)


if __name__ == "__main__":
    unittest.main()
