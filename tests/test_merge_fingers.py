import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402

REGIONS = os.path.join(HERE, "cases", "merge_regions")


# Magic's .ext for the regions case, typed here by hand and written into the test folder at run time
# (the project commits no extraction files): four fingers of one transistor in two diffusions, a
# shorted finger and a capacitor
FLAT_EXT = """timestamp 1
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
parameters sg13_lv_nmos l=l w=w a1=as p1=ps a2=ad p2=pd
device msubckt sg13_lv_nmos 100 50 101 51 l=70 w=200 "label3x" "label1x" 140 0 "label2x" 200 40000,600 "a_10_0#" 200 40000,600
device msubckt sg13_lv_nmos 300 50 301 51 l=70 w=200 "label3x" "label1x" 140 0 "a_10_0#" 200 40000,600 "label2x" 200 80000,800
device msubckt sg13_lv_nmos 900 50 901 51 l=70 w=200 "label3x" "label1x" 140 0 "label2x" 200 120000,1000 "a_10_0#" 200 40000,600
device msubckt sg13_lv_nmos 1100 50 1101 51 l=70 w=200 "label3x" "label1x" 140 0 "a_10_0#" 200 40000,600 "label2x" 200 160000,1200
device msubckt sg13_lv_nmos 1500 50 1501 51 l=70 w=200 "label3x" "label3x" 140 0 "label3x" 0 0 "label3x" 200 40000,600
device csubckt cap_cmim 2000 2000 2001 2001 w=400 l=400 "None" "label1x" 1600 0 "label3x" 0 160000,1600
"""


def case(name):
    return os.path.join(HERE, "cases", name)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:] if not word.startswith("pre_layout"))
            found[words[0]] = (words[1:6], {key: float(value) for key, value in values.items()})
    return found


class MergeFingers(unittest.TestCase):
    def setUp(self):
        with open(case("merge_fingers.spice")) as handle:
            self.text, self.count = merge_fingers.merge(handle.read())
        self.devices = devices(self.text)

    def test_parallel_units_become_one(self):
        # X0, X1 (drain and source swapped) and X2; X8 differs in pre_layout
        self.assertEqual(self.count, 6)
        nodes, values = self.devices["X0"]
        self.assertEqual(nodes, ["u", "pbias", "vdd", "vdd", "sg13_lv_pmos"])
        self.assertAlmostEqual(values["w"], 11.25e-6)
        self.assertAlmostEqual(values["l"], 8e-6)
        self.assertEqual(values["ng"], 3)

    def test_swapped_finger_adds_its_areas_to_the_right_side(self):
        # X1 has its source on u, so its as of 1.5p counts as drain area of X0
        _, values = self.devices["X0"]
        self.assertAlmostEqual(values["ad"], 1.275e-12 + 1.5e-12 + 1.275e-12)
        self.assertAlmostEqual(values["as"], 1.275e-12 + 1.0e-12 + 1.275e-12)
        self.assertAlmostEqual(values["pd"], (8.18 + 9 + 8.18) * 1e-6)

    def test_finger_counts_add(self):
        _, values = self.devices["X3"]
        self.assertEqual(values["ng"], 4)
        self.assertAlmostEqual(values["w"], 15e-6)

    def test_different_gate_length_model_or_net_stay_apart(self):
        for name in ("X5", "X6", "X7", "X8"):
            self.assertIn(name, self.devices)
        for name in ("X1", "X2", "X4"):
            self.assertNotIn(name, self.devices)

    def test_unsummed_parameter_kept(self):
        line = next(line for line in self.text.splitlines() if line.startswith("X0 "))
        self.assertTrue(line.endswith("pre_layout=0"))

    def test_other_lines_kept(self):
        self.assertIn("Cw0 u vdd 1.5f", self.text)
        self.assertIn(".subckt trim_mirror vdd pbias out dump", self.text)
        self.assertIn(".ends trim_mirror", self.text)

    def test_suffixes(self):
        self.assertAlmostEqual(merge_fingers.number("3.75u"), 3.75e-6)
        self.assertAlmostEqual(merge_fingers.number("2meg"), 2e6)
        self.assertAlmostEqual(merge_fingers.number("1.5e-15"), 1.5e-15)
        self.assertAlmostEqual(merge_fingers.number("8um"), 8e-6)


