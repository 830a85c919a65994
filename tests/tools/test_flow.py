# ----------------------------------------------------------------------------
# test_flow.py  tests of the flow script's report parsing
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class RouteLog(unittest.TestCase):

    def test_clean_after_a_dirty_pass(self):
        self.assertEqual(flow.parse_route_log(case("route_clean.log")),
                         {"drc": 0, "antenna": 0})

    def test_last_pass_counts(self):
        self.assertEqual(flow.parse_route_log(case("route_violations.log")),
                         {"drc": 3, "antenna": 2})

    def test_no_antenna_check(self):
        with self.assertRaisesRegex(flow.FlowError, "no antenna line"):
            flow.parse_route_log(case("route_no_antenna.log"))

    def test_garbled_count(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable routing DRC"):
            flow.parse_route_log(case("route_garbled.log"))

    def test_empty(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_route_log("")


class ReportLog(unittest.TestCase):

    def test_known_cells_and_area(self):
        self.assertEqual(flow.parse_report_log(case("report_final.log")),
                         {"cells": 414, "area_um2": 4701.0, "utilization_pct": 50.0})

    def test_no_total(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable cell type row"):
            flow.parse_report_log(case("report_no_total.log"))

    def test_rows_miss_the_total(self):
        with self.assertRaisesRegex(flow.FlowError, "add up to 1076, not 1411"):
            flow.parse_report_log(case("report_wrong_total.log"))

    def test_no_design_area(self):
        text = case("report_final.log").replace("Design area", "Core area")
        with self.assertRaisesRegex(flow.FlowError, "no design area"):
            flow.parse_report_log(text)


class TimingLog(unittest.TestCase):

    def test_known_slacks(self):
        self.assertEqual(flow.parse_timing_log(case("timing_slow.log"), "slow"),
                         {"setup": 1.284, "hold": 0.118})
        self.assertEqual(flow.parse_timing_log(case("timing_fast.log"), "fast"),
                         {"setup": 1.814, "hold": 0.075})

    def test_negative_slack(self):
        self.assertEqual(flow.parse_timing_log(case("timing_violated.log"), "slow"),
                         {"setup": -0.193, "hold": 0.108})

    def test_wrong_corner(self):
        with self.assertRaisesRegex(flow.FlowError, "no corner line"):
            flow.parse_timing_log(case("timing_slow.log"), "fast")

    def test_unconstrained(self):
        with self.assertRaisesRegex(flow.FlowError, "4 unconstrained endpoints"):
            flow.parse_timing_log(case("timing_unconstrained.log"), "slow")

    def test_unfinished(self):
        with self.assertRaisesRegex(flow.FlowError, "did not finish"):
            flow.parse_timing_log(case("timing_unfinished.log"), "slow")

    def test_no_paths(self):
        with self.assertRaisesRegex(flow.FlowError, "no constrained max path"):
            flow.parse_timing_log(case("timing_no_paths.log"), "fast")

    def test_garbled_slack(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable slack line"):
            flow.parse_timing_log(case("timing_garbled.log"), "slow")

    def test_no_hold_line(self):
        text = case("timing_slow.log").replace("worst slack min 0.118\n", "")
        with self.assertRaisesRegex(flow.FlowError, "no worst min slack"):
            flow.parse_timing_log(text, "slow")


class Worst(unittest.TestCase):

    def test_setup_slow_hold_fast(self):
        corners = {"slow": {"setup": 1.284, "hold": 0.118},
                   "fast": {"setup": 1.814, "hold": 0.075}}
        self.assertEqual(flow.worst(corners), {"setup": 1.284, "hold": 0.075})

    def test_setup_fast_hold_slow(self):
        corners = {"slow": {"setup": 1.814, "hold": 0.075},
                   "fast": {"setup": 1.284, "hold": 0.118}}
        self.assertEqual(flow.worst(corners), {"setup": 1.284, "hold": 0.075})

    def test_negative_wins_in_both_orders(self):
        for order in (("slow", "fast"), ("fast", "slow")):
            corners = {order[0]: {"setup": -0.193, "hold": 0.2},
                       order[1]: {"setup": 0.193, "hold": -0.05}}
            self.assertEqual(flow.worst(corners), {"setup": -0.193, "hold": -0.05})

    def test_no_corner(self):
        with self.assertRaises(flow.FlowError):
            flow.worst({})


class Figures(unittest.TestCase):

    def test_printed_lines(self):
        route = flow.parse_route_log(case("route_violations.log"))
        report = flow.parse_report_log(case("report_final.log"))
        corners = {"slow": flow.parse_timing_log(case("timing_violated.log"), "slow"),
                   "fast": flow.parse_timing_log(case("timing_fast.log"), "fast")}
        lines = flow.figures(route, report, corners)
        self.assertEqual(lines[:3], ["violations = 5", "setup_slack_ns = -0.193",
                                     "hold_slack_ns = 0.075"])
        self.assertIn("setup_slack_slow_ns = -0.193", lines)
        self.assertIn("hold_slack_fast_ns = 0.075", lines)
        self.assertIn("cells = 414", lines)

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(flow.FlowError, "missing"):
                flow.read(Path(folder) / "5_2_route.log")


class PowerLog(unittest.TestCase):

    def test_areas_and_total(self):
        figures = flow.parse_power_log(case("power_5mcps.log"))
        self.assertEqual((figures["die_um2"], figures["core_um2"], figures["cell_um2"]),
                         (6621.9, 5850.6, 4476.8))
        self.assertAlmostEqual(figures["power_uw"], 97.19533, places=4)

    def test_no_power_section(self):
        text = case("power_5mcps.log").replace("---- power", "---- watts")
        with self.assertRaisesRegex(flow.FlowError, "no '---- power' section"):
            flow.parse_power_log(text)

    def test_no_die_area(self):
        text = case("power_5mcps.log").replace("die_um2 6621.9\n", "")
        with self.assertRaisesRegex(flow.FlowError, "no die area"):
            flow.parse_power_log(text)

    def test_areas_out_of_order(self):
        text = case("power_5mcps.log").replace("cell_um2 4476.8", "cell_um2 7000.0")
        with self.assertRaisesRegex(flow.FlowError, "areas out of order"):
            flow.parse_power_log(text)

    def test_parts_miss_the_total(self):
        text = case("power_5mcps.log").replace("9.719533e-05 100.0%", "1.719533e-04 100.0%")
        with self.assertRaisesRegex(flow.FlowError, "power parts add up"):
            flow.parse_power_log(text)

    def test_no_total(self):
        text = "\n".join(line for line in case("power_5mcps.log").splitlines()
                          if not line.startswith("Total"))
        with self.assertRaisesRegex(flow.FlowError, "0 total lines"):
            flow.parse_power_log(text)


class Netlist(unittest.TestCase):

    def test_flops_and_clock_gates(self):
        self.assertEqual(flow.parse_netlist(case("netlist.v")), {"flops": 2, "clock_gates": 1})

    def test_no_cell(self):
        with self.assertRaisesRegex(flow.FlowError, "no sky130_fd_sc_hd cell"):
            flow.parse_netlist("module empty;\nendmodule\n")


class BenchLog(unittest.TestCase):

    def test_hits_and_counts(self):
        self.assertEqual(flow.parse_bench_log(case("power_bench.log")),
                         {"hits": 248, "counted": 106})

    def test_no_count(self):
        with self.assertRaisesRegex(flow.FlowError, "printed no counted"):
            flow.parse_bench_log("hits = 248\n")

    def test_printed_twice(self):
        with self.assertRaisesRegex(flow.FlowError, "printed hits twice"):
            flow.parse_bench_log("hits = 248\nhits = 250\ncounted = 1\n")


class AllFigures(unittest.TestCase):

    def design(self, timing):
        return {"route": flow.parse_route_log(case("route_clean.log")),
                "report": flow.parse_report_log(case("report_final.log")),
                "corners": {"slow": flow.parse_timing_log(case(timing), "slow"),
                            "fast": flow.parse_timing_log(case("timing_fast.log"), "fast")},
                "netlist": flow.parse_netlist(case("netlist.v"))}

    def test_totals_then_each_design(self):
        lines = flow.all_figures({"logic": self.design("timing_slow.log"),
                                  "sequencer": self.design("timing_violated.log")})
        self.assertEqual(lines[0], "violations = 0")
        self.assertEqual(lines[1], "setup_slack_ns = -0.193")
        self.assertIn("logic_flops = 2", lines)
        self.assertIn("sequencer_clock_gates = 1", lines)
        self.assertIn("sequencer_setup_slack_ns = -0.193", lines)

    def test_no_design(self):
        with self.assertRaisesRegex(flow.FlowError, "no design run"):
            flow.all_figures({})


if __name__ == "__main__":
    unittest.main()
