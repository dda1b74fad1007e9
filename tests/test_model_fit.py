import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import model_fit as fit  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TEMPS = fit.sweep_temperatures()


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class WorstError(unittest.TestCase):
    def setUp(self):
        self.transistor = [1.2 + 1e-4 * k for k in range(len(TEMPS))]

    def test_known_answer_in_millivolts(self):
        model = list(self.transistor)
        model[7] += 1.5e-3
        self.assertAlmostEqual(fit.worst_error_mv(TEMPS, model, TEMPS, self.transistor), 1.5, places=9)

    def test_sign_does_not_matter(self):
        model = list(self.transistor)
        model[3] -= 0.8e-3
        self.assertAlmostEqual(fit.worst_error_mv(TEMPS, model, TEMPS, self.transistor), 0.8, places=9)

    def test_worst_picked_in_both_orders(self):
        for first, last in ((0.5e-3, 1.2e-3), (1.2e-3, 0.5e-3)):
            model = list(self.transistor)
            model[0] += first
            model[-1] -= last
            self.assertAlmostEqual(fit.worst_error_mv(TEMPS, model, TEMPS, self.transistor), 1.2, places=9)

    def test_order_of_the_model_points_does_not_matter(self):
        model = list(self.transistor)
        model[10] += 2e-3
        pairs = list(zip(TEMPS, model))[::-1]
        error = fit.worst_error_mv([t for t, _ in pairs], [v for _, v in pairs], TEMPS, self.transistor)
        self.assertAlmostEqual(error, 2.0, places=9)

    def test_transistor_outside_valid_window_fails(self):
        for bad in (0.95, 1.45, 0.0):
            transistor = list(self.transistor)
            transistor[5] = bad
            with self.assertRaises(fit.FitError):
                fit.worst_error_mv(TEMPS, transistor, TEMPS, transistor)

    def test_missing_model_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(TEMPS[:-1], self.transistor[:-1], TEMPS, self.transistor)

    def test_extra_model_temperature_fails(self):
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(TEMPS + [110.0], self.transistor + [1.2], TEMPS, self.transistor)

    def test_length_mismatch_and_empty_fail(self):
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(TEMPS, self.transistor[:-1], TEMPS, self.transistor)
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv([], [], [], [])


class Supply(unittest.TestCase):
    def setUp(self):
        self.transistor = [1.2 + 1e-4 * k for k in range(len(TEMPS))]

    def sweeps(self, offsets_mv):
        """Model and transistor sweeps at each supply, the model off by the given mV at 105 C."""
        model, transistor = {}, {}
        for supply, offset in offsets_mv.items():
            values = list(self.transistor)
            values[-1] += offset * 1e-3
            model[supply] = (TEMPS, values)
            transistor[supply] = (TEMPS, self.transistor)
        return model, transistor

    def test_points_of_each_corner(self):
        self.assertEqual(fit.supply_points(3.3), [3.3, 3.0, 3.6])
        self.assertEqual(fit.supply_points(3.0), [3.0, 3.6])
        self.assertEqual(fit.supply_points(3.6), [3.6, 3.0])

    def test_points_outside_the_range_fail(self):
        for bad in (1.8, 3.7, 0.0, float("nan")):
            with self.assertRaises(fit.FitError):
                fit.supply_points(bad)

    def test_slope_known_answer(self):
        self.assertAlmostEqual(fit.line_slope([3.0, 3.3, 3.6], [1e-3, 1.3e-3, 1.6e-3]), 1e-3, places=15)
        self.assertAlmostEqual(fit.line_slope([3.3, 3.6], [0.9976, 0.9979]), 1e-3, places=12)
        # a factor of 2 in the step shows
        self.assertAlmostEqual(fit.line_slope([3.3, 3.6], [0.0, 6e-4]), 2e-3, places=15)

    def test_slope_sign_follows_the_points_in_either_order(self):
        falling = fit.line_slope([3.6, 3.0], [1.0, 1.3])
        self.assertAlmostEqual(falling, -0.5, places=12)
        self.assertAlmostEqual(fit.line_slope([3.0, 3.6], [1.3, 1.0]), falling, places=12)
        self.assertAlmostEqual(fit.line_slope([3.3, 3.6, 3.0], [2.0, 2.3, 1.7]),
                               fit.line_slope([3.0, 3.3, 3.6], [1.7, 2.0, 2.3]), places=12)

    def test_slope_least_squares_through_three_points(self):
        # residuals +0.1, -0.2, +0.1 about the line 1 + 2 (x - 3.3)
        self.assertAlmostEqual(fit.line_slope([3.0, 3.3, 3.6], [0.5, 0.8, 1.7]), 2.0, places=12)

    def test_slope_garbled_input_fails(self):
        for xs, ys in (([3.3], [1.0]), ([3.3, 3.3], [1.0, 2.0]), ([3.0, 3.6], [1.0]),
                       ([3.0, 3.6], [1.0, float("nan")])):
            with self.assertRaises(fit.FitError):
                fit.line_slope(xs, ys)

    def test_worst_supply_known_answer(self):
        model, transistor = self.sweeps({3.6: 0.7})
        self.assertAlmostEqual(fit.worst_supply_error_mv(model, transistor)[0], 0.7, places=9)
        model, transistor = self.sweeps({3.6: 1.4})
        self.assertAlmostEqual(fit.worst_supply_error_mv(model, transistor)[0], 1.4, places=9)

    def test_worst_supply_in_both_orders(self):
        for low, high in ((0.4, 1.1), (1.1, 0.4)):
            model, transistor = self.sweeps({3.0: low, 3.6: high})
            error, supply = fit.worst_supply_error_mv(model, transistor)
            self.assertAlmostEqual(error, 1.1, places=9)
            self.assertEqual(supply, 3.6 if high > low else 3.0)

    def test_worst_supply_missing_or_empty_fails(self):
        model, transistor = self.sweeps({3.0: 0.4, 3.6: 1.1})
        del model[3.0]
        with self.assertRaises(fit.FitError):
            fit.worst_supply_error_mv(model, transistor)
        with self.assertRaises(fit.FitError):
            fit.worst_supply_error_mv({}, {})
        model, transistor = self.sweeps({3.6: 0.4})
        transistor[3.6] = (TEMPS, self.transistor[:-1])
        with self.assertRaises(fit.FitError):
            fit.worst_supply_error_mv(model, transistor)


