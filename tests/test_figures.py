import math
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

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


def restart_table(taus=None, stuck=None, low=None, vdd=3.3, running=1.2, end=None):
    """Record of the restart bench: vdda ramps up to vdd by 11 us, then each case takes it to its level in
    2 us and back on a 10 us ramp. VREF runs at running, is 0.3 V from the end of each fall to the end of
    the ramp and then recovers with the case's time constant (5 us unless taus gives one), or stays at the
    case's stuck level until the next case. low replaces a case's level in the supply alone."""
    taus, stuck, low = taus or {}, stuck or {}, low or {}
    cases = sorted(figures.RESTART_CASES.items(), key=lambda item: item[1][0])
    end = end if end is not None else cases[-1][1][0] + cases[-1][1][1] + 92e-6
    times = [k * 0.1e-6 for k in range(round(end / 0.1e-6) + 1)]
    table = {"time": times, "v(vref)": [], "v(vdda)": []}
    for time in times:
        supply = vdd * min(max((time - 1e-6) / 10e-6, 0.0), 1.0)
        vref = running if time >= 11e-6 else 0.3
        for name, (start, off, level) in cases:
            if time < start:
                break
            level = low.get(name, level)
            ramp_start, ramp_end = start + 2e-6 + off, start + 12e-6 + off
            if time < start + 2e-6:
                supply = vdd + (level - vdd) * (time - start) / 2e-6
            elif time < ramp_start:
                supply = level
            elif time < ramp_end:
                supply = level + (vdd - level) * (time - ramp_start) / 10e-6
            else:
                supply = vdd
            if start + 2e-6 <= time < ramp_end:
                vref = 0.3
            elif time < ramp_end:
                pass  # VREF holds through the fall
            elif name in stuck:
                vref = stuck[name]
            else:
                vref = running - (running - 0.3) * math.exp(-(time - ramp_end) / taus.get(name, 5e-6))
        table["v(vdda)"].append(supply)
        table["v(vref)"].append(vref)
    return table


