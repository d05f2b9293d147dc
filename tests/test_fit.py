import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "model"))
import fit  # noqa: E402
from scripts import figures, run_script  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


def run(*arguments):
    return run_script(os.path.join("model", "fit.py"), *arguments)




class KnownFit(unittest.TestCase):
    def setUp(self):
        self.figures = fit.read_files([case("model_blocks.log"), case("model_bias.log")])
        self.parameters = fit.fit(self.figures, 27.0)

    def test_beta_multiplier(self):
        # 69.92 mV across the resistor at 300.15 K is 1.3 UT ln 8
        self.assertAlmostEqual(self.parameters["slope_factor"], 1.3, delta=1e-6)
        self.assertEqual(self.parameters["bias_res"], 12000.0)
        self.assertAlmostEqual(self.parameters["bias_res_tc"], 2e-4, delta=1e-9)
        self.assertEqual(self.parameters["temp"], 27.0)

    def test_trim_mirror(self):
        # a unit of 100 nA, copies of 200 and 25 per unit
        core_current = self.figures["core_voltage"] / self.figures["bias_res"]
        self.assertAlmostEqual(self.parameters["unit_gain"] * core_current, 1e-7, delta=1e-13)
        self.assertAlmostEqual(self.parameters["copy1_ratio"], 200.0, delta=1e-6)
        self.assertAlmostEqual(self.parameters["copy2_ratio"], 25.0, delta=1e-6)
        self.assertEqual(self.parameters["ref_res"], 30000.0)

    def test_stages(self):
        self.assertAlmostEqual(self.parameters["stage1_ratio"], 2.0 / 2.02, delta=1e-9)
        self.assertAlmostEqual(self.parameters["stage2_ratio"], 8.0, delta=1e-9)
        self.assertEqual([self.parameters[f"stage1_current{point}"] for point in range(3)],
                         [1e-3, 2e-3, 3e-3])
        self.assertEqual([self.parameters[f"stage1_transfer{point}"] for point in range(3)],
                         [0.03, 0.04, 0.045])
        self.assertEqual([self.parameters[f"stage2_transfer{point}"] for point in range(3)],
                         [0.01, 0.015, 0.018])

    def test_tanks_keep_their_sign(self):
        self.assertEqual(self.parameters["tank1_re"], 250.0)
        self.assertEqual(self.parameters["tank1_im"], -40.0)
        self.assertEqual(self.parameters["tank2"], 200.0)
        self.assertEqual(self.parameters["shunt_g7"], 0.007)
        self.assertEqual(self.parameters["shunt_b7"], 0.029)

    def test_command_writes_every_parameter(self):
        result = run("fit", "27", case("model_blocks.log"), case("model_bias.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split() for line in result.stdout.splitlines())
        self.assertEqual(len(lines), 45)
        self.assertAlmostEqual(float(lines["copy1_ratio"]), 200.0, delta=1e-4)
        self.assertAlmostEqual(float(lines["stage2_current2"]), 3e-3, delta=1e-12)
        self.assertAlmostEqual(float(lines["tank1_im"]), -40.0, delta=1e-6)


class BadFit(unittest.TestCase):
    def setUp(self):
        self.figures = fit.read_files([case("model_blocks.log"), case("model_bias.log")])

    def test_doubled_core_voltage(self):
        self.figures["core_voltage"] *= 2
        with self.assertRaisesRegex(fit.FitError, "weak inversion"):
            fit.fit(self.figures, 27.0)

    def test_code_off_its_law(self):
        self.figures["replica_c22"] *= 1.05
        with self.assertRaisesRegex(fit.FitError, "replica at code 22"):
            fit.fit(self.figures, 27.0)

    def test_stage_currents_out_of_order(self):
        self.figures["stage2_current0"], self.figures["stage2_current1"] = 2e-3, 1e-3
        with self.assertRaisesRegex(fit.FitError, "stage 2 currents do not rise"):
            fit.fit(self.figures, 27.0)

    def test_negative_shunt(self):
        self.figures["shunt_g3"] = -1e-3
        with self.assertRaisesRegex(fit.FitError, "shunt_g3"):
            fit.fit(self.figures, 27.0)

    def test_missing_figure(self):
        figures = fit.read_files([case("model_blocks_missing.log"), case("model_bias.log")])
        with self.assertRaisesRegex(fit.FitError, "missing stage1_transfer0"):
            fit.fit(figures, 27.0)

    def test_garbled_figure(self):
        with self.assertRaisesRegex(fit.FitError, "stage1_transfer1 is not a number"):
            fit.read_files([case("model_blocks_garbled.log")])

    def test_not_a_number(self):
        with self.assertRaisesRegex(fit.FitError, "tank2 is not finite"):
            fit.read_files([case("model_blocks_nan.log")])

    def test_figure_in_two_logs(self):
        with self.assertRaisesRegex(fit.FitError, "in two logs"):
            fit.read_files([case("model_bias.log"), case("model_bias.log")])

    def test_command_fails(self):
        for arguments in (
                ("fit", "27", case("model_blocks_missing.log"), case("model_bias.log")),
                ("fit", "27", case("model_blocks_garbled.log"), case("model_bias.log")),
                ("fit", "27", case("no_such.log"), case("model_bias.log")),
                ("fit", "warm", case("model_blocks.log"), case("model_bias.log")),
                ("fit", "27"),
                ()):
            with self.subTest(arguments=arguments):
                result = run(*arguments)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn("error:", result.stderr)


class Compare(unittest.TestCase):
    def test_model_above(self):
        result = run("compare", case("model_model.log"), case("model_reference_low.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["gain_err_db"], 0.5, delta=1e-9)
        self.assertAlmostEqual(got["gain_min_err_db"], 1.0, delta=1e-9)
        self.assertAlmostEqual(got["model_stage1_ma"], 2.0, delta=1e-9)
        self.assertAlmostEqual(got["transistor_stage1_ma"], 1.95, delta=1e-9)

    def test_model_below(self):
        result = run("compare", case("model_model.log"), case("model_reference_high.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["gain_err_db"], -0.75, delta=1e-9)
        self.assertAlmostEqual(got["gain_min_err_db"], -0.5, delta=1e-9)
        self.assertEqual(got["model_code"], 22)
        self.assertEqual(got["transistor_code"], 21)

    def test_worst_step_above(self):
        result = run("compare", case("model_model.log"), case("model_reference_low.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["step_err_s5_db"], -0.1, delta=1e-9)
        self.assertAlmostEqual(got["step_err_worst_db"], 2.0, delta=1e-9)
        self.assertEqual(got["step_err_worst_step"], 3)

    def test_worst_step_below(self):
        result = run("compare", case("model_model.log"), case("model_reference_high.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        got = figures(result.stdout)
        self.assertAlmostEqual(got["step_err_s6_db"], 0.5, delta=1e-9)
        self.assertAlmostEqual(got["step_err_worst_db"], -3.0, delta=1e-9)
        self.assertEqual(got["step_err_worst_step"], 2)

    def test_missing_step(self):
        result = run("compare", case("model_model.log"), case("model_reference_no_step4.log"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing ref_gain_s4_db", result.stderr)
        self.assertNotIn("step_err_worst_db", result.stdout)

    def test_stopped_reference(self):
        result = run("compare", case("model_model.log"), case("model_reference_stopped.log"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing ref_gain_max_db", result.stderr)
        self.assertNotIn("gain_err_db", result.stdout)

    def test_missing_reference(self):
        result = run("compare", case("model_model.log"), case("no_such.log"))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


class Netlists(unittest.TestCase):
    def test_coils(self):
        self.assertEqual(fit.coil_parameters(read_case("model_coils.spice")),
                         ".param lg=6.2n ls=1.4n ld1=4n ld2=5n")

    def test_missing_coil(self):
        with self.assertRaisesRegex(fit.FitError, "missing coils: ld1"):
            fit.coil_parameters(read_case("model_coils_missing.spice"))

    def test_bias_resistor(self):
        self.assertEqual(fit.bias_resistor(read_case("model_bias_core.spice")),
                         ("ns", "1u", "53u", "0"))

    def test_split_bias_resistor(self):
        with self.assertRaisesRegex(fit.FitError, "2 rppd"):
            fit.bias_resistor(read_case("model_bias_core_split.spice"))

    def test_no_bias_core(self):
        with self.assertRaisesRegex(fit.FitError, "0 rppd"):
            fit.bias_resistor(read_case("model_coils.spice"))


if __name__ == "__main__":
    unittest.main()
