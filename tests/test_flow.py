"""Tests of the flow report readers"""

import os
import sys
import tempfile
import unittest

from measure import flow_reports

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


CORNERS = ("ss_n40C_1v60", "ff_100C_1v95", "ss_100C_1v60", "ff_n40C_1v95")


def swap_corners(text, first, second):
    return text.replace(first, "corner_a").replace(second, first).replace("corner_a", second)


class Routing(unittest.TestCase):
    def test_clean_route_takes_the_last_count(self):
        print("flow reports: clean route")
        log = case("flow_route_clean.log")
        self.assertEqual(flow_reports.route_violations(log, ""), 0)
        self.assertEqual(flow_reports.antenna_violations(log, ""), 0)

    def test_dirty_route_counts_report_entries(self):
        print("flow reports: route with violations")
        log = case("flow_route_dirty.log")
        self.assertEqual(flow_reports.route_violations(log, case("flow_route_drc.rpt")), 3)
        self.assertEqual(flow_reports.antenna_violations(log, case("flow_antennas.rpt")), 2)

    def test_report_that_disagrees_with_the_log_fails(self):
        with self.assertRaises(ValueError):
            flow_reports.route_violations(case("flow_route_clean.log"), case("flow_route_drc.rpt"))
        with self.assertRaises(ValueError):
            flow_reports.route_violations(case("flow_route_dirty.log"), "")
        with self.assertRaises(ValueError):
            flow_reports.antenna_violations(case("flow_route_dirty.log"), "")
        with self.assertRaises(ValueError):
            flow_reports.antenna_violations(case("flow_route_clean.log"), case("flow_antennas.rpt"))

    def test_garbled_or_missing_count_fails(self):
        log = case("flow_route_clean.log")
        router = {
            "count not a number": log.replace("Number of violations = 0.", "Number of violations = none."),
            "no router count": "\n".join(line for line in log.splitlines() if "DRT-0199" not in line),
        }
        antenna = {
            "count cut": log.replace("Found 0 net violations.", "Found net violations."),
            "no antenna check": "\n".join(line for line in log.splitlines() if "ANT-0002" not in line),
        }
        for name, text in router.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.route_violations(text, "")
        for name, text in antenna.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.antenna_violations(text, "")

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                flow_reports.read_report(os.path.join(folder, "5_route_drc.rpt"))


class Timing(unittest.TestCase):
    def test_known_slacks(self):
        print("flow reports: slack at each corner")
        slacks = flow_reports.worst_slacks(case("flow_timing.txt"), CORNERS)
        expected = {
            "setup": {"ss_n40C_1v60": 95.7850, "ff_100C_1v95": 98.5518, "ss_100C_1v60": 95.9265,
                      "ff_n40C_1v95": 98.6273},
            "hold": {"ss_n40C_1v60": 0.5906, "ff_100C_1v95": 0.1372, "ss_100C_1v60": 0.5886,
                     "ff_n40C_1v95": 0.1241},
        }
        for check, corners in expected.items():
            for corner, value in corners.items():
                self.assertAlmostEqual(slacks[check][corner], value, places=4)

    def test_worst_of_two_corners_in_both_orders(self):
        print("flow reports: worst corner, both orders")
        text = case("flow_timing.txt")
        for corners in (("ss_100C_1v60", "ff_100C_1v95"), ("ff_100C_1v95", "ss_100C_1v60")):
            slacks = flow_reports.worst_slacks(text, corners)
            self.assertEqual(flow_reports.worst(slacks["setup"]), ("ss_100C_1v60", 95.9265))
            self.assertEqual(flow_reports.worst(slacks["hold"]), ("ff_100C_1v95", 0.1372))
        swapped = flow_reports.worst_slacks(swap_corners(text, "ss_100C_1v60", "ff_100C_1v95"),
                                            ("ss_100C_1v60", "ff_100C_1v95"))
        self.assertEqual(flow_reports.worst(swapped["setup"]), ("ff_100C_1v95", 95.9265))
        self.assertEqual(flow_reports.worst(swapped["hold"]), ("ss_100C_1v60", 0.1372))

    def test_worst_of_four_corners(self):
        slacks = flow_reports.worst_slacks(case("flow_timing.txt"), CORNERS)
        self.assertEqual(flow_reports.worst(slacks["setup"]), ("ss_n40C_1v60", 95.7850))
        self.assertEqual(flow_reports.worst(slacks["hold"]), ("ff_n40C_1v95", 0.1241))

    def test_negative_slack_is_the_worst(self):
        text = case("flow_timing.txt").replace("98.5518", "-1.2500")
        slacks = flow_reports.worst_slacks(text, CORNERS)
        self.assertEqual(flow_reports.worst(slacks["setup"]), ("ff_100C_1v95", -1.25))

    def test_garbled_or_missing_section_fails(self):
        text = case("flow_timing.txt")
        head, _, tail = text.partition("report: hold ff_n40C_1v95")
        garbled = {
            "no hold section": head + "report: paths" + tail.partition("report: paths")[2],
            "slack not a number": text.replace("0.1241", "0.12.41"),
            "no table": text.replace("Group                                    Slack\n", "", 1),
            "section twice": text + "report: setup ss_n40C_1v60\n",
            "empty": "",
        }
        for name, garbled_text in garbled.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.worst_slacks(garbled_text, CORNERS)
        with self.assertRaises(ValueError):
            flow_reports.worst_slacks(text, ("nokit_tt",))
        with self.assertRaises(ValueError):
            flow_reports.worst_slacks(text, ())

    def test_faults_of_the_session(self):
        text = case("flow_timing.txt")
        self.assertEqual(flow_reports.report_faults(text), [])
        warned = text.replace("Found 0 partially", "Warning: There is 1 input port missing set_input_delay.\n"
                                                    "Found 0 partially")
        self.assertEqual(len(flow_reports.report_faults(warned)), 1)
        self.assertEqual(len(flow_reports.report_faults(text + "Error: cannot read 6_final.spef\n")), 1)
        with self.assertRaises(ValueError):
            flow_reports.report_faults(text.replace("report: check_setup", "report: setup"))