class Tables(unittest.TestCase):
    def test_reads_known_sweeps(self):
        sweeps = fit.read_sweeps(os.path.join(CASES, "two_sweeps.txt"), ["v-sweep", "i(vd1)"])
        self.assertEqual(len(sweeps), 2)
        self.assertEqual(sweeps[0]["v-sweep"], [0.5, 0.6, 0.7])
        self.assertEqual(sweeps[1]["i(vd1)"], [-4e-6, -5e-6])

    def test_single_table_refuses_two_sweeps(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(CASES, "two_sweeps.txt"), ["v-sweep"])

    def test_garbled_number_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(CASES, "garbled_sweep.txt"), ["temp-sweep", "v(vref)"])

    def test_missing_file_column_and_short_rows_fail(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(CASES, "no_such_file.txt"), ["temp-sweep"])
        path = written(" temp-sweep v(vref)\n -40 1.2\n")
        with self.assertRaises(fit.FitError):
            fit.read_table(path, ["temp-sweep", "v(vbe)"])
        path = written(" temp-sweep v(vref)\n -40 1.2\n -35\n")
        with self.assertRaises(fit.FitError):
            fit.read_table(path, ["temp-sweep", "v(vref)"])
        path = written(" temp-sweep v(vref)\n -40 nan\n")
        with self.assertRaises(fit.FitError):
            fit.read_table(path, ["temp-sweep", "v(vref)"])
        path = written("")
        with self.assertRaises(fit.FitError):
            fit.read_table(path, ["temp-sweep"])

    def test_model_sweep(self):
        rows = fit.read_model_sweep("VCD info\npoint -40.0 1.2034 0.82\npoint -35.0 1.2030 0.81\n",
                                    ["temp", "vref", "vbe"])
        self.assertEqual([row["temp"] for row in rows], [-40.0, -35.0])
        self.assertEqual(rows[1]["vref"], 1.2030)
        with self.assertRaises(fit.FitError):
            fit.read_model_sweep("point -40.0 1.2x 0.8\n", ["temp", "vref", "vbe"])
        with self.assertRaises(fit.FitError):
            fit.read_model_sweep("point -40.0 1.2\n", ["temp", "vref", "vbe"])
        with self.assertRaises(fit.FitError):
            fit.read_model_sweep("nothing printed\n", ["temp", "vref"])


