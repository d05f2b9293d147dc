import os
import tempfile
import unittest

from scripts import run_script

HEADER = "row,where,value,unit,netlist\n"

# tt: mean -1, sigma sqrt(26 / 3) over n - 1, |mean| + 3 sigma 9.83176
TT = [-3.0, 2.0, 1.0, -4.0]
# ff_hot_high: mean 1.5, sigma sqrt(1 / 3), |mean| + 3 sigma 3.23205
FAST_HOT = [1.0, 2.0, 1.0, 2.0]


def sample_lines(row, corner, values):
    return "".join(f"{row},{corner} sample {index},{value},%,schematic\n"
                   for index, value in enumerate(values, start=1))


class FirstStage(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write_run(self, name, text):
        run = os.path.join(self.folder.name, name)
        os.makedirs(os.path.join(run, "spec"))
        with open(os.path.join(run, "spec", "values.csv"), "w") as handle:
            handle.write(text)
        return run

    def good_runs(self):
        tt = self.write_run("tt", HEADER + sample_lines("first_stage_current", "tt", TT)
                            + "cal_cycles,tt,10.0,cycles,schematic\n"
                            + sample_lines("cal_code_agreement", "tt", [0.0, -1.0, 0.0, 0.0]))
        fast = self.write_run("ff_hot_high", HEADER
                              + sample_lines("first_stage_current_fast_hot", "ff_hot_high", FAST_HOT))
        return tt, fast

    def table(self, text):
        rows = {}
        for line in text.splitlines()[1:]:
            words = line.split()
            rows[words[0]] = [float(word) for word in words[1:]]
        return rows

    def test_statistics(self):
        result = run_script("first_stage.py", "--corners", "tt,ff_hot_high", "--samples", "4",
                            *self.good_runs())
        self.assertEqual(result.returncode, 0, result.stderr)
        table = self.table(result.stdout)
        self.assertEqual(list(table), ["tt", "ff_hot_high"])
        count, low, high, mean, sigma, spread = table["tt"]
        self.assertEqual(count, 4)
        self.assertAlmostEqual(low, -4.0, places=3)
        self.assertAlmostEqual(high, 2.0, places=3)
        self.assertAlmostEqual(mean, -1.0, places=3)
        self.assertAlmostEqual(sigma, 2.94392, places=3)
        self.assertAlmostEqual(spread, 9.83176, places=3)
        count, low, high, mean, sigma, spread = table["ff_hot_high"]
        self.assertEqual(count, 4)
        self.assertAlmostEqual(mean, 1.5, places=3)
        self.assertAlmostEqual(sigma, 0.57735, places=3)
        self.assertAlmostEqual(spread, 3.23205, places=3)

    def test_missing_file(self):
        tt, _ = self.good_runs()
        empty = os.path.join(self.folder.name, "ss_hot")
        os.makedirs(empty)
        result = run_script("first_stage.py", "--corners", "tt", "--samples", "4", tt, empty)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no spec/values.csv", result.stderr)

    def test_missing_corner(self):
        tt, _ = self.good_runs()
        result = run_script("first_stage.py", "--corners", "tt,ss_cold", "--samples", "4", tt)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ss_cold", result.stderr)

    def test_missing_sample(self):
        run = self.write_run("tt", HEADER + sample_lines("first_stage_current", "tt", TT[:3]))
        result = run_script("first_stage.py", "--corners", "tt", "--samples", "4", run)
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing [4]", result.stderr)

    def test_garbled_line(self):
        lines = sample_lines("first_stage_current", "tt", TT).splitlines(keepends=True)
        for bad in ("first_stage_current,tt sample 2,0.4\n",
                    "first_stage_current,tt sample 2,0.4x,%,schematic\n",
                    "first_stage_current,tt sample 2,nan,%,schematic\n",
                    "first_stage_current,tt sampel 2,0.4,%,schematic\n"):
            with self.subTest(line=bad):
                run = self.write_run(f"tt{len(os.listdir(self.folder.name))}",
                                     HEADER + lines[0] + bad + "".join(lines[2:]))
                result = run_script("first_stage.py", "--corners", "tt", "--samples", "4", run)
                self.assertEqual(result.returncode, 1)
                self.assertIn(":3:", result.stderr)

    def test_duplicate_sample(self):
        run = self.write_run("tt", HEADER + sample_lines("first_stage_current", "tt", TT)
                             + "first_stage_current,tt sample 4,0.0,%,schematic\n")
        result = run_script("first_stage.py", "--corners", "tt", "--samples", "4", run)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
