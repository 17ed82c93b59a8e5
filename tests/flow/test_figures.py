"""Tests of the flow figures"""

import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "..", "cases", "flow")
sys.path.insert(0, os.path.join(HERE, "..", "..", "flow"))
import figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_main(**overrides):
    args = {
        "--rtl-json": case("rtl.json"),
        "--netlist-json": case("netlist_same.json"),
        "--liberty": case("cells.lib"),
        "--route-log": case("route_clean.log"),
        "--drc-report": case("drc_clean.lyrdb"),
    }
    args.update(overrides)
    timing = args.pop("timing", ["slow=" + case("timing_slow.log"), "fast=" + case("timing_fast.log")])
    argv = []
    for option, value in args.items():
        for entry in value if isinstance(value, list) else [value]:
            argv += [option, entry]
    for entry in timing:
        argv += ["--timing", entry]
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = figures.main(argv)
    values = {}
    for line in printed.getvalue().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return status, values, errors.getvalue()


class RouteTest(unittest.TestCase):
    def test_last_iteration_counts(self):
        print("route: last iteration of a clean run")
        self.assertEqual(figures.route_violations(case("route_clean.log")), 0)
        self.assertEqual(figures.route_violations(case("route_dirty.log")), 3)

    def test_antenna_nets_and_pins_add(self):
        print("route: antenna nets and pins")
        self.assertEqual(figures.antenna_violations(case("route_clean.log")), 0)
        self.assertEqual(figures.antenna_violations(case("route_dirty.log")), 7)

    def test_unfinished_route_fails(self):
        print("route: a run that stopped mid-route")
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("route_stopped.log"))
        with self.assertRaises(figures.FigureError):
            figures.antenna_violations(case("route_stopped.log"))

    def test_missing_log_fails(self):
        print("route: a missing log")
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("no_such.log"))


class DrcTest(unittest.TestCase):
    def test_items_count(self):
        print("drc: local and density items, and none")
        self.assertEqual(figures.drc_violations(case("drc_two.lyrdb")), (2, 3))
        self.assertEqual(figures.drc_violations(case("drc_clean.lyrdb")), (0, 0))

    def test_cut_report_fails(self):
        print("drc: a cut report and a log in its place")
        with self.assertRaises(figures.FigureError):
            figures.drc_violations(case("drc_cut.lyrdb"))
        with self.assertRaises(figures.FigureError):
            figures.drc_violations(case("cells.lib"))


class TimingTest(unittest.TestCase):
    def test_corner_values(self):
        print("timing: one corner's figures")
        values = figures.corner_figures(case("timing_fast.log"))
        self.assertEqual(values["setup_slack_ns"], 1248.6175)
        self.assertEqual(values["hold_slack_ns"], -0.042)
        self.assertEqual(values["cells"], 284)

    def test_worst_in_both_orders(self):
        print("timing: worst slack whichever corner comes first")
        for order in (["slow", "fast"], ["fast", "slow"]):
            timing = [f"{corner}={case('timing_' + corner + '.log')}" for corner in order]
            status, values, _ = run_main(timing=timing)
            self.assertEqual(status, 0)
            self.assertEqual(values["setup_slack_ns"], 1246.9856)
            self.assertEqual(values["hold_slack_ns"], -0.042)
            self.assertEqual(values["hold_slack_slow_ns"], 0.3246)
            self.assertEqual(values["setup_slack_fast_ns"], 1248.6175)
            self.assertEqual(values["electrical_violations"], 3)

    def test_bad_corner_logs_fail(self):
        print("timing: missing, doubled and garbled figures")
        for name in ("timing_no_hold.log", "timing_twice.log", "timing_garbled.log", "no_such.log"):
            with self.subTest(name=name), self.assertRaises(figures.FigureError):
                figures.corner_figures(case(name))

    def test_bad_corner_fails_main(self):
        print("timing: one bad corner fails the run")
        status, values, errors = run_main(timing=["slow=" + case("timing_slow.log"), "fast=" + case("timing_no_hold.log")])
        self.assertEqual(status, 1)
        self.assertEqual(values, {})
        self.assertIn("hold_slack_ns", errors)


class NetlistTest(unittest.TestCase):
    def test_latch_cells_from_liberty(self):
        print("netlist: latch cells of a Liberty file")
        self.assertEqual(figures.latch_cells(case("cells.lib")), {"case_latch"})

    def test_same_ports_in_any_order(self):
        print("netlist: same ports, no latch")
        status, values, _ = run_main()
        self.assertEqual(status, 0)
        self.assertEqual(values["port_mismatches"], 0)
        self.assertEqual(values["latches"], 0)

    def test_changed_ports_and_latches(self):
        print("netlist: direction, width, missing and extra ports, mapped and generic latches")
        status, values, _ = run_main(**{"--netlist-json": case("netlist_changed.json")})
        self.assertEqual(status, 0)
        self.assertEqual(values["port_mismatches"], 4)
        self.assertEqual(values["latches"], 2)

    def test_every_netlist_is_checked(self):
        print("netlist: a changed final netlist after a clean synthesis")
        status, values, _ = run_main(**{"--netlist-json": [case("netlist_same.json"), case("netlist_changed.json")]})
        self.assertEqual(status, 0)
        self.assertEqual(values["port_mismatches"], 4)
        self.assertEqual(values["latches"], 2)

    def test_wrong_module_fails(self):
        print("netlist: another top module")
        status, _, errors = run_main(**{"--netlist-json": case("netlist_other_top.json")})
        self.assertEqual(status, 1)
        self.assertIn("no module trim_ctrl", errors)


class SumTest(unittest.TestCase):
    def test_route_violations_add_up(self):
        print("figures: routing, antenna and DRC violations add up")
        status, values, _ = run_main(**{"--route-log": case("route_dirty.log"), "--drc-report": case("drc_two.lyrdb")})
        self.assertEqual(status, 0)
        self.assertEqual(values["route_violations"], 12)
        self.assertEqual(values["detailed_route_violations"], 3)
        self.assertEqual(values["drc_violations"], 2)
        self.assertEqual(values["drc_density_violations"], 3)


if __name__ == "__main__":
    unittest.main()