class Fits(unittest.TestCase):
    def test_least_squares_exact(self):
        rows = [[1, x, x * x] for x in (0.0, 1.0, 2.0, 3.0)]
        values = [2 - 3 * x + 0.5 * x * x for x in (0.0, 1.0, 2.0, 3.0)]
        for got, want in zip(fit.least_squares(rows, values), [2, -3, 0.5]):
            self.assertAlmostEqual(got, want, places=10)
        with self.assertRaises(fit.FitError):
            fit.least_squares([[1, 2]], [1])

    def test_resistor_recovers_its_coefficients(self):
        ohms = [18000 * (1 + 5.1e-4 * (t - 27) + 1.2e-6 * (t - 27) ** 2) for t in TEMPS]
        result = fit.fit_resistor(TEMPS, ohms)
        self.assertAlmostEqual(result["ohm"], 18000, places=5)
        self.assertAlmostEqual(result["tc1"] / 5.1e-4, 1, places=6)
        self.assertAlmostEqual(result["tc2"] / 1.2e-6, 1, places=5)
        self.assertAlmostEqual(fit.resistor(result, 105.0), ohms[-1], places=4)
        with self.assertRaises(fit.FitError):
            fit.fit_resistor(TEMPS, [-value for value in ohms])

    def test_vbe_recovers_its_parameters(self):
        truth = {"vg0": 1.12, "vbe0": 0.70, "eta": 4.2, "n": 1.01, "curvature": 0.002}
        temps, currents, volts = [], [], []
        for temp in TEMPS:
            for current in (1e-6, 2e-6, 4e-6, 8e-6):
                temps.append(temp)
                currents.append(current)
                volts.append(fit.vbe(truth, temp, current))
        result = fit.fit_vbe(temps, currents, volts)
        for name, value in truth.items():
            self.assertAlmostEqual(result[name], value, places=7)
        # at T0 and I0 the form reduces to VBE0
        self.assertAlmostEqual(fit.vbe(truth, 27.0, fit.I0_A), 0.70, places=12)

    def test_delta_vbe_known_answer(self):
        ideal = {"n": [1.0, 0, 0, 0, 0, 0, 0]}
        thermal = 1.380649e-23 / 1.602176634e-19 * 300.15
        self.assertAlmostEqual(fit.delta_vbe(ideal, 27.0, 3e-6), thermal * math.log(8), places=12)
        truth = {"n": [1.01, 0.004, 0.0025, 0.0007, 0.003, -0.001, 0.002]}
        temps, currents, deltas = [], [], []
        for temp in TEMPS:
            for current in (1e-6, 2e-6, 4e-6):
                temps.append(temp)
                currents.append(current)
                deltas.append(fit.delta_vbe(truth, temp, current))
        result = fit.fit_delta_vbe(temps, currents, deltas)
        for got, want in zip(result["n"], truth["n"]):
            self.assertAlmostEqual(got, want, places=8)

    def test_core_current_and_offset_sign(self):
        ideal = {"n": [1.0, 0, 0, 0, 0, 0, 0]}
        thermal = 1.380649e-23 / 1.602176634e-19 * 300.15
        self.assertAlmostEqual(fit.core_current(ideal, 18000, 27.0) * 1e6,
                               thermal * math.log(8) / 18000 * 1e6, places=9)
        # a positive offset (Q1 emitter above the top of R1) lowers the current
        self.assertAlmostEqual(fit.core_current(ideal, 18000, 27.0, 1e-3) * 1e6,
                               (thermal * math.log(8) - 1e-3) / 18000 * 1e6, places=9)

    def test_knee_recovers_its_parameters(self):
        truth = {"vth": 0.95, "kvt": 1.4e-3, "ispec": 4e-9, "exponent": 1.0, "n": 1.7}
        temps, gates, currents = [], [], []
        for temp in TEMPS[::3]:
            for step in range(41):
                gate = 0.7 + 0.015 * step
                temps.append(temp)
                gates.append(gate)
                currents.append(fit.knee_current(truth, temp, gate))
        result = fit.fit_knee(temps, gates, currents)
        self.assertLess(result["residual"], 1e-3)
        for temp, gate in ((-40.0, 0.8), (27.0, 1.0), (105.0, 1.3)):
            self.assertAlmostEqual(fit.knee_current(result, temp, gate) / fit.knee_current(truth, temp, gate),
                                   1.0, places=3)

    def test_knee_needs_points_above_the_floor(self):
        with self.assertRaises(fit.FitError):
            fit.fit_knee([27.0] * 20, [0.5] * 20, [1e-12] * 20)

    def test_polynomial(self):
        values = [1e-3 + 2e-5 * (t - 27) - 3e-8 * (t - 27) ** 3 for t in TEMPS]
        coefficients = fit.fit_polynomial(TEMPS, values)
        self.assertAlmostEqual(fit.polynomial(coefficients, 100.0), values[TEMPS.index(100.0)], places=12)
        with self.assertRaises(fit.FitError):
            fit.fit_polynomial([1.0, 2.0], [1.0, 2.0])


class Sweeps(unittest.TestCase):
    def test_zero_crossing_both_directions(self):
        xs = [-0.02 + 0.004 * k for k in range(11)]
        self.assertAlmostEqual(fit.zero_crossing(xs, [2e-5 * (x - 0.003) for x in xs]), 0.003, places=12)
        self.assertAlmostEqual(fit.zero_crossing(xs, [-2e-5 * (x + 0.005) for x in xs]), -0.005, places=12)

    def test_zero_crossing_none_or_two_fail(self):
        xs = [0.0, 1.0, 2.0, 3.0]
        with self.assertRaises(fit.FitError):
            fit.zero_crossing(xs, [1.0, 2.0, 3.0, 4.0])
        with self.assertRaises(fit.FitError):
            fit.zero_crossing(xs, [1.0, -1.0, 1.0, 2.0])

    def test_interpolate(self):
        self.assertAlmostEqual(fit.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 40.0], 1.5), 25.0)
        self.assertAlmostEqual(fit.interpolate([2.0, 1.0, 0.0], [40.0, 10.0, 0.0], 0.5), 5.0)
        with self.assertRaises(fit.FitError):
            fit.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)

    def test_sweep_temperatures(self):
        self.assertEqual(len(TEMPS), 30)
        self.assertEqual((TEMPS[0], TEMPS[-1]), (-40.0, 105.0))


if __name__ == "__main__":
    unittest.main()
