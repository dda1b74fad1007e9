import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import model_bench as bench  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def core(name):
    return bench.Core(bench.read_subckt(read(name), "bgr_core"))


def names(devices):
    return [device.name for device in devices]


class DeviceFinder(unittest.TestCase):
    def test_finds_the_core_devices(self):
        found = core("core_small.spice")
        self.assertEqual((found.m1.name, found.m2.name, found.m3.name), ("xm1", "xm2", "xm3"))
        self.assertEqual((found.qe1, found.rb, found.qe2), ("qe1", "rb", "qe2"))
        self.assertEqual([device.name for device in found.r1], ["xr1_1", "xr1_2"])
        self.assertEqual([device.name for device in found.r3], ["xr3_1", "xr3_2"])
        self.assertEqual(names(found.r4_out), [f"xr4c_{unit}" for unit in range(1, 33)])
        self.assertEqual(names(found.r4_core), [f"xr4a_{unit}" for unit in range(1, 33)])
        self.assertEqual(names(found.r4_out_switches), ["xtsc1", "xtsc2", "xtsc4", "xtsc8", "xtsc16"])
        self.assertEqual(names(found.r4_core_switches), ["xtsa1", "xtsa2", "xtsa4", "xtsa8", "xtsa16"])
        self.assertEqual(found.r4_unit.name, "xr4c_32")
        self.assertEqual(names(found.m6), ["xm6"])
        self.assertEqual(sorted(device.name for device in found.m6_switches), ["xm6clamp", "xm6sw"])
        self.assertEqual(sorted(device.name for device in found.chopper), ["xsa1", "xsa2", "xsb1", "xsb2"])

    def test_continuation_and_comment_are_read(self):
        found = core("core_small.spice")
        switch = [device for device in found.m6_switches if device.name == "xm6sw"][0]
        self.assertIn("ps=8.58", switch.params)
        clamp = [device for device in found.m6_switches if device.name == "xm6clamp"][0]
        self.assertEqual(clamp.params, ["w=1", "l=0.5"])

    def test_placed_line_renames_internal_nodes(self):
        found = core("core_small.spice")
        line = found.m1.place({"vg": "vg", "qe1": "d1"}, "m1")
        self.assertEqual(line, "xm1_m1 d1 vg m1_s1 m1_s1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4")

    def test_missing_device_fails(self):
        with self.assertRaises(bench.BenchError):
            core("core_no_m6.spice")

    def test_m3_found_by_its_source_whatever_its_drain(self):
        text = read("core_small.spice").replace("xm3 vref vg", "xm3 top vg").replace("xr2_1 vref", "xr2_1 top")
        found = bench.Core(bench.read_subckt(text, "bgr_core"))
        self.assertEqual((found.m1.name, found.m2.name, found.m3.name), ("xm1", "xm2", "xm3"))
        self.assertEqual(found.m3.nodes[0], "top")

    def test_m3_without_m6_on_its_source_fails(self):
        text = read("core_small.spice").replace("xm6 vptat s3", "xm6 vptat s1")
        with self.assertRaisesRegex(bench.BenchError, "for M3"):
            bench.Core(bench.read_subckt(text, "bgr_core"))

    def test_units_at_code_zero(self):
        # 32 units less the 1, 2, 4 and 8-unit segments that their switches bypass at code 0
        self.assertEqual(core("core_small.spice").r4_code_zero, 17)

    def test_code_zero_levels(self):
        self.assertEqual(bench.Core.code_zero({"vss": "0", "vdda": "vdda"}),
                         {"trim0": "0", "trim1": "0", "trim2": "0", "trim3": "0", "trim4b": "vdda"})

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_subckt(".subckt other a b\n.ends other\n", "bgr_core")