class Leakage(unittest.TestCase):
    def test_known_leakage(self):
        print("flow reports: leakage")
        self.assertAlmostEqual(flow_reports.leakage_uw(case("flow_timing.txt")), 7.232533, places=6)

    def test_missing_or_garbled_power_fails(self):
        text = case("flow_timing.txt")
        for name, garbled in {
            "no section": text.replace("report: power leakage", "report: power"),
            "no total": "\n".join(line for line in text.splitlines() if not line.startswith("Total")),
            "total garbled": text.replace("7.232533e-06", "7.23e-06e"),
        }.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.leakage_uw(garbled)


class Netlist(unittest.TestCase):
    def test_cells_and_flip_flops(self):
        print("flow reports: netlist counts")
        self.assertEqual(flow_reports.netlist_counts(case("flow_netlist.v")), (6, 2))

    def test_garbled_netlist_fails(self):
        text = case("flow_netlist.v")
        garbled = {
            "no endmodule": text.replace("endmodule", ""),
            "other module": text.replace("module padtempadc_ctrl", "module other"),
            "foreign cell": text.replace("sky130_fd_sc_hd__inv_1 _1005_", "nokit_inv_1 _1005_"),
            "no cells": text.split(" sky130_fd_sc_hd__dfrtp_1")[0] + "endmodule\n",
        }
        for name, garbled_text in garbled.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.netlist_counts(garbled_text)


class Cells(unittest.TestCase):
    def test_decaps_are_not_logic_cells(self):
        print("flow reports: decap and diode cells apart from the logic")
        text = case("flow_cells.v")
        self.assertEqual(flow_reports.netlist_counts(text), (4, 1))
        self.assertEqual(flow_reports.decap_counts(text), {"sky130_fd_sc_hd__decap_3": 1})
        doubled = text.replace("endmodule", " sky130_fd_sc_hd__decap_12 FILLER_0_1 ();\n"
                                            " sky130_fd_sc_hd__decap_12 FILLER_0_2 ();\nendmodule")
        self.assertEqual(flow_reports.decap_counts(doubled),
                         {"sky130_fd_sc_hd__decap_3": 1, "sky130_fd_sc_hd__decap_12": 2})
        self.assertEqual(flow_reports.netlist_counts(doubled), (4, 1))

    def test_netlist_of_decaps_alone_fails(self):
        text = "module padtempadc_ctrl (a);\n input a;\n sky130_fd_sc_hd__decap_3 FILLER_0_0 ();\nendmodule\n"
        with self.assertRaises(ValueError):
            flow_reports.netlist_counts(text)


