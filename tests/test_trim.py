import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mc_summary  # noqa: E402
import process_mc  # noqa: E402
import solver  # noqa: E402
import trim_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class Procedure(unittest.TestCase):
    def run_on(self, step):
        reads = []

        def reading(code):
            reads.append(code)
            return step(code)
        code, steps = trim_bench.successive_approximation(reading, 4.43)
        return code, steps, reads

    def test_linear_step_lands_on_its_code(self):
        code, _, reads = self.run_on(lambda c: 4.43 + 0.44 * (c - 3))
        self.assertEqual(code, 3)
        self.assertLessEqual(len(set(reads)), 6)

    def test_half_the_slope_lands_elsewhere(self):
        # 0.44 mV a code from -16: the target lies between -6 and -5, nearer -6
        self.assertEqual(self.run_on(lambda c: 0.44 * (c + 16))[0], -6)
        self.assertEqual(self.run_on(lambda c: 0.22 * (c + 16))[0], 4)

    def test_nearer_of_the_bracketing_codes(self):
        self.assertEqual(self.run_on(lambda c: {1: 4.0, 2: 4.40}.get(c, 0.0 if c < 1 else 9.0))[0], 2)
        self.assertEqual(self.run_on(lambda c: {1: 4.40, 2: 5.0}.get(c, 0.0 if c < 1 else 9.0))[0], 1)

    def test_ends_of_the_range(self):
        self.assertEqual(self.run_on(lambda c: 10.0 + 0.1 * (c + 16))[0], -16)
        self.assertEqual(self.run_on(lambda c: -10.0 + 0.01 * c)[0], 15)

    def test_falling_step_fails(self):
        _, steps, _ = self.run_on(lambda c: 4.43 - 0.44 * c)
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.check_monotonic(steps)

    def test_rising_step_passes(self):
        trim_bench.check_monotonic({-8: 1.0, 0: 4.0, 4: 5.0})


class Command(unittest.TestCase):
    def quiet(self, argv, environment):
        import contextlib
        import io
        from unittest import mock
        with mock.patch.dict(os.environ, environment, clear=True), \
                contextlib.redirect_stderr(io.StringIO()) as errors:
            return trim_bench.main(argv), errors.getvalue()

    def test_missing_environment_fails(self):
        status, errors = self.quiet([], {})
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_DIR is not set", errors)

    def test_unknown_source_fails(self):
        status, errors = self.quiet(["--process", "--sources", "nokit"], {})
        self.assertEqual(status, 1)
        self.assertIn("sources must be", errors)

    def test_sources_need_the_process_draw(self):
        status, errors = self.quiet(["--sources", "mos"], {})
        self.assertEqual(status, 1)
        self.assertIn("--sources needs --process", errors)


class Statistics(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "process_mc", "continuous", "models_global.spice")) as handle:
            self.global_text = handle.read()

    def test_statistics_block_is_read(self):
        variations = process_mc.read_statistics(self.global_text)
        self.assertEqual([v.name for v in variations],
                         ["sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc", "sw_nw_rs_mult", "sw_rp1",
                          "sw_sky130_fd_pr__res_high_po_rs"])
        self.assertEqual([v.dist for v in variations], ["gauss", "lnorm", "gauss", "gauss"])
        self.assertEqual([v.percent for v in variations], [False, False, True, True])

    def test_known_draws(self):
        absolute, lognormal, percent, _ = process_mc.read_statistics(self.global_text)
        self.assertAlmostEqual(absolute.apply(0.0, 1.0), 0.02)
        self.assertAlmostEqual(lognormal.apply(1.0, 1.0), math.exp(0.12))
        self.assertAlmostEqual(percent.apply(48.2, 1.0), 48.2 * 1.025)
        self.assertAlmostEqual(percent.apply(48.2, -2.0), 48.2 * 0.95)

    def test_unknown_distribution_fails(self):
        with open(os.path.join(CASES, "process_mc", "statistics_garbled.spice")) as handle:
            with self.assertRaises(process_mc.DrawError):
                process_mc.read_statistics(handle.read())

    def test_unparsed_line_fails(self):
        with open(os.path.join(CASES, "process_mc", "statistics_unparsed.spice")) as handle:
            with self.assertRaises(process_mc.DrawError):
                process_mc.read_statistics(handle.read())

    def test_missing_block_fails(self):
        with self.assertRaises(process_mc.DrawError):
            process_mc.read_statistics("* no statistics here\n.param a = 1\n")

    def test_draws_repeat_with_the_seed_and_differ_between_seeds(self):
        variations = process_mc.read_statistics(self.global_text)
        first = process_mc.draw(variations, 7, process_mc.SOURCES)
        again = process_mc.draw(variations, 7, process_mc.SOURCES)
        other = process_mc.draw(variations, 8, process_mc.SOURCES)
        self.assertEqual({k: z for k, (_, z) in first.items()}, {k: z for k, (_, z) in again.items()})
        self.assertNotEqual(first["sw_rp1"][1], other["sw_rp1"][1])

    def test_sources_pick_their_parameters(self):
        variations = process_mc.read_statistics(self.global_text)
        every = process_mc.draw(variations, 7, process_mc.SOURCES)
        resistors = process_mc.draw(variations, 7, ("resistors",))
        self.assertEqual(sorted(resistors), ["sw_rp1", "sw_sky130_fd_pr__res_high_po_rs"])
        self.assertEqual(resistors["sw_rp1"][1], every["sw_rp1"][1])
        self.assertEqual(sorted(process_mc.draw(variations, 7, ("bipolars",))), ["sw_nw_rs_mult"])
        with self.assertRaises(process_mc.DrawError):
            process_mc.draw(variations, 7, ("nokit",))

    def test_capacitances_move_only_with_every_group(self):
        self.assertTrue(process_mc.kept("sw_cap_mim_ca", process_mc.SOURCES))
        self.assertFalse(process_mc.kept("sw_cap_mim_ca", ("mos", "resistors")))
        self.assertTrue(process_mc.kept("sw_rp1", ("resistors",)))
        self.assertFalse(process_mc.kept("sw_rp1", ("mos",)))


