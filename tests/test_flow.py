import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))

import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class Slacks(unittest.TestCase):
    def test_negative_setup_at_slow(self):
        slacks = flow.corner_slacks(case("timing_slow_late.log"))
        self.assertAlmostEqual(slacks["slow"]["setup"], -0.312)
        self.assertAlmostEqual(slacks["fast"]["setup"], 2.5)
        self.assertAlmostEqual(flow.worst(slacks, "setup"), -0.312)
        self.assertAlmostEqual(flow.worst(slacks, "hold"), 0.048)

    def test_corners_in_reverse_order(self):
        slacks = flow.corner_slacks(case("timing_fast_first.log"))
        self.assertAlmostEqual(slacks["fast"]["setup"], 1.25)
        self.assertAlmostEqual(slacks["slow"]["hold"], -0.042)
        self.assertAlmostEqual(flow.worst(slacks, "setup"), 1.25)
        self.assertAlmostEqual(flow.worst(slacks, "hold"), -0.042)

    def test_worst_in_both_orders(self):
        for slow, fast in ((0.4, 0.1), (0.1, 0.4), (-0.2, 0.3), (0.3, -0.2)):
            slacks = {"slow": {"setup": slow, "hold": fast}, "fast": {"setup": fast, "hold": slow}}
            self.assertEqual(flow.worst(slacks, "setup"), min(slow, fast))
            self.assertEqual(flow.worst(slacks, "hold"), min(slow, fast))

    def test_missing_corner_fails(self):
        text = "constraints complete\ncorner slow\nworst slack max 1.0\nworst slack min 0.1\n"
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_missing_hold_fails(self):
        text = case("timing_fast_first.log").replace("worst slack min -0.0420\n", "")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_garbled_slack_fails(self):
        for bad in ("1.2.3", "nan", "inf", "1000000000000000019884624838656.0000", "", "slack"):
            text = case("timing_fast_first.log").replace("worst slack max 3.5000", f"worst slack max {bad}")
            with self.assertRaises(flow.FlowError, msg=bad):
                flow.corner_slacks(text)

    def test_repeated_corner_fails(self):
        text = case("timing_fast_first.log") + "corner fast\nworst slack max 9.0\nworst slack min 9.0\n"
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_incomplete_constraints_fail(self):
        text = case("timing_fast_first.log").replace("constraints complete", "constraints incomplete")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_sdc_warning_fails(self):
        text = "[WARNING STA-0337] port 'strat' not found.\n" + case("timing_fast_first.log")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(text)

    def test_empty_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks("")


class Violations(unittest.TestCase):
    def test_two_violations(self):
        self.assertEqual(flow.drc_violations(case("route_two.rpt"), case("route_two.log")), 2)

    def test_clean_route(self):
        self.assertEqual(flow.drc_violations(case("route_clean.rpt"), case("route_clean.log")), 0)

    def test_report_against_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_violations(case("route_clean.rpt"), case("route_two.log"))
        with self.assertRaises(flow.FlowError):
            flow.drc_violations(case("route_two.rpt"), case("route_clean.log"))

    def test_garbled_last_count_fails(self):
        for bad in ("two", "-2", "2.5", ""):
            log = case("route_two.log").replace("Number of violations = 2.", f"Number of violations = {bad}.")
            with self.assertRaises(flow.FlowError, msg=bad):
                flow.drc_violations(case("route_two.rpt"), log)

    def test_log_without_count_fails(self):
        log = "\n".join(line for line in case("route_two.log").splitlines() if "violations" not in line)
        with self.assertRaises(flow.FlowError):
            flow.drc_violations("", log)

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read(CASES / "route_none.rpt")


if __name__ == "__main__":
    unittest.main()