class Restart(unittest.TestCase):
    def test_exponential(self):
        # 0.9 V short at each ramp's end, within 12 mV after ln(0.9 / 0.012) * 5 us = 21.6 us
        for case, (value, settled) in figures.restart_settle_times(restart_table()).items():
            self.assertTrue(settled, case)
            self.assertAlmostEqual(value, 21.6, delta=0.15, msg=case)

    def test_slower_recovery_reads_longer(self):
        times = figures.restart_settle_times(restart_table(taus={"dip03": 10e-6}))
        self.assertAlmostEqual(times["dip03"][0], 43.2, delta=0.15)
        self.assertAlmostEqual(times["dip06"][0], 21.6, delta=0.15)

    def test_stuck_reference_reads_the_record(self):
        # the case after the stuck one starts from the stuck level and still settles against the running one
        times = figures.restart_settle_times(restart_table(stuck={"off20": 0.7}))
        self.assertEqual(times["off20"], (80.0, False))
        self.assertTrue(times["off100"][1])
        self.assertAlmostEqual(times["off100"][0], 21.6, delta=0.15)

    def test_other_supply_of_a_case_fails(self):
        for low in ({"dip03": 0.0}, {"off100": 0.3}):
            with self.assertRaises(figures.FigureError):
                figures.restart_settle_times(restart_table(low=low))

    def test_dead_running_level_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.restart_settle_times(restart_table(running=0.7))

    def test_short_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.restart_settle_times(restart_table(end=650e-6))

    def test_worst_case_in_both_orders(self):
        for slow, fast in (("off5", "off100"), ("dip06", "dip03")):
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "restart.txt", restart_table(taus={slow: 10e-6}))
                result = post(folder, "restart")
                self.assertEqual(result.returncode, 0, result.stderr)
                values = dict(line.split(" = ") for line in result.stdout.splitlines())
                self.assertAlmostEqual(float(values["settle_us"]), 43.2, delta=0.15)
                self.assertAlmostEqual(float(values[f"settle_{slow}_us"]), 43.2, delta=0.15)
                self.assertAlmostEqual(float(values[f"settle_{fast}_us"]), 21.6, delta=0.15)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = post(folder, "restart")
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("settle_us", result.stdout)
            write(folder, "restart.txt", "time v(vref) v(vdda)\n0 1.2 3.3\n1e-6 abc 3.3\n")
            self.assertNotEqual(post(folder, "restart").returncode, 0)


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

    def test_dc_gain_known(self):
        freqs = [10 ** (k / 20) for k in range(-20, 100)]
        for dc, expected in ((1000.0, 60.0), (500.0, 53.98)):
            gains = [two_pole(f, dc=dc) for f in freqs]
            self.assertAlmostEqual(figures.dc_gain_db(freqs, gains), expected, delta=0.05)

    def test_dc_gain_worst_in_both_orders(self):
        freqs = [10 ** (k / 20) for k in range(-20, 100)]
        high = figures.dc_gain_db(freqs, [two_pole(f, dc=3000.0) for f in freqs])
        low = figures.dc_gain_db(freqs, [two_pole(f, dc=30.0) for f in freqs])
        self.assertEqual(figures.worst([high, low]), low)
        self.assertEqual(figures.worst([low, high]), low)

    def test_dc_gain_of_positive_feedback_fails(self):
        freqs = [10 ** (k / 20) for k in range(-20, 100)]
        with self.assertRaises(figures.FigureError):
            figures.dc_gain_db(freqs, [-two_pole(f) for f in freqs])

    def test_dc_gain_of_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(figures.FigureError):
                figures.loop_dc_gain_db(os.path.join(folder, "loop_chop0.txt"))
            path = write(folder, "loop_chop0.txt", "frequency v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im\n"
                         "0.1 1 0 1e-6 0 x 0 1 0\n")
            with self.assertRaises(figures.FigureError):
                figures.loop_dc_gain_db(path)

    def test_dc_gain_needs_low_start(self):
        freqs = [10 ** (k / 20) for k in range(20, 100)]
        with self.assertRaises(figures.FigureError):
            figures.dc_gain_db(freqs, [two_pole(f) for f in freqs])

    def test_no_crossing_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.phase_margin_deg([1, 10], [100, 50])

    def test_opened_copy_agrees(self):
        figures.check_opened_copy(1.2155, 1.2157)

    def test_opened_copy_differs_in_both_orders(self):
        with self.assertRaises(figures.FigureError):
            figures.check_opened_copy(1.2155, 1.2175)
        with self.assertRaises(figures.FigureError):
            figures.check_opened_copy(1.2175, 1.2155)

    def test_dead_copy_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_opened_copy(0.0001, 0.0001)

    def test_operating_points_read(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(figures.read_values(write(folder, "op.txt", "1.2 1.3\n"), 2), [1.2, 1.3])
            with self.assertRaises(figures.FigureError):
                figures.read_values(write(folder, "one.txt", "1.2\n"), 2)
            with self.assertRaises(figures.FigureError):
                figures.read_values(write(folder, "bad.txt", "1.2 abc\n"), 2)
            with self.assertRaises(figures.FigureError):
                figures.read_values(os.path.join(folder, "none.txt"), 2)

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


# Frame-end clocks of the system sequence and the mode each one loads
LOADS = [(63.65e-6, "vref"), (103.65e-6, "vbe"), (143.65e-6, "vptat"), (183.65e-6, "m6off"),
         (223.65e-6, "chop"), (303.65e-6, "back"), (343.65e-6, "trim"), (383.65e-6, "untrim"),
         (423.65e-6, "trim_minus16"), (463.65e-6, "untrim_minus16"), (503.65e-6, "trim_minus1"),
         (543.65e-6, "untrim_minus1"), (583.65e-6, "slope_plus31"), (598.65e-6, "slope_back_plus31"),
         (613.65e-6, "slope_minus32"), (628.65e-6, "slope_back_minus32"), (643.65e-6, "slope_minus22"),
         (658.65e-6, "slope_back_minus22")]
SLOPE_MODES = ("slope_plus31", "slope_back_plus31", "slope_minus32", "slope_back_minus32", "slope_minus22",
               "slope_back_minus22")
# tm, sel_vref, sel_vbe, sel_vptat, m6off, chop, then trim bits 0 to 4 (+15, -16 and -1 in two's complement),
# then slope bits 0 to 5 (+31, -32 and -22)
LEVELS = {"normal": (0, 0, 0, 0, 0, 0), "vref": (1, 1, 0, 0, 0, 0), "vbe": (1, 0, 1, 0, 0, 0),
          "vptat": (1, 0, 0, 1, 0, 0), "m6off": (1, 1, 0, 0, 1, 0), "chop": (1, 1, 0, 0, 0, 1),
          "back": (0, 0, 0, 0, 0, 0), "trim": (0, 0, 0, 0, 0, 0), "untrim": (0, 0, 0, 0, 0, 0),
          "trim_minus16": (0, 0, 0, 0, 0, 0), "untrim_minus16": (0, 0, 0, 0, 0, 0),
          "trim_minus1": (0, 0, 0, 0, 0, 0), "untrim_minus1": (0, 0, 0, 0, 0, 0),
          **{mode: (0, 0, 0, 0, 0, 0) for mode in SLOPE_MODES}}
CODES = {"trim": (1, 1, 1, 1, 0), "trim_minus16": (0, 0, 0, 0, 1), "trim_minus1": (1, 1, 1, 1, 1)}
SLOPES = {"slope_plus31": (1, 1, 1, 1, 1, 0), "slope_minus32": (0, 0, 0, 0, 0, 1),
          "slope_minus22": (0, 1, 0, 1, 0, 1)}
LEVELS = {mode: levels + CODES.get(mode, (0, 0, 0, 0, 0)) + SLOPES.get(mode, (0, 0, 0, 0, 0, 0))
          for mode, levels in LEVELS.items()}
LINES = ("tm", "sel_vref", "sel_vbe", "sel_vptat", "m6off", "chop", "trim0", "trim1", "trim2", "trim3", "trim4",
         "slope0", "slope1", "slope2", "slope3", "slope4", "slope5")
CHANGE_NAMES = {"vref": "enter", "vbe": "vbe", "vptat": "vptat", "m6off": "m6off", "chop": "chop", "back": "exit",
                **{mode: mode for _, mode in LOADS[6:]}}
NORMAL_MODES = ("back", "trim", "untrim", "trim_minus16", "untrim_minus16", "trim_minus1", "untrim_minus1") + SLOPE_MODES
END = 670e-6
VDDA = 3.3
TRIM_STEP = 4.5e-3  # a step that the model could give at 27 C
SLOPE_STEP = 8.0e-3  # a step of code +31 that the model could give at 27 C
SLOPE_CODE_OF = {"slope_plus31": 31, "slope_minus32": -32, "slope_minus22": -22}
RELEASE = 303.65e-6


def mode_at(time):
    mode, since = "normal", 0.0
    for load, name in LOADS:
        if time >= load:
            mode, since = name, load
    return mode, since


def system_table(pin_in_vbe_mode=None, m6off_step=5e-3, chop_step=2e-3, stuck=None, swapped=None,
                 buffer_left_on=False, dips=None, peak=None, end=END, trim_step=TRIM_STEP, trim_left=None,
                 other_steps=(-8e-3, -0.1e-3), slope_step=SLOPE_STEP, slope_steps=None):
    """Record of the system bench. dips maps a change name to (depth, time constant) of VREF after it,
    trim_left a window at code 0 written back to what is left of the code before, other_steps gives
    the steps of codes -16 and -1, and the slope codes step by slope_step / 31 a code unless slope_steps
    gives a window's own step."""
    stuck = stuck or {}
    dips = dips or {}
    trim_left = trim_left or {}
    steps = {"trim": trim_step, "trim_minus16": other_steps[0], "trim_minus1": other_steps[1]}
    steps.update({mode: code * slope_step / 31 for mode, code in SLOPE_CODE_OF.items()})
    steps.update(slope_steps or {})
    times = [k * 0.1e-6 for k in range(round(end / 0.1e-6) + 1)]
    columns = ["v(vref)", "v(test)", "v(xdut.vbe)", "v(xdut.vptat)", "v(vdda)", "i(vpin)"]
    columns += [f"v(xdut.{line}{suffix})" for line in LINES for suffix in ("_h", "_hb")]
    table = {"time": times, **{column: [] for column in columns}}
    for time in times:
        mode, since = mode_at(time)
        vref = 1.215
        if peak is not None and time < 40e-6:
            vref = peak - abs(time - 20e-6) * (peak - 1.215) / 20e-6
        if mode == "m6off":
            vref -= m6off_step
        if mode == "chop":
            vref += chop_step
        vref += steps.get(mode, 0.0) + trim_left.get(mode, 0.0)
        if CHANGE_NAMES.get(mode) in dips:
            depth, constant = dips[CHANGE_NAMES[mode]]
            vref -= depth * math.exp(-(time - since) / constant)
        pin = {"normal": 0.0, "vref": vref, "vbe": 0.62, "vptat": 0.90, "m6off": vref, "chop": vref}.get(mode)
        if mode == "vbe" and pin_in_vbe_mode is not None:
            pin = pin_in_vbe_mode
        current = pin / 10e6 if pin is not None else 0.0
        if mode in NORMAL_MODES:
            # released: C dv/dt + v / R is zero on the 200 us decay
            pin = 1.215 * math.exp(-(time - RELEASE) / 200e-6)
            current = 0.0
            if buffer_left_on:
                pin, current = vref, vref / 10e6
        table["v(vref)"].append(vref)
        table["v(test)"].append(pin)
        table["v(xdut.vbe)"].append(0.62)
        table["v(xdut.vptat)"].append(0.90)
        table["v(vdda)"].append(VDDA)
        table["i(vpin)"].append(current)
        for line, level in zip(LINES, LEVELS[mode]):
            level = stuck.get(line, level)
            high, low = ("_hb", "_h") if line == swapped else ("_h", "_hb")
            table[f"v(xdut.{line}{high})"].append(VDDA * level)
            table[f"v(xdut.{line}{low})"].append(VDDA * (1 - level))
    return table


def write_table(folder, name, table):
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{table[n][k]:.10e}" for n in names) for k in range(len(table["time"]))]
    return write(folder, name, "\n".join(rows) + "\n")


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
        problems = figures.chop_checks(values)
        self.assertEqual(len(problems), 1)
        self.assertIn("phase 0", problems[0])

    def test_latched_phase_counts_each_reading(self):
        values = chop_values(-15e-3, 15e-3)
        values[(0, 1)] = 0.77
        values[(1, 1)] = 1.45
        problems = figures.chop_checks(values)
        self.assertEqual(len(problems), 2)
        self.assertTrue(all("phase 1" in problem for problem in problems))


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
        vref, problems = figures.system_checks(system_table(), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertAlmostEqual(vref, 1.215)
        self.assertEqual(problems, [])

    def test_missing_correction_hot(self):
        _, problems = figures.system_checks(system_table(m6off_step=0.0), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 1)

    def test_reversed_correction_hot(self):
        _, problems = figures.system_checks(system_table(m6off_step=-5e-3), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 1)

    def test_early_knee_at_room(self):
        _, problems = figures.system_checks(system_table(m6off_step=5e-3), 27.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 1)

    def test_wrong_tap(self):
        _, problems = figures.system_checks(system_table(pin_in_vbe_mode=0.90), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 1)

    def test_chop_line_stuck_low(self):
        # chop_h low and chop_hb high in the chop and dropped-frame windows
        _, problems = figures.system_checks(system_table(stuck={"chop": 0}), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 4)
        self.assertTrue(all("chop_h" in problem for problem in problems))

    def test_test_mode_stuck_high(self):
        # tm_h high and tm_hb low in the fourteen normal-mode windows
        _, problems = figures.system_checks(system_table(stuck={"tm": 1}), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 28)

    def test_swapped_complement(self):
        _, problems = figures.system_checks(system_table(swapped="m6off"), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 40)

    def test_released_pin_still_high(self):
        # 366 us after release the pin still reads about 0.2 V, but the macro drives nothing
        table = system_table()
        self.assertGreater(table["v(test)"][-1], 0.15)
        self.assertEqual(figures.system_checks(table, 105.0, TRIM_STEP, SLOPE_STEP)[1], [])

    def test_buffer_left_on(self):
        _, problems = figures.system_checks(system_table(buffer_left_on=True), 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 13)
        for problem, mode in zip(problems, NORMAL_MODES):
            self.assertIn(f"into the pin in mode {mode}", problem)

    def test_low_supply(self):
        table = system_table()
        table["v(vdda)"] = [2.0] * len(table["time"])
        _, problems = figures.system_checks(table, 105.0, TRIM_STEP, SLOPE_STEP)
        self.assertEqual(len(problems), 20)

    def test_short_record_fails(self):
        table = system_table(end=150e-6)
        with self.assertRaises(figures.FigureError):
            figures.system_checks(table, 27.0, TRIM_STEP, SLOPE_STEP)


class Trim(unittest.TestCase):
    @staticmethod
    def problems(model_step, **options):
        return figures.system_checks(system_table(**options), 105.0, model_step, SLOPE_STEP)[1]

    def test_step_as_the_model_gives(self):
        self.assertEqual(self.problems(3.065e-3, trim_step=3.065e-3), [])

    def test_step_at_both_edges_of_the_tolerance(self):
        # 0.5 mV and 15 % of 3 mV allow 0.95 mV either way
        self.assertEqual(self.problems(3e-3, trim_step=3.94e-3), [])
        self.assertEqual(self.problems(3e-3, trim_step=2.06e-3), [])
        self.assertEqual(len(self.problems(3e-3, trim_step=3.96e-3)), 1)
        self.assertEqual(len(self.problems(3e-3, trim_step=2.04e-3)), 1)

    def test_half_or_double_step_fails(self):
        for model in (3.065e-3, 11.187e-3):
            for measured in (model / 2, model * 2):
                with self.subTest(model=model, measured=measured):
                    problems = self.problems(model, trim_step=measured)
                    self.assertEqual(len(problems), 1)
                    self.assertIn("trim +15 moved VREF", problems[0])

    def test_reversed_or_missing_step_fails(self):
        self.assertEqual(len(self.problems(3.065e-3, trim_step=-3.065e-3)), 1)
        self.assertEqual(len(self.problems(3.065e-3, trim_step=0.0)), 1)

    def test_cold_step_near_zero(self):
        self.assertEqual(self.problems(0.01e-3, trim_step=0.26e-3), [])
        self.assertEqual(len(self.problems(0.01e-3, trim_step=1e-3)), 1)

    def test_code_that_stays_fails(self):
        for window, code in (("untrim", "knee code +15"), ("untrim_minus16", "knee code -16"),
                             ("untrim_minus1", "knee code -1"), ("slope_back_plus31", "slope code +31"),
                             ("slope_back_minus32", "slope code -32"), ("slope_back_minus22", "slope code -22")):
            for left in (0.3e-3, -0.3e-3):
                with self.subTest(window=window, left=left):
                    self.assertEqual(self.problems(TRIM_STEP, trim_left={window: left / 2}), [])
                    # code 0 before the slope codes is also their reference, so a slope check may fail too
                    problems = self.problems(TRIM_STEP, trim_left={window: left})
                    back = [problem for problem in problems if "back at code 0" in problem]
                    self.assertEqual(len(back), 1)
                    self.assertIn(f"back at code 0 after {code} ", back[0])
                    self.assertTrue(all(problem.startswith("slope code") for problem in problems
                                        if problem not in back))

    def test_every_code_that_stays_counts(self):
        left = {"untrim": 0.3e-3, "untrim_minus16": -0.3e-3, "untrim_minus1": 0.25e-3, "slope_back_plus31": 0.3e-3,
                "slope_back_minus32": -0.25e-3, "slope_back_minus22": 0.3e-3}
        problems = self.problems(TRIM_STEP, trim_left=left)
        self.assertEqual(len([problem for problem in problems if "back at code 0" in problem]), 6)

    def test_large_steps_of_the_other_codes_pass(self):
        # only code +15 has a model step, so -16 and -1 are judged by their return to code 0
        self.assertEqual(self.problems(TRIM_STEP, other_steps=(-40e-3, 5e-3)), [])

    def test_trim_line_stuck_low(self):
        # trim2 is set by codes +15 and -1
        problems = self.problems(TRIM_STEP, stuck={"trim2": 0})
        self.assertEqual(len(problems), 4)
        self.assertEqual(sum("mode trim_minus1" in problem for problem in problems), 2)
        self.assertTrue(all("trim2_h" in problem and "mode trim" in problem for problem in problems))

    def test_trim_line_stuck_high(self):
        # trim4_h and trim4_hb wrong in the eighteen windows where the code is not -16 or -1
        problems = self.problems(TRIM_STEP, stuck={"trim4": 1})
        self.assertEqual(len(problems), 36)
        self.assertFalse(any("mode trim_minus" in problem for problem in problems))

    def test_sign_line_stuck_low(self):
        # trim4 carries the sign, so codes -16 and -1 read as 0 and +15
        problems = self.problems(TRIM_STEP, stuck={"trim4": 0})
        self.assertEqual(len(problems), 4)
        self.assertEqual(sum("mode trim_minus16" in problem for problem in problems), 2)

    def test_model_step_of_each_corner(self):
        self.assertEqual(figures.model_trim_step("tt", 27.0, 3.3), 4.5642e-3)
        self.assertEqual(figures.model_trim_step("ss_cold", -40.0, 3.0), 0.0449e-3)
        self.assertEqual(figures.model_trim_step("ff_hot", 105.0, 3.6), 13.4297e-3)

    def test_model_step_of_other_conditions_fails(self):
        for corner, temp, vdd in (("nokit", 27.0, 3.3), ("tt", 105.0, 3.3), ("tt", 27.0, 3.6), ("ff_hot", 27.0, 3.3)):
            with self.subTest(corner=corner, temp=temp, vdd=vdd):
                with self.assertRaises(figures.FigureError):
                    figures.model_trim_step(corner, temp, vdd)
                with self.assertRaises(figures.FigureError):
                    figures.model_slope_step(corner, temp, vdd)


class Slope(unittest.TestCase):
    @staticmethod
    def problems(model_step=SLOPE_STEP, **options):
        return figures.system_checks(system_table(**options), 105.0, TRIM_STEP, model_step)[1]

    def test_steps_as_the_model_gives(self):
        self.assertEqual(self.problems(), [])
        self.assertEqual(self.problems(6.2049e-3, slope_step=6.2049e-3), [])

    def test_step_at_both_edges_of_the_tolerance(self):
        # 0.05 mV and 2 % of 8 mV allow 0.21 mV either way at code +31
        for offset, count in ((0.20e-3, 0), (-0.20e-3, 0), (0.22e-3, 1), (-0.22e-3, 1)):
            with self.subTest(offset=offset):
                problems = self.problems(slope_steps={"slope_plus31": SLOPE_STEP + offset})
                self.assertEqual(len([problem for problem in problems if "+31 moved VREF" in problem]), count)

    def test_half_double_or_reversed_step_fails(self):
        for measured in (SLOPE_STEP / 2, SLOPE_STEP * 2, -SLOPE_STEP, 0.0):
            with self.subTest(measured=measured):
                problems = self.problems(slope_step=measured)
                self.assertGreaterEqual(len(problems), 3)
                self.assertTrue(all(problem.startswith("slope code") for problem in problems))

    def test_model_step_of_each_corner(self):
        self.assertEqual(figures.model_slope_step("tt", 27.0, 3.3), 8.0029e-3)
        self.assertEqual(figures.model_slope_step("ss_cold", -40.0, 3.0), 6.2049e-3)
        self.assertEqual(figures.model_slope_step("ff_hot", 105.0, 3.6), 10.1136e-3)

    def test_crossed_bits_move_code_minus22(self):
        # 101010 reads 101100 (-20) with bits 1 and 2 crossed and 101001 (-23) with bits 0 and 1 crossed
        code = SLOPE_STEP / 31
        for crossed in (-20, -23):
            with self.subTest(crossed=crossed):
                problems = self.problems(slope_steps={"slope_minus22": crossed * code})
                self.assertEqual(len(problems), 2)
                self.assertIn("code -22 moved VREF", problems[0])
                self.assertIn("the model -5.677 mV", problems[0])
                self.assertIn("off the line through codes +31 and -32", problems[1])

    def test_line_alone_sees_a_code_off(self):
        # with the model's tolerance widened to 1 mV, -23 passes the model check but leaves the line
        code = SLOPE_STEP / 31
        with mock.patch.object(figures, "SLOPE_TOLERANCE", (1e-3, 0.0)):
            problems = self.problems(slope_steps={"slope_minus22": -23 * code})
            self.assertEqual(len(problems), 1)
            self.assertIn("-0.258 mV off the line", problems[0])
            self.assertEqual(self.problems(slope_steps={"slope_minus22": -22.3 * code}), [])

    def test_model_a_little_off_passes(self):
        self.assertEqual(self.problems(SLOPE_STEP * 1.01), [])
        self.assertEqual(self.problems(SLOPE_STEP * 0.99), [])

    def test_line_ignores_the_reading_at_code_zero(self):
        # the three codes are read against code 0 before them, which the line check leaves out
        self.assertEqual(self.problems(trim_left={"untrim_minus1": 0.12e-3}), [])

    def test_slope_line_stuck_low(self):
        # slope3 is set by codes +31 and -22
        problems = self.problems(stuck={"slope3": 0})
        self.assertEqual(len(problems), 4)
        self.assertEqual(sum("mode slope_plus31" in problem for problem in problems), 2)
        self.assertEqual(sum("mode slope_minus22" in problem for problem in problems), 2)

    def test_sign_line_stuck_high(self):
        # slope5_h and slope5_hb wrong in the eighteen windows where the code is not -32 or -22
        problems = self.problems(stuck={"slope5": 1})
        self.assertEqual(len(problems), 36)
        self.assertFalse(any("mode slope_minus" in problem for problem in problems))


class SlopeCodes(unittest.TestCase):
    def write(self, folder, values):
        for code, vref in values.items():
            with open(os.path.join(folder, f"slope_code{code}.txt"), "w") as handle:
                handle.write(f" vdda_in v(vref)\n 3.3 {vref}\n")

    def test_steps_against_code_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, {0: 1.212, 31: 1.220, -32: 1.2036, -22: 1.2062})
            steps = figures.slope_codes_response(folder)
        self.assertAlmostEqual(steps["slope_plus31"], 0.008)
        self.assertAlmostEqual(steps["slope_minus32"], -0.0084)
        self.assertAlmostEqual(steps["slope_minus22"], -0.0058)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, {0: 1.212, 31: 1.220, -32: 1.2036})
            with self.assertRaises(figures.FigureError):
                figures.slope_codes_response(folder)

    def test_garbled_or_invalid_reading_fails(self):
        for bad in ("x", "0.15"):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, {0: 1.212, 31: 1.220, -32: 1.2036, -22: bad})
                with self.assertRaises(figures.FigureError):
                    figures.slope_codes_response(folder)


