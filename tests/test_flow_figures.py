# ---------------------------------------------------------------------------
# test_flow_figures.py  tests of the flow report reader
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import figures  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def run(corner_report, drc_report):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, corner_report),
                           os.path.join(CASES, drc_report)],
                          capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    def test_known_report(self):
        values = figures.figures(case("flow_corners_known.rpt"), case("flow_drc_known.rpt"))
        self.assertAlmostEqual(values["setup_slack_ns"], 6.0153, places=6)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.2529, places=6)
        self.assertEqual(values["route_violations"], 3)
        self.assertAlmostEqual(values["power_uw"], 39.819, places=6)
        self.assertAlmostEqual(values["clock_insertion_ns"], 1.0109, places=6)

    def test_worse_corner_both_orders(self):
        # The known case has slow worse on setup and fast worse on hold, the
        # swapped case the other way round, with a negative setup slack.
        known = figures.figures(case("flow_corners_known.rpt"), "")
        swapped = figures.figures(case("flow_corners_swapped.rpt"), "")
        self.assertAlmostEqual(known["setup_slack_ns"], 6.0153, places=6)
        self.assertAlmostEqual(swapped["setup_slack_ns"], -0.3125, places=6)
        self.assertAlmostEqual(known["hold_slack_ns"], 0.2529, places=6)
        self.assertAlmostEqual(swapped["hold_slack_ns"], 0.1185, places=6)

    def test_clean_route(self):
        self.assertEqual(figures.route_violations(case("flow_drc_clean.rpt")), 0)

    def test_script_prints_figures(self):
        result = run("flow_corners_known.rpt", "flow_drc_clean.rpt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_ns = 6.0153",
            "hold_slack_ns = 0.2529",
            "route_violations = 0",
            "power_uw = 39.819",
            "clock_insertion_ns = 1.0109",
        ])


class BadInput(unittest.TestCase):
    def assert_fails(self, corner_report, drc_report):
        result = run(corner_report, drc_report)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_section_fails(self):
        self.assert_fails("flow_corners_no_latency.rpt", "flow_drc_clean.rpt")

    def test_garbled_slack_fails(self):
        self.assert_fails("flow_corners_garbled.rpt", "flow_drc_clean.rpt")

    def test_garbled_violation_fails(self):
        self.assert_fails("flow_corners_known.rpt", "flow_drc_garbled.rpt")

    def test_missing_report_fails(self):
        self.assert_fails("no_such.rpt", "flow_drc_clean.rpt")
        self.assert_fails("flow_corners_known.rpt", "no_such.rpt")

    def test_power_that_does_not_add_up_fails(self):
        text = case("flow_corners_known.rpt").replace("3.9819e-05", "3.9819e-06")
        with self.assertRaises(figures.ReportError):
            figures.figures(text, "")

    def test_repeated_section_fails(self):
        text = case("flow_corners_known.rpt")
        with self.assertRaises(figures.ReportError):
            figures.figures(text + text, "")

    def test_cut_violation_fails(self):
        text = "violation type: Short\n\tsrcs: net:a net:b\n"
        with self.assertRaises(figures.ReportError):
            figures.route_violations(text)

    def test_latency_pair_without_total_fails(self):
        text = case("flow_corners_known.rpt").replace(" 0.8942  1.0109 latency\n", "")
        with self.assertRaises(figures.ReportError):
            figures.figures(text, "")


if __name__ == "__main__":
    unittest.main()
