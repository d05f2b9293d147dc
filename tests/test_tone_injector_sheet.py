import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
XSCHEM = os.path.join(HERE, "..", "xschem")
SCRIPT = os.path.join(XSCHEM, "tone_injector.py")
sys.path.insert(0, XSCHEM)
import tone_injector  # noqa: E402


class ToneInjectorSheet(unittest.TestCase):
    def setUp(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "tone_injector.sch")
            result = subprocess.run([sys.executable, SCRIPT, out], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out) as sheet:
                self.generated = sheet.read()

    def test_committed_sheet_is_the_script_output(self):
        with open(os.path.join(XSCHEM, "tone_injector.sch")) as sheet:
            self.assertEqual(sheet.read(), self.generated)

    def test_device_count(self):
        names = re.findall(r"sg13_lv_[np]mos\.sym\} \S+ \S+ \d \d \{name=(\S+)", self.generated)
        self.assertEqual(len(names), 8 * 6 + 1)

    def test_settings_are_two_db_apart(self):
        # driven capacitance of setting a over that of setting 0, from the units' nominal values
        total = sum(tone_injector.UNITS_FF)
        for setting in range(8):
            driven = sum(tone_injector.UNITS_FF[0:1] + tone_injector.UNITS_FF[setting + 1:])
            self.assertAlmostEqual(20 * math.log10(total / driven), 2 * setting, places=6)


if __name__ == "__main__":
    unittest.main()