class KneeCode(unittest.TestCase):
    def test_step_and_its_check(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, vref in (("slope_code0.txt", 1.212), ("knee_code15.txt", 1.2166)):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(f" vdda_in v(vref)\n 3.3 {vref}\n")
            step = figures.knee_code_response(folder)
        self.assertAlmostEqual(step, 0.0046)
        # allowed 0.5 mV and 15 % of the model's step
        self.assertEqual(figures.knee_problems(step, 0.0046), [])
        self.assertEqual(figures.knee_problems(step, 0.0037), [])
        self.assertEqual(len(figures.knee_problems(step, 0.0030)), 1)
        self.assertEqual(len(figures.knee_problems(-step, 0.0046)), 1)

    def test_missing_reading_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(figures.FigureError):
                figures.knee_code_response(folder)


class CodeBits(unittest.TestCase):
    def test_twos_complement(self):
        self.assertEqual(figures.code_bits(15, 5), (1, 1, 1, 1, 0))
        self.assertEqual(figures.code_bits(-16, 5), (0, 0, 0, 0, 1))
        self.assertEqual(figures.code_bits(-22, 6), (0, 1, 0, 1, 0, 1))
        self.assertEqual(figures.code_bits(31, 6), (1, 1, 1, 1, 1, 0))

    def test_code_outside_the_width_fails(self):
        for code, width in ((16, 5), (-17, 5), (32, 6), (-33, 6)):
            with self.subTest(code=code):
                with self.assertRaises(figures.FigureError):
                    figures.code_bits(code, width)


class Transients(unittest.TestCase):
    @staticmethod
    def figures_of(table):
        values, problems = figures.mode_transients(table)
        return dict(values), problems

    def test_known_dip(self):
        # 1.215 - 0.2 exp(-t / 2 us) is within 1 % after 2 us ln(0.2 / 0.01215) = 5.60 us;
        # the first sample falls 0.05 us after the change
        values, problems = self.figures_of(system_table(dips={"enter": (0.2, 2e-6)}))
        self.assertAlmostEqual(values["low_enter_v"], 1.215 - 0.2 * math.exp(-0.025), delta=1e-4)
        self.assertAlmostEqual(values["settle_enter_us"], 5.60, delta=0.15)
        self.assertEqual(values["settle_vbe_us"], 0.0)
        self.assertAlmostEqual(values["low_vbe_v"], 1.215)
        self.assertEqual(problems, [])

    def test_overshoot(self):
        values, _ = self.figures_of(system_table(dips={"exit": (-0.2, 2e-6)}))
        self.assertAlmostEqual(values["low_exit_v"], 1.215)
        self.assertAlmostEqual(values["settle_exit_us"], 5.60, delta=0.15)
        self.assertEqual(values["settle_enter_us"], 0.0)

    def test_settle_band_is_around_the_new_level(self):
        # m6off lowers VREF by 15 mV at once; that alone is no settling
        values, _ = self.figures_of(system_table(m6off_step=15e-3))
        self.assertAlmostEqual(values["low_m6off_v"], 1.200)
        self.assertEqual(values["settle_m6off_us"], 0.0)

    def test_worst_settle_in_both_orders(self):
        first, _ = self.figures_of(system_table(dips={"vbe": (0.2, 1e-6), "chop": (0.2, 3e-6)}))
        second, _ = self.figures_of(system_table(dips={"vbe": (0.2, 3e-6), "chop": (0.2, 1e-6)}))
        self.assertAlmostEqual(first["settle_max_us"], 8.41, delta=0.15)
        self.assertAlmostEqual(second["settle_max_us"], 8.41, delta=0.15)
        self.assertAlmostEqual(first["settle_vbe_us"], 2.80, delta=0.15)
        self.assertAlmostEqual(second["settle_chop_us"], 2.80, delta=0.15)

    def test_start_up_peak(self):
        values, _ = self.figures_of(system_table(peak=1.33))
        self.assertAlmostEqual(values["vref_peak_v"], 1.33, delta=1e-6)

    def test_no_recovery(self):
        # outside both bands at the end of the window
        _, problems = self.figures_of(system_table(dips={"vptat": (0.5, 30e-6)}))
        self.assertEqual(len(problems), 2)
        self.assertTrue(all("after vptat" in problem for problem in problems))
        self.assertIn("1%", problems[0])
        self.assertIn("0.1 mV", problems[1])

    def test_short_record_fails(self):
        for end in (320e-6, 660e-6):
            with self.subTest(end=end):
                with self.assertRaises(figures.FigureError):
                    figures.mode_transients(system_table(end=end))


class FineSettling(unittest.TestCase):
    @staticmethod
    def figures_of(table):
        values, problems = figures.mode_transients(table)
        return dict(values), problems

    def test_known_dip(self):
        # 1.215 - 0.2 exp(-t / 2 us) is within 0.1 mV after 2 us ln(0.2 / 0.1e-3) = 15.20 us, within 1 %
        # after 5.60 us; a band of 0.1 mV relative to VREF would give 14.81 us, and 0.1 % 10.20 us
        values, problems = self.figures_of(system_table(dips={"enter": (0.2, 2e-6)}))
        self.assertAlmostEqual(values["settle_fine_enter_us"], 15.20, delta=0.15)
        self.assertAlmostEqual(values["settle_enter_us"], 5.60, delta=0.15)
        self.assertAlmostEqual(values["settle_fine_max_us"], 15.20, delta=0.15)
        self.assertEqual(values["settle_fine_vbe_us"], 0.0)
        self.assertEqual(problems, [])

    def test_time_constant_scales_the_wait(self):
        # 1.5 us ln(2000) = 11.40 us, and twice the time constant gives twice the wait
        for constant, wait in ((1.5e-6, 11.40), (3e-6, 22.80)):
            with self.subTest(constant=constant):
                values, problems = self.figures_of(system_table(dips={"trim_minus16": (0.2, constant)}))
                self.assertAlmostEqual(values["settle_fine_trim_minus16_us"], wait, delta=0.15)
                self.assertEqual(problems, [])

    def test_overshoot_around_the_new_level(self):
        # code -16 lowers VREF by 8 mV at once, then an overshoot of 50 mV decays with 1.5 us:
        # 1.5 us ln(500) = 9.32 us
        values, problems = self.figures_of(system_table(dips={"trim_minus16": (-50e-3, 1.5e-6)}))
        self.assertAlmostEqual(values["settle_fine_trim_minus16_us"], 9.32, delta=0.15)
        self.assertAlmostEqual(values["high_trim_minus16_v"], 1.207 + 50e-3 * math.exp(-0.05 / 1.5), delta=1e-5)
        self.assertAlmostEqual(values["low_trim_minus16_v"], 1.207, delta=1e-6)
        self.assertEqual(problems, [])

    def test_a_step_alone_needs_no_wait(self):
        values, _ = self.figures_of(system_table(trim_step=15e-3))
        self.assertEqual(values["settle_fine_trim_us"], 0.0)
        self.assertEqual(values["settle_fine_untrim_us"], 0.0)
        self.assertEqual(values["settle_fine_max_us"], 0.0)

    def test_worst_in_both_orders(self):
        first, _ = self.figures_of(system_table(dips={"untrim": (0.1, 1e-6), "trim_minus1": (0.1, 3e-6)}))
        second, _ = self.figures_of(system_table(dips={"untrim": (0.1, 3e-6), "trim_minus1": (0.1, 1e-6)}))
        # 3 us ln(1000) = 20.72 us and 1 us ln(1000) = 6.91 us
        self.assertAlmostEqual(first["settle_fine_max_us"], 20.72, delta=0.15)
        self.assertAlmostEqual(second["settle_fine_max_us"], 20.72, delta=0.15)
        self.assertAlmostEqual(first["settle_fine_untrim_us"], 6.91, delta=0.15)
        self.assertAlmostEqual(second["settle_fine_trim_minus1_us"], 6.91, delta=0.15)

    def test_slow_tail_within_one_percent_is_reported(self):
        # 5 mV decaying with 15 us is inside 1 % at once, but still 0.15 mV from the window's last
        # 2 us in the last 5 us
        values, problems = self.figures_of(system_table(dips={"untrim_minus1": (5e-3, 15e-6)}))
        self.assertEqual(values["settle_untrim_minus1_us"], 0.0)
        self.assertEqual(len(problems), 1)
        self.assertIn("0.1 mV", problems[0])
        self.assertIn("after untrim_minus1", problems[0])

    def test_creeping_level_is_reported(self):
        table = system_table()
        table["v(vref)"] = [v + (40.0 * (t - 503.65e-6) if 503.65e-6 <= t < 540e-6 else 0.0)
                            for t, v in zip(table["time"], table["v(vref)"])]
        _, problems = self.figures_of(table)
        self.assertEqual(len(problems), 1)
        self.assertIn("0.1 mV for the last 5 us after trim_minus1", problems[0])


class Extremes(unittest.TestCase):
    @staticmethod
    def window(values):
        times = [10e-6 + k * 0.1e-6 for k in range(len(values))]
        return {"time": times, "v(vref)": values}

    def test_dip_then_peak_and_peak_then_dip(self):
        level = [1.215] * 200
        dip_first = level[:10] + [1.150, 1.290] + level[12:]
        peak_first = level[:10] + [1.290, 1.150] + level[12:]
        for values in (dip_first, peak_first):
            with self.subTest(first=values[10]):
                result, late = figures.recovery(self.window(values), 10e-6, 30e-6)
                self.assertAlmostEqual(result["low"], 1.150)
                self.assertAlmostEqual(result["high"], 1.290)
                self.assertAlmostEqual(result["settle_fine"], 1.1e-6, delta=1e-9)
                self.assertEqual(late, [])

    def test_end_outside_both_bands(self):
        values = [1.215] * 199 + [1.300]
        _, late = figures.recovery(self.window(values), 10e-6, 30e-6)
        self.assertEqual(late, ["settle", "settle_fine"])

    def test_empty_window_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.recovery(self.window([1.215] * 200), 40e-6, 50e-6)


def post(folder, bench, **conditions):
    environment = dict(os.environ, SIGNOFF_DIR=folder, **conditions)
    return subprocess.run([sys.executable, SCRIPT, bench], capture_output=True, text=True, env=environment)


TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
TC_ROWS = ("temp-sweep v(vref) v(xdut.vg) v(xdut.xea.out) v(vdda)\n-40 1.2 0.9 1.7 3.3\n32.5 1.2029 0.8 1.4 3.3\n"
           "105 1.2 0.7 1.5 3.0\n")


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
            self.assertAlmostEqual(float(values["amp_out_min_v"]), 1.4)
            self.assertAlmostEqual(float(values["amp_top_v"]), 1.5)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", TC_ROWS)
            result = post(folder, "tc")
            self.assertNotEqual(result.returncode, 0)

    def test_tc_with_m6_on_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", TC_ROWS)
            result = post(folder, "tc_on")
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(values["tc_ppm"]), 2.9e-3 / 1.20145 / 145 * 1e6, delta=0.05)
            self.assertNotIn("tc_m6off_ppm", values)
            os.remove(os.path.join(folder, "tc_m6on.txt"))
            self.assertNotEqual(post(folder, "tc_on").returncode, 0)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tc_m6on.txt", "temp-sweep v(vref) v(xdut.vg) v(xdut.xea.out) v(vdda)\n-40 1.2 0.9 1.7 3.3\n105 abc 0.7 1.5 3.3\n")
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

    def test_system_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "system.txt", system_table(m6off_step=0.5e-3, dips={"enter": (0.2, 2e-6)}))
            result = post(folder, "system", **TT)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(values["vref_v"]), 1.215, delta=1e-5)
            self.assertEqual(float(values["failures"]), 0)
            self.assertAlmostEqual(float(values["settle_enter_us"]), 5.60, delta=0.15)
            self.assertAlmostEqual(float(values["settle_fine_enter_us"]), 15.20, delta=0.15)
            self.assertAlmostEqual(float(values["settle_fine_max_us"]), 15.20, delta=0.15)
            for change in ("trim", "untrim", "trim_minus16", "untrim_minus16", "trim_minus1", "untrim_minus1"):
                for figure in ("low", "high"):
                    self.assertIn(f"{figure}_{change}_v", values)
                self.assertIn(f"settle_fine_{change}_us", values)
            self.assertAlmostEqual(float(values["low_trim_minus16_v"]), 1.207, delta=1e-6)
            self.assertAlmostEqual(float(values["trim_step_mv"]), 4.5, delta=1e-6)
            self.assertAlmostEqual(float(values["trim_model_step_mv"]), 4.5642, delta=1e-6)
            for change in ("slope_plus31", "slope_back_plus31", "slope_minus32", "slope_back_minus32", "slope_minus22",
                           "slope_back_minus22"):
                for figure in ("low", "high"):
                    self.assertIn(f"{figure}_{change}_v", values)
                self.assertIn(f"settle_{change}_us", values)
                self.assertIn(f"settle_fine_{change}_us", values)
            self.assertAlmostEqual(float(values["slope_plus31_mv"]), 8.0, delta=1e-6)
            self.assertAlmostEqual(float(values["slope_minus32_mv"]), -8.0 * 32 / 31, delta=1e-5)
            self.assertAlmostEqual(float(values["slope_minus22_mv"]), -8.0 * 22 / 31, delta=1e-5)
            self.assertAlmostEqual(float(values["slope_model_step_mv"]), 8.0029, delta=1e-6)
            self.assertAlmostEqual(float(values["low_slope_minus32_v"]), 1.215 - 8e-3 * 32 / 31, delta=1e-5)

    def test_system_trim_judged_at_the_corner(self):
        # a 4.5 mV step is the model's at 27 C, and a third of it at 105 C
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "system.txt", system_table(m6off_step=5e-3,
                                                           slope_step=figures.SLOPE_MODEL_STEP["ff_hot"][2]))
            result = post(folder, "system", SIGNOFF_CORNER="ff_hot", SIGNOFF_TEMP="105", SIGNOFF_VDD="3.6")
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            self.assertEqual(float(values["failures"]), 1)
            self.assertIn("trim +15", result.stdout)

    def test_system_without_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "system.txt", system_table())
            for missing in TT:
                with self.subTest(missing=missing):
                    conditions = {name: value for name, value in TT.items() if name != missing}
                    environment = {name: value for name, value in os.environ.items() if name != missing}
                    with mock.patch.dict(os.environ, environment, clear=True):
                        result = post(folder, "system", **conditions)
                    self.assertNotEqual(result.returncode, 0)
                    self.assertEqual(result.stdout, "")

    def test_system_unsettled_counts_as_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "system.txt", system_table(m6off_step=0.5e-3, dips={"trim_minus16": (5e-3, 15e-6)}))
            result = post(folder, "system", **TT)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
            self.assertEqual(float(values["failures"]), 1)
            self.assertIn("0.1 mV for the last 5 us after trim_minus16", result.stdout)

    def test_system_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = post(folder, "system", **TT)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_system_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "system.txt", system_table(end=660e-6))
            result = post(folder, "system", **TT)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_system_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table = system_table()
            del table["i(vpin)"]
            write_table(folder, "system.txt", table)
            result = post(folder, "system", **TT)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_system_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "system.txt", system_table())
            with open(path) as handle:
                lines = handle.readlines()
            lines[500] = lines[500].replace("e-", "x-", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
            self.assertNotEqual(post(folder, "system", **TT).returncode, 0)

    def test_mismatch_two_phases(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "op_vref.txt", "1.2\n")
            write(folder, "op_vref_chop1.txt", "1.23\n")
            result = post(folder, "mismatch")
            self.assertEqual(result.returncode, 0, result.stderr)
            values = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(values["vref_v"]), 1.2)
            self.assertAlmostEqual(float(values["vref_mean_v"]), 1.215)

    def test_mismatch_missing_phase_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "op_vref.txt", "1.2\n")
            result = post(folder, "mismatch")
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_mismatch_garbled_phase_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "op_vref.txt", "1.2\n")
            write(folder, "op_vref_chop1.txt", "1.2x\n")
            self.assertNotEqual(post(folder, "mismatch").returncode, 0)

    def test_unknown_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(post(folder, "nokit").returncode, 0)


if __name__ == "__main__":
    unittest.main()
