import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import mc_summary  # noqa: E402
import trim_bench  # noqa: E402
import trim_study  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "trim_study")


def die(best, step=trim_bench.STEP_TARGET_MV, bottom=-0.132, top=-0.1, tc0=10.0, tc1=6.0, step0=6.0):
    """Figures and a slope table of a die whose TC is lowest at slope code best, with the ratio
    a straight line of 0.001 a code through bottom and top."""
    figures = {"ratio_bottom": bottom, "ratio_top": top, "step2_mv": step, "tc_untrimmed_ppm": tc0,
               "tc_ppm": tc1, "step0_mv": step0}
    table = {code: abs(code - best) * 0.5 + 3.0 for code in range(-32, 32)}
    return figures, table


class Tuning(unittest.TestCase):
    def test_chosen_code_follows_the_target(self):
        figures, _ = die(0)
        self.assertEqual(trim_study.chosen_slope(figures, -0.1, 0.0), (0, 0.0))
        self.assertEqual(trim_study.chosen_slope(figures, -0.11, 0.0)[0], -10)
        # a step left over of 2 mV at 0.005 a mV moves the target by 0.01
        figures["step2_mv"] = trim_bench.STEP_TARGET_MV + 2.0
        self.assertEqual(trim_study.chosen_slope(figures, -0.11, 0.005)[0], 0)
        self.assertEqual(trim_study.chosen_slope(figures, -0.11, -0.005)[0], -20)

    def test_saturated_code_is_clamped(self):
        figures, _ = die(0)
        self.assertEqual(trim_study.chosen_slope(figures, -0.05, 0.0)[0], 31)
        self.assertEqual(trim_study.chosen_slope(figures, -0.2, 0.0)[0], -32)

    def test_flat_ratio_fails(self):
        figures, _ = die(0, bottom=-0.1)
        with self.assertRaises(mc_summary.SummaryError):
            trim_study.chosen_slope(figures, -0.1, 0.0)

    def test_shared_target_of_spread_dies(self):
        # the dies' ratios lie 0.009 apart, so their codes lie 9 apart and no target meets both
        # best codes: the best a shared target can do is 5 and 4 codes off, 5.5 ppm/C
        samples, tables = {}, {}
        for number, offset in enumerate((-0.005, 0.0, 0.004), start=1):
            figures, table = die(-10, bottom=-0.132 + offset, top=-0.1 + offset)
            samples[number], tables[number] = figures, table
        self.assertAlmostEqual(trim_study.outcome(samples, tables, -0.1, 0.0)[0], 10.5)
        target, per_step = trim_study.tune(samples, tables)
        self.assertAlmostEqual(trim_study.outcome(samples, tables, target, per_step)[0], 5.5)

    def test_change_with_the_step_left_over(self):
        # each die's best code is 10 codes a mV of step left over, so 0.01 a mV meets every die
        samples, tables = {}, {}
        for number, left in enumerate((-0.5, 0.0, 0.3, 0.8), start=1):
            figures, table = die(round(10 * left), step=trim_bench.STEP_TARGET_MV + left)
            samples[number], tables[number] = figures, table
        target, per_step = trim_study.tune(samples, tables)
        self.assertAlmostEqual(target, -0.1)
        self.assertAlmostEqual(per_step, 0.01)
        self.assertEqual(trim_study.outcome(samples, tables, target, per_step), (3.0, 3.0))

    def test_dead_band(self):
        samples = {1: die(0, tc0=4.0, tc1=6.0, step0=trim_bench.STEP_TARGET_MV + 0.2)[0],
                   2: die(0, tc0=20.0, tc1=5.0, step0=trim_bench.STEP_TARGET_MV - 1.2)[0]}
        self.assertEqual(trim_study.dead_band(samples, 0.0), (5.5, 6.0, 1))
        self.assertEqual(trim_study.dead_band(samples, 0.5), (4.5, 5.0, 0))
        self.assertEqual(trim_study.dead_band(samples, 1.5), (12.0, 20.0, 0))


class Study(unittest.TestCase):
    def folder(self, name):
        return os.path.join(CASES, name)

    # the cases' ratios put each die's best code where a target of -0.1088 points
    @mock.patch.multiple(trim_study, SLOPE_TARGET=-0.1088, SLOPE_PER_STEP_MV=0.0, STEP_TARGET_MV=6.38)
    def test_known_table(self):
        samples, seeds, tables, corner, core = trim_study.read_study(self.folder("good"), 3)
        self.assertEqual(seeds, {1: 1001, 2: 1002, 3: 1003})
        self.assertEqual((corner, core), (("tt", "3.3", "27"), "extracted"))
        self.assertEqual(tables[2][6], 3.0)
        typical = trim_study.read_typical(self.folder("typical"))
        text = trim_study.document(samples, seeds, tables, corner, core, typical, "signoff sim", "judging")
        self.assertIn("the judging dies (seeds 1001 to 1003), corner tt (3.3 V, 27 C)", text)
        self.assertIn("| 1002 | 4.00 | +1 | 6.00 | +1 | +6 | 3.80 | 6.00 | -3.00 | -60.0 | +6 | 3.00 |", text)
        self.assertIn("| two insertions | 3.33 | 0.42 | 3.80 | 0 | 0 |", text)
        self.assertIn("The one-insertion flow makes 1 of 3 dies worse than at code 0, the two-insertion flow 0.",
                      text)
        # each die's slope table is lowest at the code that the flow's constants choose
        self.assertIn("gives 3.00 ppm/C at most and 3.00 on average", text)

    def test_rows_follow_the_seeds(self):
        samples, seeds, tables, corner, core = trim_study.read_study(self.folder("good"), 3)
        typical = trim_study.read_typical(self.folder("typical"))
        text = trim_study.document(samples, seeds, tables, corner, core, typical, "signoff sim", "tuning")
        rows = [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| 100")]
        self.assertEqual(rows, ["1001", "1002", "1003"])

    def test_broken_runs_fail(self):
        for name, count in (("gap", 3), ("garbled", 2), ("failed", 2), ("shared_seed", 2), ("short_table", 2),
                            ("no_table", 2), ("absent", 1), ("good", 4)):
            with self.subTest(name=name), self.assertRaises(mc_summary.SummaryError):
                trim_study.read_study(self.folder(name), count)

    def test_failed_typical_die_fails(self):
        with self.assertRaises(mc_summary.SummaryError):
            trim_study.read_typical(self.folder("typical_failed"))

    def test_table_is_written_only_when_whole(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "dies.md")
            common = ["--typical", self.folder("typical"), "--command", "signoff sim", "--set", "judging", "--out", out]
            with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(trim_study.main([self.folder("gap"), "--samples", "3"] + common), 1)
                self.assertFalse(os.path.exists(out))
                self.assertEqual(trim_study.main([self.folder("good"), "--samples", "3"] + common), 0)
            with open(out) as handle:
                self.assertIn("# Trim flows over the Monte Carlo, per die", handle.read())


if __name__ == "__main__":
    unittest.main()