class Rewrite(unittest.TestCase):
    def header(self, folder, files):
        lines = [".param MC_MM_SWITCH=1"] + [f".include {os.path.join(CASES, 'process_mc', 'continuous', name)}"
                                             for name in files]
        lines.append(".include /nonexistent/models_fet.spice")
        return "\n".join(lines) + "\n"

    def test_drawn_header_moves_both_sheets_and_keeps_other_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            text, values = process_mc.drawn_header(
                self.header(folder, ["parameters_fet_tt.spice", "parameters_res_nom.spice",
                                     "models_global.spice"]), folder, 3, process_mc.SOURCES)
            self.assertIn(".include /nonexistent/models_fet.spice", text)
            self.assertIn(f".include {os.path.join(folder, 'drawn_parameters_res_nom.spice')}", text)
            self.assertNotAlmostEqual(values["sw_rp1"], 48.2, places=3)
            self.assertNotAlmostEqual(values["sw_sky130_fd_pr__res_high_po_rs"], 325.0, places=2)
            self.assertAlmostEqual(values["sw_polycd"], 0.0)  # listed nowhere in the statistics case
            with open(os.path.join(folder, "drawn_parameters_res_nom.spice")) as handle:
                drawn = handle.read()
            self.assertNotIn("GAUSS", drawn.upper())
            self.assertIn(f".param sw_rp1 = {values['sw_rp1']:.8g}", drawn)

    def test_left_out_sources_lose_their_matching_constants(self):
        with tempfile.TemporaryDirectory() as folder:
            _, values = process_mc.drawn_header(
                self.header(folder, ["parameters_fet_tt.spice", "parameters_res_nom.spice",
                                     "models_global.spice"]), folder, 3, ("mos",))
            self.assertEqual(values["sw_mm_sky130_fd_pr__res_generic_po"], 0.0)
            self.assertNotIn("sw_mm_tox_hv", values)
            self.assertEqual(values["sw_mm_sky130_fd_pr__pnp_05v5_w0p68l0p68_is"], 0.0)
            self.assertNotIn("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5", values)
            self.assertAlmostEqual(values["sw_rp1"], 48.2)

    def test_expression_constants_of_left_out_sources_are_zeroed(self):
        with tempfile.TemporaryDirectory() as folder:
            _, values = process_mc.drawn_header(
                self.header(folder, ["parameters_fet_tt.spice", "parameters_res_nom.spice",
                                     "models_global.spice"]), folder, 3, ("resistors",))
            self.assertEqual(values["sw_mm_tox_hv"], 0.0)
            with open(os.path.join(folder, "drawn_models_global.spice")) as handle:
                self.assertIn("+ sw_mm_tox_hv = 0", handle.read())

    def test_header_without_models_global_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(process_mc.DrawError):
                process_mc.drawn_header(self.header(folder, ["parameters_fet_tt.spice",
                                                             "parameters_res_nom.spice"]),
                                        folder, 3, process_mc.SOURCES)

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = self.header(folder, ["models_global.spice"]) + \
                f".include {os.path.join(CASES, 'process_mc', 'continuous', 'parameters_cap_nom.spice')}\n"
            with self.assertRaises(process_mc.DrawError):
                process_mc.drawn_header(text, folder, 3, process_mc.SOURCES)

    def test_unknown_random_parameter_fails(self):
        with self.assertRaises(process_mc.DrawError):
            process_mc.rewrite_parameters(".param sw_x = 1 + AGAUSS(0,1,1)\n", {})


