import math
import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")

# the round numbers of tests/cases/bgr_params_known.sv
THERMAL = 1.380649e-23 / 1.602176634e-19 * 300.15
R1, R2, R3, R4 = 18000.0, 84000.0, 84000.0, 330000.0
VBE0, I0 = 0.65, 2e-6
# R4 rises 800 ppm/K and its unit 1000 ppm/K, so at 87 C they are 1.048 and 1.06 times their 27 C values
R4_UNIT, R4_HOT, R4_UNIT_HOT = 5000.0, 345840.0, 5300.0
# R2 has no TC and its tap step rises 1000 ppm/K, so the step is 84.8 Ohm at 87 C
R2_STEP, R2_STEP_HOT = 80.0, 84.8


def hand_vref(offset, m6_on=True, r4=R4, r2=R2):
    """VREF, VBE and VPTAT at 27 C worked out from the model's equations."""
    current = (THERMAL * math.log(8) - offset) / R1
    knee = math.log(1 + math.exp((current * r4 - 1.0) / (2 * 1.5 * THERMAL)))
    i6 = 1e-8 * knee * knee if m6_on else 0.0
    vbe = VBE0 + THERMAL * math.log((current + i6) / I0)
    vptat = vbe + (current + i6) * R3
    return vbe + current * (r2 + R3) + i6 * R3, vbe, vptat, current, i6


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not found")
        folder = tempfile.mkdtemp()
        binary = os.path.join(folder, "modes.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(CASES, "bgr_params_known.sv"),
                        os.path.join(ROOT, "model", "bgr_model.sv"), os.path.join(CASES, "bgr_model_modes.sv")],
                       check=True, capture_output=True)
        run = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
        cls.modes = {}
        for line in run.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] == "mode":
                cls.modes[fields[1]] = {"vref": float(fields[2]), "test": float(fields[3]),
                                        "driven": int(fields[4]), "i_core": float(fields[5]),
                                        "i6": float(fields[6]), "r4": float(fields[7]), "r2": float(fields[8])}
        shutil.rmtree(folder)

    def test_vref_known_answer(self):
        vref, _, _, current, i6 = hand_vref(1e-3)
        self.assertAlmostEqual(self.modes["normal"]["i_core"] / current, 1.0, places=9)
        self.assertAlmostEqual(self.modes["normal"]["i6"] / i6, 1.0, places=9)
        self.assertAlmostEqual(self.modes["normal"]["vref"], vref, places=9)
        self.assertTrue(1.0 < vref < 1.4)

    def test_test_pin_follows_select(self):
        vref, vbe, vptat, _, _ = hand_vref(1e-3)
        self.assertAlmostEqual(self.modes["sel_vref"]["test"], vref, places=9)
        self.assertAlmostEqual(self.modes["sel_vbe"]["test"], vbe, places=9)
        self.assertAlmostEqual(self.modes["sel_vptat"]["test"], vptat, places=9)
        self.assertAlmostEqual(self.modes["sel_other"]["test"], vref, places=9)
        for name in ("sel_vref", "sel_vbe", "sel_vptat", "sel_other"):
            self.assertEqual(self.modes[name]["driven"], 1)

    def test_test_pin_released_in_normal_mode(self):
        for name in ("normal", "m6off", "chop"):
            self.assertEqual(self.modes[name]["driven"], 0)
            self.assertEqual(self.modes[name]["test"], 0.0)

    def test_m6off_removes_the_correction(self):
        vref, _, _, _, _ = hand_vref(1e-3, m6_on=False)
        self.assertEqual(self.modes["m6off"]["i6"], 0.0)
        self.assertAlmostEqual(self.modes["m6off"]["vref"], vref, places=9)
        self.assertLess(self.modes["m6off"]["vref"], self.modes["normal"]["vref"])

    def test_chop_moves_vref_by_the_offset_difference(self):
        # the phases carry +1 mV and -1 mV, so the step is twice the output-referred offset
        step = hand_vref(-1e-3)[0] - hand_vref(1e-3)[0]
        self.assertAlmostEqual(self.modes["chop"]["vref"] - self.modes["normal"]["vref"], step, places=9)
        self.assertGreater(step, 0.015)
        self.assertLess(step, 0.025)

    def test_supply_without_line_terms_leaves_vref(self):
        self.assertAlmostEqual(self.modes["supply"]["vref"], self.modes["normal"]["vref"], places=12)

    def test_code_adds_units_to_r4(self):
        self.assertAlmostEqual(self.modes["normal"]["r4"], R4, places=6)
        self.assertAlmostEqual(self.modes["trim_high"]["r4"] / self.modes["normal"]["r4"], 405000.0 / 330000.0,
                               places=12)
        self.assertAlmostEqual(self.modes["trim_low"]["r4"] / self.modes["normal"]["r4"], 250000.0 / 330000.0,
                               places=12)

    def test_unit_follows_its_own_temperature_coefficient(self):
        hot = self.modes["hot"]["r4"]
        self.assertAlmostEqual(hot, R4_HOT, places=6)
        self.assertAlmostEqual(self.modes["hot_trim_high"]["r4"] / hot, (R4_HOT + 15 * R4_UNIT_HOT) / R4_HOT,
                               places=12)
        self.assertAlmostEqual(self.modes["hot_trim_low"]["r4"] / hot, (R4_HOT - 16 * R4_UNIT_HOT) / R4_HOT,
                               places=12)

    def test_vref_known_answer_at_both_ends(self):
        for name, units in (("trim_high", 15), ("trim_low", -16)):
            vref, _, _, current, i6 = hand_vref(1e-3, r4=R4 + units * R4_UNIT)
            self.assertAlmostEqual(self.modes[name]["i6"] / i6, 1.0, places=9)
            self.assertAlmostEqual(self.modes[name]["vref"], vref, places=9)

    def test_positive_code_raises_the_correction(self):
        self.assertGreater(self.modes["trim_high"]["i6"], 2 * self.modes["normal"]["i6"])
        self.assertLess(self.modes["trim_low"]["i6"], 0.5 * self.modes["normal"]["i6"])


    def test_slope_code_moves_the_tap_of_r2(self):
        self.assertAlmostEqual(self.modes["normal"]["r2"], R2, places=6)
        self.assertAlmostEqual(self.modes["slope_high"]["r2"], R2 + 31 * R2_STEP, places=6)
        self.assertAlmostEqual(self.modes["slope_low"]["r2"], R2 - 32 * R2_STEP, places=6)
        self.assertAlmostEqual(self.modes["hot_slope_zero"]["r2"], R2, places=6)
        self.assertAlmostEqual(self.modes["hot_slope_high"]["r2"], R2 + 31 * R2_STEP_HOT, places=6)
        self.assertAlmostEqual(self.modes["hot_slope_low"]["r2"], R2 - 32 * R2_STEP_HOT, places=6)

    def test_vref_known_answer_at_both_slope_ends(self):
        for name, code in (("slope_high", 31), ("slope_low", -32)):
            with self.subTest(name=name):
                vref, _, _, current, i6 = hand_vref(1e-3, r2=R2 + code * R2_STEP)
                self.assertAlmostEqual(self.modes[name]["i_core"] / current, 1.0, places=9)
                self.assertAlmostEqual(self.modes[name]["i6"] / i6, 1.0, places=9)
                self.assertAlmostEqual(self.modes[name]["vref"], vref, places=9)

    def test_slope_step_is_linear_in_the_code(self):
        # the output current times one tap step: about 7.3 mV at +31
        _, _, _, current, _ = hand_vref(1e-3)
        high = self.modes["slope_high"]["vref"] - self.modes["normal"]["vref"]
        low = self.modes["slope_low"]["vref"] - self.modes["normal"]["vref"]
        self.assertAlmostEqual(high, 31 * R2_STEP * current, places=9)
        self.assertAlmostEqual(low, -32 * R2_STEP * current, places=9)
        self.assertGreater(high, 7e-3)
        self.assertLess(high, 7.5e-3)

    def test_slope_leaves_vbe_and_vptat(self):
        _, _, vptat, _, _ = hand_vref(1e-3)
        self.assertAlmostEqual(self.modes["slope_high_vptat"]["test"], vptat, places=9)
        self.assertEqual(self.modes["slope_high"]["i6"], self.modes["normal"]["i6"])


if __name__ == "__main__":
    unittest.main()