class DrawnCore(unittest.TestCase):
    def setUp(self):
        self.text = read("core_drawn.spice")

    def edited(self, old, new):
        self.assertIn(old, self.text)
        return bench.Core(bench.read_subckt(self.text.replace(old, new), "bgr_core"))

    def test_finds_the_devices_by_connection(self):
        found = core("core_drawn.spice")
        self.assertEqual((found.m1.name, found.m2.name, found.m3.name), ("x17", "x35", "x5"))
        self.assertEqual((found.qe1, found.rb, found.qe2, found.q_unit.name), ("qe1", "rb", "qe2", "x24"))
        self.assertEqual(names(found.r1), ["x29", "x10", "x39"])
        self.assertEqual(names(found.r3), ["x14", "x44", "x34"])
        self.assertEqual(names(found.m6), ["x27", "x46"])
        self.assertEqual(sorted(names(found.m6_switches)), ["x16", "x38"])
        self.assertEqual(sorted(names(found.chopper)), ["x22", "x31", "x41", "x9"])

    def test_r4_copies_are_chains_of_units(self):
        found = core("core_drawn.spice")
        self.assertEqual(names(found.r4_core), [f"x{number}" for number in range(47, 79)])
        self.assertEqual(names(found.r4_out), [f"x{number}" for number in range(121, 153)])
        self.assertTrue(all(device.params == ["w=1", "l=107.53"] for device in found.r4_out))

    def test_trim_switches_found_by_span(self):
        found = core("core_drawn.spice")
        self.assertEqual(names(found.r4_core_switches), ["x83", "x82", "x81", "x80", "x79"])
        self.assertEqual(names(found.r4_out_switches), ["x158", "x157", "x156", "x155", "x153"])
        self.assertEqual(names(found.r4_out_switches[3].parts), ["x155", "x154"])
        self.assertEqual([device.nodes[1] for device in found.r4_out_switches],
                         ["trim0", "trim1", "trim2", "trim3", "trim4b"])

    def test_switch_over_the_wrong_span_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "spans 5 units, expected 4"):
            self.edited("X156 x3_n28 trim2 x3_n24", "X156 x3_n29 trim2 x3_n24")

    def test_switch_on_the_wrong_gate_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "switch x156 on gate m6off"):
            self.edited("X156 x3_n28 trim2 x3_n24", "X156 x3_n28 m6off x3_n24")

    def test_swapped_gates_fail(self):
        text = self.text.replace("X156 x3_n28 trim2", "X156 x3_n28 trim1")
        text = text.replace("X157 x3_n28 trim1", "X157 x3_n28 trim2")
        with self.assertRaisesRegex(bench.BenchError, "x15[67] on trim[12] spans [24] units, expected [24]"):
            bench.Core(bench.read_subckt(text, "bgr_core"))

    def test_missing_switch_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "no trim switch on trim0"):
            self.edited("X158 x3_n31 trim0 x3_n30 vdda", "* X158 x3_n31 trim0 x3_n30 vdda")

    def test_switch_off_the_chain_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "x156 leaves the chain"):
            self.edited("X156 x3_n28 trim2 x3_n24", "X156 x3_n28 trim2 vref")

    def test_unequal_units_fail(self):
        with self.assertRaisesRegex(bench.BenchError, "units of the chain differ"):
            self.edited("X60 x1_n13 x1_n14 sky130_fd_pr__res_generic_po w=1 l=107.53",
                        "X60 x1_n13 x1_n14 sky130_fd_pr__res_generic_po w=1 l=100")

    def test_quad_pair_grouped_by_drain(self):
        found = core("core_drawn.spice")
        self.assertEqual(sorted(names(found.pair_sides["dp"][0].parts)), ["x3", "x36"])
        self.assertEqual(sorted(names(found.pair_sides["dn"][0].parts)), ["x0", "x13"])
        self.assertEqual(sorted(name for device in found.pair for name in names(device.parts)),
                         ["x0", "x13", "x3", "x36"])
        self.assertEqual({device.nodes[1] for device in found.pair_sides["dp"]}, {"ga"})

    def test_dummies_and_capacitors_are_left_out(self):
        found = core("core_drawn.spice")
        self.assertNotIn("x7", names(found.instances))
        self.assertNotIn("x18", names(found.instances))
        self.assertNotIn("x30", names(found.instances))
        self.assertFalse([device for device in found.instances if device.name.startswith("c")])

    def test_uneven_pair_fails(self):
        with self.assertRaises(bench.BenchError):
            self.edited("X7 tail tail tail tail", "X7 dn gb tail tail")

    def test_side_with_two_gates_fails(self):
        with self.assertRaises(bench.BenchError):
            self.edited("X36 dp ga tail tail", "X36 dp gc tail tail")

    def test_pair_into_a_third_drain_fails(self):
        with self.assertRaises(bench.BenchError):
            self.edited("X7 tail tail tail tail", "X7 dx ga tail tail")

    def test_pair_with_one_gate_fails(self):
        text = self.text.replace("dn gb tail tail", "dn ga tail tail")
        with self.assertRaises(bench.BenchError):
            bench.Core(bench.read_subckt(text, "bgr_core"))

    def test_m6_stack_named_either_way(self):
        found = self.edited("X46 m6n s3 m6s vdda", "X46 m6s s3 m6n vdda")
        self.assertEqual(names(found.m6), ["x27", "x46"])
        self.assertEqual(found.m6[-1].nodes[:3], ["m6n", "s3", "m6s"])

    def test_broken_r4_chain_fails(self):
        with self.assertRaises(bench.BenchError):
            self.edited("X60 x1_n13 x1_n14", "X60 x1_n13 x1_n19")