class Supply(unittest.TestCase):
    def test_switched_supply(self):
        print("flow reports: supply nets")
        supply = flow_reports.supply_nets(case("flow_supply.txt"))
        self.assertEqual(supply, {"power": {"VDDL": 3694}, "ground": {"VSS": 3694}, "open": 0})
        self.assertEqual(flow.check_supply(case("flow_supply.txt"))["power"], {"VDDL": 3694})

    def test_other_supplies_fail_the_bench(self):
        text = case("flow_supply.txt")
        for name, garbled in {
            "always-on supply": text.replace("VDDL", "VDD"),
            "two power nets": text.replace("net VSS", "net VDD POWER 12\nnet VSS"),
            "no ground": text.replace("net VSS GROUND 3694\n", ""),
            "open pins": text.replace("open 0", "open 4"),
        }.items():
            with self.subTest(name):
                with self.assertRaises(flow.FlowError):
                    flow.check_supply(garbled)

    def test_garbled_supply_section_fails(self):
        text = case("flow_supply.txt")
        for name, garbled in {
            "no section": text.replace("report: supply", "report: power"),
            "count not a number": text.replace("POWER 3694", "POWER many"),
            "no open count": text.replace("open 0\n", ""),
            "net twice": text.replace("open 0", "net VDDL POWER 1\nopen 0"),
        }.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.supply_nets(garbled)


class Capacitance(unittest.TestCase):
    def test_spice_numbers(self):
        for text, value in (("2.457p", 2.457e-12), ("0.59438f", 0.59438e-15), ("1.5meg", 1.5e6), ("3", 3.0),
                            ("4.2e-3u", 4.2e-9), ("-1.07467p", -1.07467e-12)):
            with self.subTest(text):
                self.assertAlmostEqual(flow_reports.spice_number(text), value, delta=abs(value) * 1e-9)
        for text in ("", "p", "1.2.3p", "fast"):
            with self.subTest(text):
                with self.assertRaises(ValueError):
                    flow_reports.spice_number(text)

    def test_supply_capacitance_in_both_orders(self):
        print("flow reports: extracted supply capacitance")
        spice = case("flow_extract.spice")
        self.assertAlmostEqual(flow_reports.extracted_capacitance(spice, "VDDL", "VSS"), 2.5e-12, delta=1e-18)
        self.assertAlmostEqual(flow_reports.extracted_capacitance(spice, "VSS", "VDDL"), 2.5e-12, delta=1e-18)
        self.assertAlmostEqual(flow_reports.extracted_capacitance(spice, "clk", "VSS"), 6.49455e-15, delta=1e-21)

    def test_missing_or_wrong_capacitance_fails(self):
        spice = case("flow_extract.spice")
        for name, garbled, nets in (
            ("no such net", spice, ("VDD", "VSS")),
            ("no capacitor between", spice, ("bs", "clk")),
            ("value garbled", spice.replace("2.457p", "2.457q"), ("VDDL", "VSS")),
            ("negative", spice.replace("2.457p", "-2.457p"), ("VDDL", "VSS")),
            ("empty", "", ("VDDL", "VSS")),
        ):
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.extracted_capacitance(garbled, *nets)

    def test_decap_capacitance(self):
        print("flow reports: decap capacitance")
        text = case("flow_decap.log")
        masters = ["sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__decap_12"]
        found = flow_reports.decap_capacitance(text, masters)
        self.assertAlmostEqual(found["sky130_fd_sc_hd__decap_3"], 6.7667e-15, delta=1e-20)
        self.assertAlmostEqual(found["sky130_fd_sc_hd__decap_12"], 5.16882e-14, delta=1e-19)

    def test_missing_or_wrong_decap_fails(self):
        text = case("flow_decap.log")
        for name, garbled, masters in (
            ("master not run", text, ["sky130_fd_sc_hd__decap_10"]),
            ("negative", text.replace("= 6.7667E-15", "= -6.7667E-15"), ["sky130_fd_sc_hd__decap_3"]),
            ("garbled", text.replace("= 6.7667E-15", "= nan"), ["sky130_fd_sc_hd__decap_3"]),
            ("twice", text + "cap_sky130_fd_sc_hd__decap_3 = 1e-15\n", ["sky130_fd_sc_hd__decap_3"]),
        ):
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    flow_reports.decap_capacitance(garbled, masters)


class Metrics(unittest.TestCase):
    def test_flow_own_slack(self):
        self.assertEqual(flow_reports.flow_metrics(case("flow_metrics.json")), (95.9631, 0.117504))

    def test_garbled_metrics_fail(self):
        for text in ("", "{", '{"finish__timing__setup__ws": 1.0}', '{"finish__timing__setup__ws": "x", '
                     '"finish__timing__hold__ws": 0.1}'):
            with self.subTest(text):
                with self.assertRaises(ValueError):
                    flow_reports.flow_metrics(text)


if __name__ == "__main__":
    unittest.main()
