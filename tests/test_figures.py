import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "figures.py")


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class BoxTc(unittest.TestCase):
    def test_parabola(self):
        # 1.2 V +- 1.45 mV over 145 C gives (2.9e-3 / 1.2) / 145 = 16.67 ppm/C
        temps = [-40 + 5 * k for k in range(30)]
        vref = [1.2 + 1.45e-3 * (1 - 2 * ((t - 32.5) / 72.5) ** 2) for t in temps]
        self.assertAlmostEqual(figures.box_tc_ppm(temps, vref), 2.9e-3 / 1.2 / 145 * 1e6, delta=0.2)

    def test_short_sweep_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.box_tc_ppm([0, 50, 100], [1.2, 1.2, 1.2])

    def test_dead_core_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.box_tc_ppm([-40, 105], [0.01, 0.02])


class Settling(unittest.TestCase):
    def setUp(self):
        self.times = [k * 1e-6 for k in range(200)]

    def test_exponential(self):
        # 1.2 (1 - exp(-(t - 11 us) / 5 us)) stays within 1 % after ln(100) * 5 us = 23.0 us
        vref = [0 if t < 11e-6 else 1.2 * (1 - math.exp(-(t - 11e-6) / 5e-6)) for t in self.times]
        self.assertAlmostEqual(figures.settle_us(self.times, vref, 1.2, 11e-6), 23.0, delta=1.01)

    def test_flat_wrong_value_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.settle_us(self.times, [0.4] * 200, 1.2, 11e-6)

    def test_creeping_end_fails(self):
        vref = [1.10 + 0.0003 * k for k in range(200)]
        with self.assertRaises(figures.FigureError):
            figures.settle_us(self.times, vref, 1.2, 11e-6)

    def test_short_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.settle_us(self.times[:20], [1.2] * 20, 1.2, 11e-6)


class Psrr(unittest.TestCase):
    def test_worst_in_both_orders(self):
        freqs = [0.1, 1, 10, 100, 1000]
        gains = [1e-3, 1e-3, 3e-3, 1e-3, 1e-3]
        self.assertAlmostEqual(figures.psrr_db(freqs, gains, [0] * 5), -20 * math.log10(3e-3), places=6)
        self.assertAlmostEqual(figures.psrr_db(freqs[::-1], gains[::-1], [0] * 5), -20 * math.log10(3e-3), places=6)

    def test_band_outside_ignored(self):
        self.assertAlmostEqual(figures.psrr_db([0.1, 1000, 1e5], [1e-3, 1e-3, 0.5], [0, 0, 0]), 60, places=6)

    def test_short_band_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.psrr_db([1, 1000], [1e-3, 1e-3], [0, 0])


def two_pole(freq, dc=1000.0, poles=(100.0, 1e6)):
    s = 1j * freq
    return dc / ((1 + s / poles[0]) * (1 + s / poles[1]))


def tian_runs(gain, load=2.0, source=0.5):
    # Driver: Thevenin voltage -amp v_x behind R_o at node a; probe source from x (+) to a (-);
    # load R_l and the current injection at x. The loop gain at the break is amp R_l / (R_l + R_o).
    amp = gain * (load + source) / load

    def solve(v_probe, i_inj):
        # v_x - v_a = v_probe; i_ax = (-amp v_x - v_a) / R_o; i_ax + i_inj = v_x / R_l
        a11, a12, b1 = -1.0, 1.0, v_probe
        a21, a22, b2 = -1 / source, -amp / source - 1 / load, -i_inj
        det = a11 * a22 - a12 * a21
        v_a = (b1 * a22 - a12 * b2) / det
        v_x = (a11 * b2 - b1 * a21) / det
        # ngspice's current through the probe flows from its + node x to a
        return v_x, -(-amp * v_x - v_a) / source

    v1, i1 = solve(1.0, 0.0)
    v2, i2 = solve(0.0, 1.0)
    return v1, i1, v2, i2