class Fingers(unittest.TestCase):
    LINES = ["xf1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2",
             "xf2 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2",
             "xf3 d2 g s b sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2",
             "xq1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40",
             "xq2 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40"]

    def merged(self):
        text = ".subckt cell\n" + "\n".join(self.LINES) + "\n.ends cell\n"
        return bench.merge_fingers(bench.read_subckt(text, "cell"))

    def test_parallel_fingers_become_one_device(self):
        merged = self.merged()
        self.assertEqual(len(merged), 4)
        self.assertEqual(names(merged[0].parts), ["xf1", "xf2"])
        self.assertEqual(bench.width(merged[0]), 30.0)
        self.assertEqual(bench.width(merged[1]), 15.0)

    def test_fingers_place_every_part(self):
        line = self.merged()[0].place({"d": "x", "g": "y", "s": "z", "b": "z"}, "m1")
        self.assertEqual(line.splitlines(), ["xf1_m1 x y z z sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2",
                                             "xf2_m1 x y z z sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2"])

    def test_parallel_bipolars_stay_units(self):
        self.assertEqual(names(self.merged()[2:]), ["xq1", "xq2"])

    def test_fingers_named_either_way_merge(self):
        text = ".subckt cell\n" + "\n".join(["xa qe1 vg s1 s1 pfet w=15 l=2", "xb s1 vg qe1 s1 pfet w=15 l=2"]) \
            + "\n.ends cell\n"
        merged = bench.merge_fingers(bench.read_subckt(text, "cell"))
        self.assertEqual(len(merged), 1)
        self.assertEqual([part.nodes for part in merged[0].parts], [["qe1", "vg", "s1", "s1"]] * 2)

    def test_orientation_needs_an_end_of_the_channel(self):
        device = bench.Instance("xm", ["a", "g", "b", "w"], "pfet", ["w=1"])
        self.assertEqual(bench.oriented(device, "b").nodes, ["b", "g", "a", "w"])
        self.assertIs(bench.oriented(device, "a"), device)
        with self.assertRaises(bench.BenchError):
            bench.oriented(device, "g")

    def test_width_needs_a_number(self):
        with self.assertRaises(bench.BenchError):
            bench.width(bench.Instance("xf", ["d", "g", "s", "b"], "pfet", ["w=wide"]))
        with self.assertRaises(bench.BenchError):
            bench.width(bench.Instance("xf", ["d", "g", "s", "b"], "pfet", ["l=2"]))


class ProjectCore(unittest.TestCase):
    def test_schematic_of_the_core_is_read(self):
        with open(os.path.join(ROOT, "cells", "bgr_core.spice")) as handle:
            found = bench.Core(bench.read_subckt(handle.read(), "bgr_core"))
        self.assertEqual((found.m1.name, found.m2.name, found.m3.name), ("xm1", "xm2", "xm3"))
        self.assertEqual(found.m3.nodes[0], "top")
        self.assertEqual((len(found.r1), len(found.r3)), (3, 14))
        self.assertEqual(names(found.r4_out), [f"xr4c_{unit}" for unit in range(1, 78)])
        self.assertEqual(names(found.r4_out_switches), ["xtsc1", "xtsc2", "xtsc4", "xtsc8", "xtsc16"])
        self.assertEqual(found.r4_code_zero, 62)
        self.assertEqual((names(found.pair_sides["dp"][0].parts), names(found.pair_sides["dn"][0].parts)),
                         (["xma1", "xma2"], ["xmb1", "xmb2"]))
        self.assertEqual(names(found.m6), ["xm6a", "xm6b"])


