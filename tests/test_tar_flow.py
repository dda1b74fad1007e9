import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tar_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "tar_flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Slack(unittest.TestCase):
    def test_slow_corner_worse(self):
        slack = tar_flow.parse_slack(case("slack_slow_worse.rpt"))
        self.assertEqual(slack[("slow", "max")], 30.3965)
        self.assertEqual(slack[("fast", "min")], 0.1006)
        self.assertEqual(tar_flow.worst_slack(slack), (30.3965, 0.1006))

    def test_fast_corner_worse(self):
        # setup is worst at fast and hold at slow here, the reverse of the case above
        slack = tar_flow.parse_slack(case("slack_fast_worse.rpt"))
        self.assertEqual(tar_flow.worst_slack(slack), (-1.75, -0.042))

    def test_broken_reports_fail(self):
        for name in ("slack_no_fast_min.rpt", "slack_garbled.rpt", "slack_no_path.rpt",
                     "slack_truncated.rpt", "slack_unclocked.rpt"):
            with self.subTest(name=name), self.assertRaises(tar_flow.FlowError):
                tar_flow.parse_slack(case(name))

    def test_empty_report_fails(self):
        with self.assertRaises(tar_flow.FlowError):
            tar_flow.parse_slack("")


class Route(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(tar_flow.route_violations(case("route_clean.json"), case("drc_empty.rpt")), 0)

    def test_drc_and_antenna_add(self):
        self.assertEqual(tar_flow.route_violations(case("route_dirty.json"), case("drc_one.rpt")), 5)

    def test_uncounted_drc_report_fails(self):
        with self.assertRaises(tar_flow.FlowError):
            tar_flow.route_violations(case("route_clean.json"), case("drc_one.rpt"))

    def test_broken_metrics_fail(self):
        for name in ("route_no_drc.json", "route_truncated.json"):
            with self.subTest(name=name), self.assertRaises(tar_flow.FlowError):
                tar_flow.route_violations(case(name), "")


class Derate(unittest.TestCase):
    def test_both_sides(self):
        tar_flow.check_derate(case("final_derated.sdc"))

    def test_missing_or_wrong_derate_fails(self):
        for name in ("final_early_only.sdc", "final_wrong_late.sdc", "final_cells_only.sdc"):
            with self.subTest(name=name), self.assertRaises(tar_flow.FlowError):
                tar_flow.check_derate(case(name))


class Files(unittest.TestCase):
    def test_missing_run_fails(self):
        with self.assertRaises(tar_flow.FlowError):
            tar_flow.figures(tar_flow.Path(CASES) / "no_such_run")


if __name__ == "__main__":
    unittest.main()