class Loop(unittest.TestCase):
    def test_tian_matches_known_gain(self):
        for freq in (1.0, 1e3, 1e5):
            expected = two_pole(freq)
            measured = figures.tian_loop_gain(*tian_runs(expected))
            self.assertAlmostEqual(abs(measured - expected) / abs(expected), 0, places=6)

    def test_phase_margin_two_pole(self):
        freqs = [10 ** (k / 50) for k in range(0, 400)]
        gains = [two_pole(f) for f in freqs]
        # crossover where |T| = 1: numeric reference from a fine search
        fine = [10 ** (k / 5000) for k in range(0, 40000)]
        cross = next(f for f in fine if abs(two_pole(f)) <= 1)
        expected = 180 + math.degrees(-math.atan(cross / 100) - math.atan(cross / 1e6))
        self.assertAlmostEqual(figures.phase_margin_deg(freqs, gains), expected, delta=0.5)

    def test_positive_feedback_fails(self):
        freqs = [10 ** (k / 50) for k in range(0, 400)]
        with self.assertRaises(figures.FigureError):
            figures.phase_margin_deg(freqs, [-two_pole(f) for f in freqs])

    def test_no_crossing_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.phase_margin_deg([1, 10], [100, 50])

    def test_worst_in_both_orders(self):
        self.assertEqual(figures.worst([70.0, 55.0]), 55.0)
        self.assertEqual(figures.worst([55.0, 70.0]), 55.0)


class Noise(unittest.TestCase):
    def test_flicker_interpolation(self):
        # 1/sqrt(f) density, 100 nV at 10 Hz: 10 nV at 1 kHz
        freqs = [10 * 10 ** (k / 7) for k in range(20)]
        density = [1e-7 * math.sqrt(10 / f) for f in freqs]
        self.assertAlmostEqual(figures.density_at(freqs, density, 1e3), 1e-8, delta=1e-11)

    def test_negative_density_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.density_at([100, 1e4], [1e-8, -1e-9], 1e3)

    def test_short_sweep_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.density_at([10, 100], [1e-8, 1e-8], 1e3)


def system_table(pin_in_vbe_mode=None, m6off_step=5e-3, chop_step=2e-3):
    times = [k * 0.5e-6 for k in range(681)]
    table = {"time": times, "v(vref)": [], "v(test)": [], "v(xdut.vbe)": [], "v(xdut.vptat)": []}
    for time in times:
        vref = 1.215
        if 182e-6 < time <= 222e-6:
            vref -= m6off_step
        if 222e-6 < time <= 302e-6:
            vref += chop_step
        mode = "off"
        if 62e-6 < time <= 102e-6 or 182e-6 < time <= 302e-6:
            mode = "vref"
        elif 102e-6 < time <= 142e-6:
            mode = "vbe"
        elif 142e-6 < time <= 182e-6:
            mode = "vptat"
        pin = {"off": 0.0, "vref": vref, "vbe": 0.62, "vptat": 0.90}[mode]
        if mode == "vbe" and pin_in_vbe_mode is not None:
            pin = pin_in_vbe_mode
        table["v(vref)"].append(vref)
        table["v(test)"].append(pin)
        table["v(xdut.vbe)"].append(0.62)
        table["v(xdut.vptat)"].append(0.90)
    return table


def chop_values(shift0, shift1, base=1.215, systematic=1e-3):
    return {(0, 0): base, (0, 1): base + systematic, (1, 0): base + shift0, (1, 1): base + systematic + shift1}


class Chop(unittest.TestCase):
    def test_working_chopper(self):
        self.assertEqual(figures.chop_checks(chop_values(-15e-3, 15e-3)), [])

    def test_dead_chopper(self):
        self.assertEqual(len(figures.chop_checks(chop_values(-15e-3, -15e-3))), 2)

    def test_reversed_sign(self):
        self.assertEqual(len(figures.chop_checks(chop_values(15e-3, -15e-3))), 2)

    def test_half_swap(self):
        self.assertEqual(len(figures.chop_checks(chop_values(-15e-3, 5e-3))), 1)

    def test_dead_reference_fails(self):
        values = chop_values(-15e-3, 15e-3)
        values[(0, 0)] = 0.03
        with self.assertRaises(figures.FigureError):
            figures.chop_checks(values)