class TapString(unittest.TestCase):
    # R3 of 84k rising 500 ppm/K, R2 at code 0 of 84k and its step of 84 Ohm (0.10 %) with the same TC,
    # at 3 uA through both
    R3 = {"ohm": 84000.0, "tc1": 5e-4, "tc2": 0.0}

    def drops(self, r2=84000.0, step=84.0, middle=0.0, codes=bench.SLOPE_CODES):
        result = {}
        for code in codes:
            upper, lower = [], []
            for temp in bench.SLOPE_TEMPS:
                scale = 1 + 5e-4 * (temp - 27.0)
                upper.append(3e-6 * (r2 + (code * step if code else middle)) * scale)
                lower.append(3e-6 * self.R3["ohm"] * scale)
            result[code] = (upper, lower)
        return result

    def test_known_string_and_step(self):
        r2, step, departure = bench.tap_string(bench.SLOPE_TEMPS, self.drops(), self.R3)
        self.assertAlmostEqual(r2["ohm"], 84000.0, places=6)
        self.assertAlmostEqual(r2["tc1"], 5e-4, places=12)
        self.assertAlmostEqual(step["ohm"], 84.0, places=6)
        self.assertAlmostEqual(step["tc1"], 5e-4, places=12)
        self.assertAlmostEqual(departure, 0.0, places=9)

    def test_code_zero_off_the_line(self):
        _, _, departure = bench.tap_string(bench.SLOPE_TEMPS, self.drops(middle=0.2 * 84.0), self.R3)
        self.assertAlmostEqual(departure, 0.2, places=9)
        with self.assertRaisesRegex(bench.BenchError, "0.50 steps off the line"):
            bench.tap_string(bench.SLOPE_TEMPS, self.drops(middle=-0.5 * 84.0), self.R3)

    def test_reversed_or_missing_step_fails(self):
        for step in (-84.0, 0.0):
            with self.subTest(step=step):
                with self.assertRaisesRegex(bench.BenchError, "does not raise R2"):
                    bench.tap_string(bench.SLOPE_TEMPS, self.drops(step=step), self.R3)

    def test_step_of_the_wrong_size_fails(self):
        for step in (84.0 / 4, 84.0 * 4):
            with self.subTest(step=step):
                with self.assertRaisesRegex(bench.BenchError, "of R2, expected"):
                    bench.tap_string(bench.SLOPE_TEMPS, self.drops(step=step), self.R3)

    def test_missing_code_or_point_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "codes"):
            bench.tap_string(bench.SLOPE_TEMPS, self.drops(codes=(-32, 31)), self.R3)
        drops = self.drops()
        drops[31] = (drops[31][0][:2], drops[31][1])
        with self.assertRaisesRegex(bench.BenchError, "points"):
            bench.tap_string(bench.SLOPE_TEMPS, drops, self.R3)

    def test_inverted_drop_fails(self):
        drops = self.drops()
        drops[0] = ([-value for value in drops[0][0]], drops[0][1])
        with self.assertRaisesRegex(bench.BenchError, "under"):
            bench.tap_string(bench.SLOPE_TEMPS, drops, self.R3)


class StepAt(unittest.TestCase):
    def test_step_between_sweep_points(self):
        temps = [20.0, 25.0, 30.0]
        self.assertAlmostEqual(bench.step_at(temps, [1.0, 1.0, 1.0], [1.001, 1.002, 1.004], 27.0), 0.0028,
                               places=12)

    def test_step_outside_the_sweep_fails(self):
        with self.assertRaises(bench.fit.FitError):
            bench.step_at([25.0, 30.0], [1.0, 1.0], [1.001, 1.002], 105.0)


class SwitchShare(unittest.TestCase):
    # 62 units of 5490 Ohm and four switches of 360 Ohm
    UNIT, UNITS = 5490.0, 62

    def test_four_switches_on(self):
        share = bench.switch_share(self.UNITS * self.UNIT + 4 * 360.0, self.UNIT, self.UNITS)
        self.assertAlmostEqual(share, 1440.0 / (62 * 5490.0), places=12)

    def test_segment_left_in_or_out_fails(self):
        for r4 in (63 * self.UNIT + 3 * 360.0, 61 * self.UNIT + 5 * 360.0, 46 * self.UNIT + 5 * 360.0,
                   self.UNITS * self.UNIT):
            with self.subTest(r4=r4):
                with self.assertRaises(bench.BenchError):
                    bench.switch_share(r4, self.UNIT, self.UNITS)


