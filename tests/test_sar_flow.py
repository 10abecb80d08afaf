"""SAR flow figure tests"""

import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sar_flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sar_flow"


def case(name):
    return str(CASES / name)


def run_main(*argv):
    """Run the script's main and return its exit status, stdout and stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = sar_flow_figures.main(list(argv))
    return status, out.getvalue(), err.getvalue()


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


class RouteTest(unittest.TestCase):
    def test_clean_route_of_the_flow(self):
        self.assertEqual(sar_flow_figures.route_violations(case("route_clean.json")), 0)

    def test_drc_and_antenna_add_up(self):
        # 3 DRC errors after the last iteration and 2 antenna nets; earlier iterations don't count
        self.assertEqual(sar_flow_figures.route_violations(case("route_dirty.json")), 5)

    def test_missing_antenna_count_fails(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.route_violations(case("route_no_antenna.json"))

    def test_garbled_metrics_fail(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.route_violations(case("route_garbled.json"))

    def test_missing_metrics_fail(self):
        with self.assertRaises(OSError):
            sar_flow_figures.route_violations(case("route_absent.json"))


class SlackTest(unittest.TestCase):
    def test_report_of_the_flow(self):
        # Setup 299.6650 ns, hold 0.2986 ns
        self.assertAlmostEqual(sar_flow_figures.worst_slack(case("timing_slow.rpt")), 0.2986, places=6)

    def test_setup_worse_than_hold(self):
        self.assertAlmostEqual(sar_flow_figures.worst_slack(case("timing_setup_worse.rpt")), -1.25, places=6)

    def test_hold_worse_than_setup(self):
        self.assertAlmostEqual(sar_flow_figures.worst_slack(case("timing_hold_worse.rpt")), -0.75, places=6)

    def test_missing_hold_line_fails(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.worst_slack(case("timing_no_hold.rpt"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.worst_slack(case("timing_garbled.rpt"))

    def test_unconstrained_design_fails(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.worst_slack(case("timing_unconstrained.rpt"))

    def test_picosecond_report_fails(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.worst_slack(case("timing_picoseconds.rpt"))

    def test_empty_report_fails(self):
        with self.assertRaises(sar_flow_figures.FigureError):
            sar_flow_figures.worst_slack(case("timing_empty.rpt"))


class MainTest(unittest.TestCase):
    def test_corners_keep_their_own_reports(self):
        status, out, _ = run_main("--route", case("route_dirty.json"),
                                  "--slow", case("timing_setup_worse.rpt"),
                                  "--fast", case("timing_hold_worse.rpt"))
        self.assertEqual(status, 0)
        self.assertEqual(figures(out), {"violations": "5", "slack_slow_ns": "-1.2500", "slack_fast_ns": "-0.7500"})

    def test_corners_swapped(self):
        status, out, _ = run_main("--route", case("route_clean.json"),
                                  "--slow", case("timing_hold_worse.rpt"),
                                  "--fast", case("timing_setup_worse.rpt"))
        self.assertEqual(status, 0)
        self.assertEqual(figures(out), {"violations": "0", "slack_slow_ns": "-0.7500", "slack_fast_ns": "-1.2500"})

    def test_failed_corner_prints_no_figure(self):
        status, out, err = run_main("--route", case("route_clean.json"),
                                    "--slow", case("timing_slow.rpt"),
                                    "--fast", case("timing_no_hold.rpt"))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("no 'min' slack line", err)

    def test_missing_report_fails(self):
        status, out, err = run_main("--route", case("route_clean.json"),
                                    "--slow", case("timing_slow.rpt"),
                                    "--fast", case("timing_absent.rpt"))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("timing_absent.rpt", err)


if __name__ == "__main__":
    unittest.main()