def extraction(folder, rectangles=None):
    """signoff's extraction folder for the regions case: its .ext and netlist, and the GDS built here."""
    import klayout.db as db

    with open(os.path.join(folder, "flat.ext"), "w") as target:
        target.write(FLAT_EXT)
    with open(os.path.join(REGIONS, "flat.spice")) as source, open(os.path.join(folder, "flat.spice"), "w") as target:
        target.write(source.read())
    if rectangles is None:
        with open(os.path.join(REGIONS, "activ.txt")) as handle:
            rectangles = [[float(word) for word in line.split()] for line in handle if not line.startswith("#")]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("flat")
    activ = layout.layer(1, 0)
    for box in rectangles:
        top.shapes(activ).insert(db.DBox(*box))
    layout.write(os.path.join(folder, "flat.gds"))
    return folder


class MergeRegions(unittest.TestCase):
    def setUp(self):
        with open(case("merge_regions.spice")) as handle:
            self.extracted = handle.read()

    def merged(self, rectangles=None):
        with tempfile.TemporaryDirectory() as folder:
            regions = merge_fingers.diffusion_regions(self.extracted, extraction(folder, rectangles))
        text, count = merge_fingers.merge(self.extracted, regions)
        return devices(text), count

    def test_each_drawn_transistor_stays_one_device(self):
        found, count = self.merged()
        self.assertEqual(count, 3)
        self.assertEqual(sorted(name for name in found if found[name][0][4].startswith("sg13")), ["X0", "X1", "X4"])
        self.assertEqual(found["X0"][1]["ng"], 2)
        self.assertEqual(found["X1"][1]["ng"], 2)
        self.assertAlmostEqual(found["X0"][1]["w"], 2e-6)

    def test_fingers_keep_their_own_areas(self):
        # X1 and X3 share the left diffusion, X0 and X2 the right one
        found, _ = self.merged()
        self.assertAlmostEqual(found["X1"][1]["as"], 3e-12)
        self.assertAlmostEqual(found["X1"][1]["ad"], 2e-12)
        self.assertAlmostEqual(found["X0"][1]["as"], 7e-12)
        self.assertAlmostEqual(found["X0"][1]["ad"], 2e-12)

    def test_without_regions_all_four_fingers_merge(self):
        text, count = merge_fingers.merge(self.extracted)
        self.assertEqual(count, 2)
        self.assertAlmostEqual(devices(text)["X0"][1]["as"], 10e-12)

    def test_script_writes_the_merged_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            result = subprocess.run([sys.executable, SCRIPT, case("merge_regions.spice"), target,
                                     "--regions", extraction(folder)], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(target) as handle:
                self.assertEqual(len([line for line in handle if line.startswith("X")]), 4)

    def test_finger_outside_every_diffusion_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.merged([[0.2, 0, 2.0, 1.2], [7.2, 0, 8.0, 1.2]])

    def test_netlist_of_another_extraction_fails(self):
        self.extracted = self.extracted.replace("X4 vss vss vss vss", "X4 vss vss vss vss sg13_lv_nmos w=1u l=0.35u\nX9 vss vss vss vss")
        with self.assertRaises(merge_fingers.NetlistError):
            self.merged()

    def test_missing_ext_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            extraction(folder)
            os.remove(os.path.join(folder, "flat.ext"))
            target = os.path.join(folder, "out.spice")
            result = subprocess.run([sys.executable, SCRIPT, case("merge_regions.spice"), target,
                                     "--regions", folder], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(target))

    def test_garbled_device_line_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.ext_devices("scale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 1 2 3 l=70 w=200 \"a\"\n")


class Refused(unittest.TestCase):
    def run_script(self, source):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            result = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
            return result, os.path.exists(target)

    def test_missing_netlist_fails(self):
        result, written = self.run_script(case("merge_fingers_absent.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_garbled_width_fails(self):
        result, written = self.run_script(case("merge_fingers_garbled.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("wide", result.stderr)
        self.assertFalse(written)

    def test_multiplier_refused(self):
        result, written = self.run_script(case("merge_fingers_multiplied.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_no_subcircuit_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge("X0 u pbias vdd vdd sg13_lv_pmos w=1u l=1u\n")


if __name__ == "__main__":
    unittest.main()