class SupplyCheck(unittest.TestCase):
    def test_drop_on_the_series_resistor_passes(self):
        bench.check_supply([3.2999, 3.2985, 3.2960], 3.3, "sweep")

    def test_wrong_supply_fails(self):
        for values in ([3.2999, 3.294], [3.306, 3.3], [3.0] * 3):
            with self.subTest(values=values):
                with self.assertRaisesRegex(bench.BenchError, "not 3.3 V"):
                    bench.check_supply(values, 3.3, "sweep")

    def test_no_reading_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.check_supply([], 3.3, "sweep")


def solver_table(temps, extra, value):
    """A sweep as scripts/solver.py returns it, with every tap given by value(column, temp)."""
    table = {"temp-sweep": list(temps)}
    table.update({name: [value(name, temp) for temp in temps] for name in bench.MACRO_COLUMNS})
    table["extra"] = {temp: {name: value(name, temp) for name in bench.MACRO_COLUMNS} for temp in extra}
    return table


class TapsAt(unittest.TestCase):
    def setUp(self):
        self.table = solver_table([-40.0, -35.0, 105.0], [32.5], lambda name, temp: temp + len(name))

    def test_main_and_extra_points(self):
        taps = bench.taps_at(self.table, [105.0, 32.5, -40.0])
        self.assertEqual(taps["v(vref)"], [112.0, 39.5, -33.0])
        self.assertEqual(taps["v(xdut.vbe)"], [116.0, 43.5, -29.0])

    def test_missing_temperature_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "30 C"):
            bench.taps_at(self.table, [-40.0, 30.0])

    def test_off_grid(self):
        self.assertEqual(bench.off_grid(bench.SLOPE_TEMPS, bench.TEMPS), [32.5])
        self.assertEqual(bench.off_grid([-40.0, 105.0], bench.TEMPS), [])


class MacroSweeps(unittest.TestCase):
    """The bench's sweeps of the macro, with scripts/solver.py replaced by a known circuit."""

    @staticmethod
    def vref(supply, m6off, slope, temp):
        return 1.2 + 1e-3 * supply + 1e-2 * m6off + 1e-4 * slope + 1e-6 * temp

    def run_sweeps(self, vdda_error=0.0):
        calls = []

        def sweep(circuit, vdd, vccd, columns, m6off=0, knee=0, slope=0, temps=(), extra=()):
            calls.append({"vdd": vdd, "vccd": vccd, "m6off": m6off, "knee": knee, "slope": slope,
                          "temps": list(temps), "extra": list(extra)})
            self.assertEqual(columns, bench.MACRO_COLUMNS)
            taps = {"v(vref)": 0.0, "v(xdut.vptat)": -0.4, "v(xdut.vbe)": -0.6}

            def value(name, temp):
                if name == "v(vdda)":
                    return vdd - 1e-4 + (vdda_error if vdd == 3.6 else 0.0)
                return self.vref(vdd, m6off, slope, temp) + taps[name]
            return solver_table(temps, extra, value)

        runner = bench.Bench.__new__(bench.Bench)
        runner.vdd, runner.vccd, runner.supplies = 3.3, 1.8, [3.3, 3.0, 3.6]
        runner.log = io.StringIO()
        with mock.patch.object(bench.solver, "sweep", sweep):
            return runner.macro_sweeps(None), calls

    def test_each_sweep_lands_in_its_place(self):
        result, _ = self.run_sweeps()
        for supply in (3.3, 3.0, 3.6):
            self.assertEqual(result["on"][supply], [self.vref(supply, 0, 0, temp) for temp in bench.TEMPS])
        self.assertEqual(result["off"], [self.vref(3.3, 1, 0, temp) for temp in bench.TEMPS])
        for code in bench.SLOPE_CODES:
            self.assertEqual(result["slope"][code]["v(vref)"],
                             [self.vref(3.3, 1, code, temp) for temp in bench.SLOPE_TEMPS])
            self.assertEqual(result["slope"][code]["v(xdut.vptat)"],
                             [self.vref(3.3, 1, code, temp) - 0.4 for temp in bench.SLOPE_TEMPS])

    def test_sweeps_asked_for(self):
        _, calls = self.run_sweeps()
        asked = [(call["vdd"], call["m6off"], call["knee"], call["slope"], len(call["temps"]), call["extra"])
                 for call in calls]
        self.assertEqual(asked, [(3.3, 0, 0, 0, 30, []), (3.3, 1, 0, 0, 30, [32.5]),
                                 (3.3, 1, 0, -32, 0, bench.SLOPE_TEMPS), (3.3, 1, 0, 31, 0, bench.SLOPE_TEMPS),
                                 (3.0, 0, 0, 0, 30, []), (3.6, 0, 0, 0, 30, [])])
        self.assertTrue(all(call["vccd"] == 1.8 for call in calls))

    def test_supply_that_did_not_move_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "3.6 V"):
            self.run_sweeps(vdda_error=-0.3)