class VccdOff(unittest.TestCase):
    def table(self, vref, pin):
        times = [k * 1e-6 for k in range(131)]
        return {"time": times, "v(vref)": [vref] * 131, "v(test)": [pin] * 131}

    def test_normal_levels(self):
        self.assertEqual(figures.vccd_off_checks(self.table(1.215, 0.0), 1.215), [])

    def test_test_mode_without_vccd(self):
        self.assertEqual(len(figures.vccd_off_checks(self.table(1.215, 1.2), 1.215)), 1)

    def test_dead_reference(self):
        self.assertEqual(len(figures.vccd_off_checks(self.table(0.2, 0.0), 1.215)), 1)


class System(unittest.TestCase):
    def test_good_sequence_hot(self):
        vref, problems = figures.system_checks(system_table(), 105.0)
        self.assertAlmostEqual(vref, 1.215)
        self.assertEqual(problems, [])

    def test_missing_correction_hot(self):
        _, problems = figures.system_checks(system_table(m6off_step=0.0), 105.0)
        self.assertEqual(len(problems), 1)

    def test_reversed_correction_hot(self):
        _, problems = figures.system_checks(system_table(m6off_step=-5e-3), 105.0)
        self.assertEqual(len(problems), 1)

    def test_early_knee_at_room(self):
        _, problems = figures.system_checks(system_table(m6off_step=5e-3), 27.0)
        self.assertEqual(len(problems), 1)

    def test_wrong_tap(self):
        _, problems = figures.system_checks(system_table(pin_in_vbe_mode=0.90), 105.0)
        self.assertEqual(len(problems), 1)

    def test_short_record_fails(self):
        table = system_table()
        for column in table:
            table[column] = table[column][:300]
        with self.assertRaises(figures.FigureError):
            figures.system_checks(table, 27.0)


def post(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT, bench], capture_output=True, text=True, env=environment)


TC_ROWS = "temp-sweep v(vref) v(xdut.vg)\n-40 1.2 0.9\n32.5 1.2029 0.8\n105 1.2 0.7\n"


class Posts(unittest.TestCase):
    def test_tc(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", TC_ROWS)
            write(folder, "tc_m6off.txt", "temp-sweep v(vref)\n-40 1.2\n32.5 1.2058\n105 1.2\n")
            result = post(folder, "tc")
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(values["tc_ppm"]), 2.9e-3 / 1.20145 / 145 * 1e6, delta=0.05)
            self.assertAlmostEqual(float(values["tc_m6off_ppm"]), 5.8e-3 / 1.2029 / 145 * 1e6, delta=0.05)
            self.assertAlmostEqual(float(values["vg_min_v"]), 0.7)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", TC_ROWS)
            result = post(folder, "tc")
            self.assertNotEqual(result.returncode, 0)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", "temp-sweep v(vref) v(xdut.vg)\n-40 1.2 0.9\n105 abc 0.7\n")
            write(folder, "tc_m6off.txt", TC_ROWS)
            result = post(folder, "tc")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("tc_ppm", result.stdout)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", "temp-sweep v(vbe)\n-40 1.2\n105 1.2\n")
            write(folder, "tc_m6off.txt", TC_ROWS)
            self.assertNotEqual(post(folder, "tc").returncode, 0)

    def test_dead_reference_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "op_vref.txt", "0.02\n")
            result = post(folder, "mismatch")
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_idd_known_current(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = "".join(f"{300e-6 + k * 10e-6} {-20e-6 if k % 2 else -22e-6} 1.2\n" for k in range(11))
            write(folder, "idd.txt", "time i(vdda_src) v(vref)\n" + rows)
            result = post(folder, "idd")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(float(result.stdout.split("=")[1]), 21.0, delta=0.15)

    def test_idd_dead_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = "".join(f"{300e-6 + k * 10e-6} -1e-6 0.05\n" for k in range(11))
            write(folder, "idd.txt", "time i(vdda_src) v(vref)\n" + rows)
            self.assertNotEqual(post(folder, "idd").returncode, 0)

    def test_unknown_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(post(folder, "nokit").returncode, 0)


if __name__ == "__main__":
    unittest.main()
