import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
XSCHEM = os.path.join(HERE, "..", "xschem")
SCRIPT = os.path.join(XSCHEM, "gain_dac.py")


class GainDacSheet(unittest.TestCase):
    def setUp(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "gain_dac.sch")
            result = subprocess.run([sys.executable, SCRIPT, out], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out) as sheet:
                self.generated = sheet.read()

    def test_committed_sheet_is_the_script_output(self):
        with open(os.path.join(XSCHEM, "gain_dac.sch")) as sheet:
            self.assertEqual(sheet.read(), self.generated)

    def test_device_count(self):
        count = 0
        for name in re.findall(r"sg13_lv_[np]mos\.sym\} \S+ \S+ \d \d \{name=(\S+)", self.generated):
            array = re.search(r"\[(\d+):0\]$", name)
            count += int(array.group(1)) + 1 if array else 1
        self.assertEqual(count, 89)

    def test_every_tap_reaches_both_trees(self):
        self.assertIn("lab=t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}", self.generated)
        self.assertIn("lab=t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1}", self.generated)


if __name__ == "__main__":
    unittest.main()