class Command(unittest.TestCase):
    def run_main(self, environment, argv=()):
        stdout, stderr = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=True), \
                redirect_stdout(stdout), redirect_stderr(stderr):
            code = bench.main(list(argv))
        return code, stdout.getvalue(), stderr.getvalue()

    def test_missing_environment_fails_without_figure(self):
        code, out, err = self.run_main({"PATH": os.environ.get("PATH", "")})
        self.assertEqual(code, 1)
        self.assertNotIn("error_mv", out)
        self.assertIn("SIGNOFF_HEADER", err)

    def test_missing_netlist_fails_without_figure(self):
        environment = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_HEADER": "/nonexistent/header.spice",
                       "SIGNOFF_NETLIST": "/nonexistent/cells.spice", "SIGNOFF_DIR": CASES,
                       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}
        code, out, _ = self.run_main(environment)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_garbled_supply_fails(self):
        for name in ("SIGNOFF_VDD", "SIGNOFF_VCCD"):
            with self.subTest(name=name):
                environment = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                               "SIGNOFF_DIR": CASES, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
                               "SIGNOFF_VCCD": "1.8", "SIGNOFF_TEMP": "27"}
                environment[name] += "V"
                code, out, err = self.run_main(environment)
                self.assertEqual(code, 1)
                self.assertEqual(out, "")
                self.assertIn("not a number", err)

    def test_missing_header_fails_without_figure(self):
        environment = {"PATH": os.environ.get("PATH", ""), "SIGNOFF_HEADER": "/nonexistent/header.spice",
                       "SIGNOFF_NETLIST": os.path.join(CASES, "core_small.spice"), "SIGNOFF_DIR": CASES,
                       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_VCCD": "1.8", "SIGNOFF_TEMP": "27"}
        code, out, err = self.run_main(environment)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("header.spice", err)

    def test_unknown_option_fails(self):
        with self.assertRaises(SystemExit):
            with redirect_stderr(io.StringIO()):
                bench.main(["--development"])


class OpenedSubckt(unittest.TestCase):
    def test_inner_node_becomes_last_port(self):
        text = bench.opened_subckt(read("ea_follower.spice"), "bgr_ea", "out")
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt bgr_ea_open vdda vss tail dp dn vg out")
        self.assertEqual(lines[-1], ".ends bgr_ea_open")
        self.assertIn("xsbo cb chopb out vss sky130_fd_pr__nfet_g5v0d10v5  w=1 l=0.5", lines)
        self.assertIn("xmf vdda out vg vg sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1", lines)
        self.assertEqual(len(lines), 5)

    def test_node_that_is_absent_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.opened_subckt(read("ea_follower.spice"), "bgr_ea", "ao")

    def test_port_already_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.opened_subckt(read("ea_follower.spice"), "bgr_ea", "vg")

    def test_missing_subckt_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.opened_subckt(read("ea_follower.spice"), "bgr_buf", "out")


def amplifier_sweep(offset=1e-3, slope=-2.6e-5):
    difs = [-0.008 + 0.004 * k for k in range(5)]
    return {"v-sweep": difs, "i(vout)": [slope * (dif - offset) for dif in difs],
            "v(vg)": [1.2 + 0.5 * dif for dif in difs]}


class AmplifierBalance(unittest.TestCase):
    def test_known_offset_and_gate(self):
        for offset in (1e-3, -3.1e-3):
            found, gate = bench.amplifier_balance(amplifier_sweep(offset))
            self.assertAlmostEqual(found, offset, places=9)
            self.assertAlmostEqual(gate, 1.2 + 0.5 * offset, places=9)

    def test_sign_of_the_transfer_does_not_matter(self):
        found, _ = bench.amplifier_balance(amplifier_sweep(2e-3, slope=2.6e-5))
        self.assertAlmostEqual(found, 2e-3, places=9)

    def test_no_balance_in_the_window_fails(self):
        with self.assertRaises(bench.fit.FitError):
            bench.amplifier_balance(amplifier_sweep(0.05))

    def test_a_second_crossing_fails(self):
        sweep = amplifier_sweep(1e-3)
        sweep["i(vout)"][-1] = 5.2e-6
        with self.assertRaises(bench.fit.FitError):
            bench.amplifier_balance(sweep)


class SourceSpan(unittest.TestCase):
    """The fine window of the sources sweep, from a coarse sweep of a falling current."""
    GATES = [0.3 + 0.1 * k for k in range(28)]

    def currents(self, knee=1.5):
        # 1 uA at the knee, an e-fold each 40 mV
        return [1e-6 * 2.718281828 ** ((knee - gate) / 0.04) for gate in self.GATES]

    def test_brackets_the_targets(self):
        low, high = bench.source_span(self.GATES, self.currents(), [0.7e-6, 1.4e-6], 0.3, 0.01, "t")
        self.assertAlmostEqual(low, 1.4, places=9)   # 1.4 uA at 1.487 V
        self.assertAlmostEqual(high, 1.6, places=9)  # 0.7 uA at 1.514 V

    def test_follows_the_knee(self):
        low, high = bench.source_span(self.GATES, self.currents(knee=2.05), [0.7e-6, 1.4e-6], 0.3, 0.01, "t")
        self.assertAlmostEqual(low, 2.0, places=9)
        self.assertAlmostEqual(high, 2.1, places=9)

    def test_on_the_fine_grid(self):
        gates = [0.3 + 0.1 * k + 1e-13 for k in range(28)]
        low, high = bench.source_span(gates, self.currents(), [0.7e-6, 1.4e-6], 0.3, 0.01, "t")
        self.assertAlmostEqual((low - 0.3) / 0.01, round((low - 0.3) / 0.01), places=9)
        self.assertAlmostEqual((high - 0.3) / 0.01, round((high - 0.3) / 0.01), places=9)

    def test_target_order_does_not_matter(self):
        first = bench.source_span(self.GATES, self.currents(), [0.7e-6, 1.4e-6], 0.3, 0.01, "t")
        second = bench.source_span(self.GATES, self.currents(), [1.4e-6, 0.7e-6], 0.3, 0.01, "t")
        self.assertEqual(first, second)

    def test_rising_current_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.source_span(self.GATES, list(reversed(self.currents())), [0.7e-6, 1.4e-6], 0.3, 0.01, "t")

    def test_target_out_of_reach_takes_the_end(self):
        low, high = bench.source_span(self.GATES, self.currents(), [1e-30, 1.4e-6], 0.3, 0.01, "t")
        self.assertAlmostEqual(low, 1.4, places=9)
        self.assertAlmostEqual(high, 3.0, places=9)
        low, high = bench.source_span(self.GATES, self.currents(), [0.7e-6, 1e30], 0.3, 0.01, "t")
        self.assertAlmostEqual(low, 0.3, places=9)
        self.assertAlmostEqual(high, 1.6, places=9)

    def test_no_current_in_the_window_fails(self):
        # every coarse point lies above the largest target and below the smallest at once
        with self.assertRaises(bench.BenchError):
            bench.source_span(self.GATES, [1e-6] * len(self.GATES), [1e-6, 1e-6], 0.3, 0.01, "t")

    def test_garbled_sweep_fails(self):
        currents = self.currents()
        currents[5] = float("nan")
        for gates, values in ((self.GATES, currents), (self.GATES[:-1], self.currents()), ([0.3], [1e-6]),
                              (list(reversed(self.GATES)), self.currents())):
            with self.assertRaises(bench.BenchError):
                bench.source_span(gates, values, [0.7e-6, 1.4e-6], 0.3, 0.01, "t")


if __name__ == "__main__":
    unittest.main()
