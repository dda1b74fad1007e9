import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import testpath_figures  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "testpath_figures.py")
CASES = os.path.join(HERE, "cases", "testpath")


def two_pole(freq, dc=3000.0, poles=(300.0, 4e6)):
    s = 1j * freq
    return dc / ((1 + s / poles[0]) * (1 + s / poles[1]))


def two_pole_pm(dc=3000.0, poles=(300.0, 4e6)):
    # crossover from a fine search, then the phase there
    fine = [10 ** (k / 5000) for k in range(0, 45000)]
    cross = next(f for f in fine if abs(two_pole(f, dc, poles)) <= 1)
    return 180 + math.degrees(-math.atan(cross / poles[0]) - math.atan(cross / poles[1]))


def write_closed_loop(folder, name, loop):
    freqs = [10 * 10 ** (k / 40) for k in range(0, 321)]
    lines = [" frequency         h_re              h_im             "]
    for freq in freqs:
        gain = loop(freq)
        closed = gain / (1 + gain)
        lines.append(f" {freq:.10e} {closed.real:.10e} {closed.imag:.10e} ")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_point(folder, name, columns, values):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(["vdda_in"] + columns) + "\n")
        handle.write(" ".join(f"{value:.10e}" for value in [3.3] + values) + "\n")


def run_script(folder, bench):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT, bench], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


class BufferRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fill(self, loops=None, pin_offset=0.0):
        loops = loops or {}
        for level in testpath_figures.BUFFER_LEVELS:
            for deg in testpath_figures.BUFFER_TEMPS:
                tap = float(level)
                write_point(self.folder, f"op_{level}_{deg}.txt", ["v(tap)", "v(test)"], [tap, tap - 0.8e-3 + pin_offset])
                write_closed_loop(self.folder, f"h_{level}_{deg}.txt", loops.get((level, deg), two_pole))

    def test_known_margin(self):
        self.fill()
        code, figures = run_script(self.folder, "buffer")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pm_deg"], two_pole_pm(), delta=0.5)

    def test_worst_in_both_orders(self):
        # the second pole at 1 MHz leaves less margin than the one at 4 MHz
        def low(freq):
            return two_pole(freq, poles=(300.0, 1e6))
        expected = two_pole_pm(poles=(300.0, 1e6))
        self.assertLess(expected, two_pole_pm() - 10)
        for case in (("0.45", "-40"), ("1.28", "105")):
            self.fill({case: low})
            code, figures = run_script(self.folder, "buffer")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.5)

    def test_positive_feedback_fails(self):
        self.fill({("1.28", "27"): lambda freq: -two_pole(freq)})
        code, figures = run_script(self.folder, "buffer")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_dead_buffer_fails(self):
        self.fill(pin_offset=-0.3)
        code, figures = run_script(self.folder, "buffer")
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)

    def test_garbled_table_fails(self):
        self.fill()
        shutil.copy(os.path.join(CASES, "h_garbled.txt"), os.path.join(self.folder, "h_0.45_105.txt"))
        code, figures = run_script(self.folder, "buffer")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_run_fails(self):
        self.fill()
        os.remove(os.path.join(self.folder, "h_1.28_-40.txt"))
        code, figures = run_script(self.folder, "buffer")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


class ClosedLoop(unittest.TestCase):
    def test_inverse_of_unity_feedback(self):
        for gain in (1000.0, 3 - 4j, -0.5j):
            self.assertAlmostEqual(abs(testpath_figures.loop_from_closed(gain / (1 + gain)) - gain), 0, places=9)

    def test_unity_fails(self):
        with self.assertRaises(testpath_figures.FigureError):
            testpath_figures.loop_from_closed(1 + 0j)


COLUMNS = ["v(test)", "v(vref)", "v(xdut.vbe)", "v(xdut.vptat)"]
NODES = {"vref": 1.215, "vbe": 0.62, "vptat": 0.90}


class TestPathRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fill(self, errors_mv, nodes=None, temps=testpath_figures.TESTPATH_TEMPS):
        # errors_mv: select -> error, or (select, deg) -> error
        nodes = dict(NODES, **(nodes or {}))
        for select in ("vref", "vbe", "vptat"):
            for deg in temps:
                error = errors_mv.get((select, deg), errors_mv.get(select))
                if error is None:
                    continue
                pin = nodes[select] + error * 1e-3
                write_point(self.folder, f"tp_{select}_{deg}.txt", COLUMNS, [pin, nodes["vref"], nodes["vbe"], nodes["vptat"]])

    def test_known_errors(self):
        self.fill({"vref": -0.8, "vbe": -0.3, "vptat": 0.5})
        code, figures = run_script(self.folder, "testpath")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["error_mv"], 0.8, places=4)
        self.assertAlmostEqual(figures["error_vbe_m40c_mv"], -0.3, places=4)

    def test_worst_in_both_orders(self):
        for big in (("vref", "-40"), ("vptat", "105")):
            errors = {"vref": 0.2, "vbe": -0.1, "vptat": 0.3, big: -2.5}
            self.fill(errors)
            code, figures = run_script(self.folder, "testpath")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["error_mv"], 2.5, places=4)

    def test_dead_core_fails(self):
        self.fill({"vref": 0.0, "vbe": 0.0, "vptat": 0.0}, nodes={"vref": 0.02, "vbe": 0.01, "vptat": 0.015})
        code, figures = run_script(self.folder, "testpath")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_tap_out_of_range_fails(self):
        self.fill({"vref": 0.1, "vbe": 0.1, "vptat": 0.1}, nodes={"vptat": 1.35})
        code, figures = run_script(self.folder, "testpath")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_column_fails(self):
        self.fill({"vref": 0.1, "vbe": 0.1, "vptat": 0.1})
        shutil.copy(os.path.join(CASES, "tp_vbe_no_test.txt"), os.path.join(self.folder, "tp_vbe_27.txt"))
        code, figures = run_script(self.folder, "testpath")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_temperature_fails(self):
        self.fill({"vref": 0.1, "vbe": 0.1, "vptat": 0.1}, temps=("-40", "27"))
        code, figures = run_script(self.folder, "testpath")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