class Summary(unittest.TestCase):
    def folder(self, name):
        return os.path.join(CASES, "mc_summary", name)

    def test_known_statistics(self):
        samples = mc_summary.read_samples(self.folder("good"))
        self.assertEqual(sorted(samples), [1, 2, 3])
        mean, sigma, low, high = mc_summary.statistics(mc_summary.column(samples, "tc_ppm"))
        self.assertAlmostEqual(mean, 6.0)
        self.assertAlmostEqual(sigma, 2.0)
        self.assertEqual((low, high), (4.0, 8.0))
        lines = mc_summary.summary(samples)
        self.assertIn("box TC at code 0: mean 28.33, sigma 17.56, largest 45.00 ppm/C, "
                      "over 25: 2, over 40: 1 of 3", lines)
        self.assertIn("knee codes of the one-insertion flow: -3 to 2", lines)
        self.assertIn("box TC after the two-insertion flow: mean 4.00, sigma 1.00, largest 5.00 ppm/C, "
                      "over 25: 0, over 40: 0 of 3", lines)
        self.assertIn("codes of the two-insertion flow: knee -3 to 1, slope -10 to 12", lines)
        self.assertIn("dies that the one-insertion flow makes worse than at code 0: 1 of 3", lines)
        self.assertIn("dies that the two-insertion flow makes worse than at code 0: 0 of 3", lines)
        self.assertIn("dies whose check reading leaves the slope line: 1 of 3", lines)
        # 1.210, 1.220 and 1.215 V: sigma 5 mV, 3 sigma 1.23 % of 1.215 V
        self.assertIn("VREF at 27 C, two-insertion flow: mean 1.21500 V, sigma 5.00 mV, 3 sigma 1.23 %, "
                      "1.21000 to 1.22000 V", lines)

    def test_count_must_be_zero_or_one(self):
        samples = {1: {"worse1": 0.0}, 2: {"worse1": 2.0}}
        with self.assertRaises(mc_summary.SummaryError):
            mc_summary.count_line(samples, "worse1", "worse")

    def test_largest_in_either_order(self):
        self.assertEqual(mc_summary.statistics([45.0, 10.0])[3], 45.0)
        self.assertEqual(mc_summary.statistics([10.0, 45.0])[3], 45.0)

    def test_missing_sample_fails(self):
        with self.assertRaises(mc_summary.SummaryError):
            mc_summary.read_samples(self.folder("gap"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(mc_summary.SummaryError):
            mc_summary.read_samples(self.folder("garbled"))

    def test_missing_folder_fails(self):
        with self.assertRaises(mc_summary.SummaryError):
            mc_summary.read_samples(self.folder("absent"))

    def test_no_figures_fail(self):
        with self.assertRaises(mc_summary.SummaryError):
            mc_summary.summary({1: {"other": 1.0}, 2: {"other": 2.0}})


class Controls(unittest.TestCase):
    def controls(self, *args, **kwargs):
        bench = object.__new__(trim_bench.Bench)
        bench.vccd = 1.8
        return dict(line.split()[1:] for line in trim_bench.Bench.controls(bench, *args, **kwargs))

    def bits(self, levels, stem, count):
        return "".join("1" if levels[f"{stem}{bit}"] == "dc=1.8" else "0" for bit in range(count))

    def test_code_bits_and_lines(self):
        levels = self.controls(3.3, 1, "vref", 0, 1, 5, -3)
        self.assertEqual(levels.pop("vdda_src"), "dc=3.3")
        self.assertEqual({name: levels[name] for name in ("vtm", "vsr", "vsb", "vsp", "vm6", "vch")},
                         {"vtm": "dc=1.8", "vsr": "dc=1.8", "vsb": "dc=0", "vsp": "dc=0", "vm6": "dc=0",
                          "vch": "dc=1.8"})
        self.assertEqual(self.bits(levels, "vt", 5), "10100")
        self.assertEqual(self.bits(levels, "vs", 6), "101111")

    def test_selects_only_in_test_mode(self):
        levels = self.controls(3.3, 1, "vptat")
        self.assertEqual([levels[name] for name in ("vsr", "vsb", "vsp")], ["dc=0", "dc=0", "dc=1.8"])
        levels = self.controls(3.3, 1, "vbe")
        self.assertEqual([levels[name] for name in ("vsr", "vsb", "vsp")], ["dc=0", "dc=1.8", "dc=0"])
        levels = self.controls(3.3, 0, "vptat")
        self.assertEqual([levels[name] for name in ("vsr", "vsb", "vsp")], ["dc=0", "dc=0", "dc=0"])

    def test_negative_codes_in_twos_complement(self):
        for code, bits in ((-1, "11111"), (-16, "00001"), (15, "11110")):
            levels = self.controls(3.0, 0, "vref", 1, 0, code)
            self.assertEqual(self.bits(levels, "vt", 5), bits)
            self.assertEqual(levels["vm6"], "dc=1.8")
        for code, bits in ((-1, "111111"), (-32, "000001"), (31, "111110"), (1, "100000")):
            self.assertEqual(self.bits(self.controls(3.0, slope=code), "vs", 6), bits)

    def test_code_out_of_range_fails(self):
        for code in (-17, 16):
            with self.assertRaises(solver.SolverError):
                self.controls(3.3, knee=code)
        for code in (-33, 32):
            with self.assertRaises(solver.SolverError):
                self.controls(3.3, slope=code)
        with self.assertRaises(solver.SolverError):
            self.controls(3.3, 1, "nokit")


class SlopeProcedure(unittest.TestCase):
    # A die whose VREF with M6 off moves by (a + b k) mV from 25 to 85 C at slope code k,
    # and whose thermometer rises by 60 mV.
    def readings(self, hot, a=-6.0, b=0.05, offset=0.0):
        def at(code):
            return 1.2 + offset + (0.001 * (a + b * code) if hot else 0.0)
        thermo = 0.310 if hot else 0.250
        return {"bottom": at(-32), "top0": at(0), "ptat0": at(0) - thermo, "top1": at(0) + 0.002,
                "ptat1": at(0) + 0.002 - thermo}

    def test_known_code(self):
        # ratio = (a + b k) / 60; the target -0.1 asks for a + b k = -6, so k = 0 when a = -6
        code, exact = trim_bench.slope_code(self.readings(False), self.readings(True), -0.1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(exact, 0.0, places=6)
        code, _ = trim_bench.slope_code(self.readings(False, a=-5.0), self.readings(True, a=-5.0), -0.1)
        self.assertEqual(code, -20)

    def test_twice_the_code_step_halves_the_code(self):
        code, _ = trim_bench.slope_code(self.readings(False, a=-5.0, b=0.1), self.readings(True, a=-5.0, b=0.1),
                                        -0.1)
        self.assertEqual(code, -10)

    def test_offset_of_the_test_path_cancels(self):
        plain = trim_bench.slope_code(self.readings(False, a=-5.5), self.readings(True, a=-5.5), -0.1)
        shifted = trim_bench.slope_code(self.readings(False, a=-5.5, offset=0.003),
                                        self.readings(True, a=-5.5, offset=0.003), -0.1)
        self.assertEqual(plain, shifted)

    def test_thermometer_is_the_mean_of_both_phases(self):
        reading = {"top0": 1.2, "ptat0": 0.95, "top1": 1.21, "ptat1": 0.94}
        self.assertAlmostEqual(trim_bench.thermometer(reading), 0.26)

    def test_saturated_codes_keep_their_exact_value(self):
        code, exact = trim_bench.slope_code(self.readings(False, a=-9.0), self.readings(True, a=-9.0), -0.1)
        self.assertEqual(code, 31)
        self.assertGreater(exact, 31.5)
        code, exact = trim_bench.slope_code(self.readings(False, a=-2.0), self.readings(True, a=-2.0), -0.1)
        self.assertEqual(code, -32)
        self.assertLess(exact, -32.5)

    def test_falling_thermometer_fails(self):
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.slope_code(self.readings(True), self.readings(False), -0.1)

    def test_flat_ratio_fails(self):
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.slope_code(self.readings(False, b=0.0), self.readings(True, b=0.0), -0.1)

    def test_check_reading_on_the_line(self):
        readings = {"bottom": 1.2000, "top0": 1.2080}
        self.assertAlmostEqual(trim_bench.slope_line(1.2, 1.208, 16), 1.212)
        self.assertTrue(trim_bench.slope_check(readings, 16, 1.2120))
        self.assertTrue(trim_bench.slope_check(readings, 16, 1.2120 + 0.00049))
        self.assertFalse(trim_bench.slope_check(readings, 16, 1.2120 + 0.00051))
        self.assertFalse(trim_bench.slope_check(readings, 16, 1.2120 - 0.00051))
        # a falling line checks the same way
        self.assertTrue(trim_bench.slope_check({"bottom": 1.208, "top0": 1.2}, 16, 1.196))
        self.assertFalse(trim_bench.slope_check({"bottom": 1.208, "top0": 1.2}, 16, 1.2))

    def test_seed_of_the_header_is_replaced(self):
        header = "* tt\n.param MC_MM_SWITCH=1\n.option seed=3 noopiter itl2=20\n.temp 27\n"
        self.assertIn(".option seed=1003 noopiter itl2=20\n", trim_bench.reseeded(header, 1003))
        self.assertNotIn("seed=3 ", trim_bench.reseeded(header, 1003))
        for text in ("* tt\n.temp 27\n", ".option seed=1\n.option seed=2\n"):
            with self.assertRaises(trim_bench.BenchError):
                trim_bench.reseeded(text, 1001)

    def test_quantize(self):
        self.assertAlmostEqual(trim_bench.quantize(1.2345678, 1e-5), 1.23457)
        self.assertAlmostEqual(trim_bench.quantize(1.23449, 1e-4), 1.2345)
        self.assertAlmostEqual(trim_bench.quantize(-0.00004, 1e-4), 0.0)


class Sweeps(unittest.TestCase):
    def test_smooth_curve_passes(self):
        temps = [-40 + 5 * i for i in range(30)]
        solver.check_smooth(temps, [1.2 + 1e-6 * (t - 30) ** 2 / 10 for t in temps])

    def test_jump_fails_either_way(self):
        temps = [-40 + 5 * i for i in range(30)]
        for jump in (0.05, -0.05):
            values = [1.2] * 30
            values[20] += jump
            with self.assertRaises(solver.SolverError):
                solver.check_smooth(temps, values)

    def test_nodeset_of_an_operating_point(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "boot.txt")
            with open(path, "w") as handle:
                handle.write("temp-sweep vref xdut.vg vdda_src#branch m.x1#body\n-1.0e1 1.21 7.5e-1 -2e-5 0.1\n")
            self.assertEqual(solver.nodeset(path), ".nodeset v(vref)=1.21\n.nodeset v(xdut.vg)=0.75\n")

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "boot.txt")
            for text in ("vref xdut.vg\n1.21 x\n", "vref xdut.vg\n1.21\n", "vref\n1.2\n1.3\n", ""):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(solver.SolverError):
                    solver.nodeset(path)
            with self.assertRaises(solver.SolverError):
                solver.nodeset(os.path.join(folder, "absent.txt"))


if __name__ == "__main__":
    unittest.main()


class Refined(unittest.TestCase):
    GRID = [-40.0 + 5.0 * index for index in range(30)]

    def curve(self, peak, valley_slope):
        def solve(temp):
            calls.append(temp)
            return {"v(vref)": 1.2 - 1e-7 * (temp - peak) ** 2, "v(xdut.vg)": 1.4 + valley_slope * temp}
        calls = []
        return solve, calls

    def test_extremes_match_the_full_grid(self):
        for peak in (-17.0, 2.0, 33.0, 104.0):
            for slope in (-0.003, 0.003):
                solve, calls = self.curve(peak, slope)
                points, coarse = solver.refined(solve, self.GRID, [("v(vref)", max), ("v(vref)", min),
                                                                    ("v(xdut.vg)", min)])
                full = {temp: solve(temp) for temp in self.GRID}
                for column, pick in (("v(vref)", max), ("v(vref)", min), ("v(xdut.vg)", min)):
                    self.assertEqual(pick(point[column] for point in points.values()),
                                     pick(point[column] for point in full.values()))
                self.assertLessEqual(len(points), 22)
                self.assertIn(105.0, coarse)

    def test_neighbours_of_the_peak_are_solved(self):
        solve, _ = self.curve(2.0, -0.003)
        points, _ = solver.refined(solve, self.GRID, [("v(vref)", max)])
        self.assertIn(5.0, points)
        self.assertIn(-5.0, points)
