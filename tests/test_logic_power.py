"""Tests of the logic power estimate"""

import os
import re
import subprocess
import sys
import tempfile
import unittest

from measure import logic_power

sys.path.insert(0, os.path.join(logic_power.ROOT, "scripts"))

import logic_supply  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RECORD = os.path.join(CASES, "logic_power_record.txt")
DOUBLE = os.path.join(CASES, "logic_power_record_double.txt")
REPORT = os.path.join(CASES, "logic_power_report.txt")


def dynamic(groups):
    total = groups["Total"]
    return total["internal"] + total["switching"]


class Report(unittest.TestCase):
    def test_parts_of_a_captured_report(self):
        with open(REPORT) as file:
            groups = logic_power.parse_report(file.read())
        self.assertAlmostEqual(groups["Total"]["total"], 0.234, places=6)
        self.assertAlmostEqual(groups["Total"]["leakage"], 0.00228, places=8)
        self.assertAlmostEqual(groups["Sequential"]["internal"], 0.0836, places=7)
        self.assertAlmostEqual(groups["Combinational"]["switching"], 0.0722, places=7)

    def test_report_without_total_fails(self):
        with open(REPORT) as file:
            text = "".join(line for line in file if not line.startswith("Total"))
        with self.assertRaises(ValueError):
            logic_power.parse_report(text)

    def test_total_that_does_not_add_up_fails(self):
        with open(REPORT) as file:
            text = file.read().replace("2.34e-07 100.0%", "4.68e-07 100.0%")
        with self.assertRaises(ValueError):
            logic_power.parse_report(text)

    def test_empty_report_fails(self):
        with self.assertRaises(ValueError):
            logic_power.parse_report("Error: no design\n")


class Record(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as file:
            file.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_edges_start_at_the_third_edge_after_release(self):
        record = logic_power.read_record(RECORD)
        edges = logic_power.edge_times(record)
        self.assertEqual(len(edges), 131)
        self.assertAlmostEqual(edges[0], 15258.7890625 + 3 * 30517.578125, places=6)
        record["release_ns"] = 15258.7890625 + 10
        self.assertAlmostEqual(logic_power.edge_times(record)[0], 15258.7890625 + 3 * 30517.578125, places=6)
        record["release_ns"] = 15258.7890625 - 1000
        self.assertAlmostEqual(logic_power.edge_times(record)[0], 15258.7890625 + 2 * 30517.578125, places=6)

    def test_garbled_records_fail(self):
        with open(RECORD) as file:
            good = file.read()
        bits = good.split("bits ")[1]
        garbled = {
            "missing period": good.replace("period_ns 30517.578125\n", ""),
            "period not a number": good.replace("period_ns 30517.578125", "period_ns fast"),
            "negative period": good.replace("period_ns 30517.578125", "period_ns -30517.578125"),
            "bit of 2": good.replace("bits 0 1", "bits 2 1"),
            "130 bits": good.replace("bits " + bits, "bits " + bits.split(" ", 1)[1]),
            "key twice": good + "release_ns 100\n",
            "unknown key": good + "seed 4\n",
            "empty": "",
        }
        for name, text in garbled.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    logic_power.read_record(self.write(text))

    def test_vcd_without_definitions_fails(self):
        with self.assertRaises(RuntimeError):
            logic_power.rebase_vcd(self.write("#0\n1!\n#10\n"), 0, 10)


VCD = """$timescale 1ps $end
$scope module bench $end
$var wire 1 ! clk $end
$var wire 2 " state $end
$upscope $end
$enddefinitions $end
$dumpall
$end
#0
$dumpvars
0!
b00 "
$end
#3
1!
#7
0!
b01 "
#13
1!
#21
b10 "
#30
"""


class Windows(unittest.TestCase):
    def split(self, text, period_ns=0.01, count=3):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        folder = scratch.name
        path = os.path.join(folder, "whole.vcd")
        with open(path, "w") as file:
            file.write(text)
        paths = logic_power.split_vcd(path, period_ns, count, folder)
        bodies = []
        for window in paths:
            with open(window) as file:
                bodies.append(file.read().split("$enddefinitions $end")[1].split())
        return bodies

    def test_windows_start_from_held_values(self):
        print("logic power: VCD cut into cycles")
        bodies = self.split(VCD)
        self.assertEqual(bodies[0], ["#0", "$dumpvars", "0!", "b00", '"', "$end", "#3", "1!", "#7", "0!", "b01", '"',
                                     "#10"])
        self.assertEqual(bodies[1], ["#0", "$dumpvars", "0!", "b01", '"', "$end", "#3", "1!", "#10"])
        self.assertEqual(bodies[2], ["#0", "$dumpvars", "1!", "b01", '"', "$end", "#1", "b10", '"', "#10"])

    def test_change_on_a_boundary_fails(self):
        with self.assertRaises(RuntimeError):
            self.split(VCD.replace("#21", "#20"))

    def test_short_or_garbled_dump_fails(self):
        garbled = {
            "ends early": VCD.replace("#30", "#25"),
            "no timescale": VCD.replace("$timescale 1ps $end", ""),
            "change before time": VCD.replace("$dumpall", "1!\n$dumpall"),
            "garbled change": VCD.replace("1!\n#7", "?!\n#7"),
            "no values at 0": VCD.replace("0!\nb00 \"\n", ""),
        }
        for name, text in garbled.items():
            with self.subTest(name):
                with self.assertRaises(RuntimeError):
                    self.split(text)

    def test_worst_cycle_in_both_orders(self):
        low, high = {"dynamic": 2.0}, {"dynamic": 3.0}
        self.assertEqual(logic_power.worst_cycle([low, high]), (1, high))
        self.assertEqual(logic_power.worst_cycle([high, low]), (0, high))
        with self.assertRaises(ValueError):
            logic_power.worst_cycle([])


FIGURES = """violations = 0
cells = 688
decap_cells = 757
supply_wiring_cap_pf = 2.4570
supply_decap_cap_pf = 26.7650
supply_cap_pf = 29.2220
"""


class SupplyFile(unittest.TestCase):
    def test_parameters_in_farads_and_coulombs(self):
        print("logic supply: parameter file")
        figures = logic_supply.read_figures(FIGURES)
        energy = {"internal": 5.8, "switching": 4.4, "dynamic": 10.2}
        text = logic_supply.deck_text(figures, 31, energy, "build/flow/run", "tests/cases/logic_power_record.txt")
        lines = text.splitlines()
        self.assertEqual(lines[0], "* Load of the logic's switched supply")
        self.assertIn("Generated by scripts/logic_supply.py", lines[1])
        self.assertIn("E31", text)
        self.assertEqual(lines[-2], ".param logic_supply_cap=2.92220e-11")
        self.assertEqual(lines[-1], ".param logic_edge_charge=5.66667e-12")

    def test_missing_or_garbled_figures_fail(self):
        garbled = {
            "no capacitance": FIGURES.replace("supply_cap_pf = 29.2220\n", ""),
            "not a number": FIGURES.replace("29.2220", "many"),
            "negative": FIGURES.replace("29.2220", "-29.2220"),
            "twice": FIGURES + "supply_cap_pf = 1.0\n",
            "empty": "",
        }
        for name, text in garbled.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    logic_supply.read_figures(text)
        with self.assertRaises(ValueError):
            logic_supply.deck_text(logic_supply.read_figures(FIGURES), 0, {"internal": 0, "switching": 0,
                                                                           "dynamic": 0}, "run", "record")


class Estimate(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        subprocess.run(["make", "-s", "synth"], cwd=logic_power.ROOT, check=True, capture_output=True)

    def test_twice_the_clock_gives_twice_the_dynamic_power(self):
        with tempfile.TemporaryDirectory() as folder:
            base = logic_power.measure(RECORD, folder=os.path.join(folder, "base"))
            double = logic_power.measure(DOUBLE, folder=os.path.join(folder, "double"))
        ratio = dynamic(double) / dynamic(base)
        print(f"logic power: dynamic {dynamic(base):.4g} uW, at twice the clock {dynamic(double):.4g} uW")
        self.assertGreater(ratio, 1.8)
        self.assertLess(ratio, 2.2)
        self.assertAlmostEqual(double["Total"]["leakage"] / base["Total"]["leakage"], 1.0, delta=0.1)
        self.assertLess(base["Total"]["total"], 1.0)

    def test_dump_spans_exactly_one_conversion(self):
        with tempfile.TemporaryDirectory() as folder:
            logic_power.measure(RECORD, folder=folder)
            with open(os.path.join(folder, "logic_power_bench.vcd")) as file:
                text = file.read()
        head, body = text.split("$enddefinitions $end")
        clock = re.search(r"\$var wire 1 (\S+) clk \$end", head)[1]
        changes = re.findall(rf"(?m)^([01]){re.escape(clock)}$", body)
        stamps = [int(stamp) for stamp in re.findall(r"(?m)^#(\d+)$", body)]
        self.assertEqual(len(changes) - 1, 262)
        self.assertEqual(stamps[0], 0)
        self.assertAlmostEqual(stamps[-1], 131 * 30517578.125, delta=2)

    def test_cycle_energy_does_not_follow_the_clock(self):
        print("logic power: energy of each cycle at two clocks")
        with tempfile.TemporaryDirectory() as folder:
            base = logic_power.cycle_energies(RECORD, folder=os.path.join(folder, "base"))
            double = logic_power.cycle_energies(DOUBLE, folder=os.path.join(folder, "double"))
        index, worst = logic_power.worst_cycle(base["cycles"])
        twice_index, twice_worst = logic_power.worst_cycle(double["cycles"])
        print(f"logic power: worst cycle E{index} of {worst['dynamic']:.4g} pJ, at twice the clock E{twice_index} of "
              f"{twice_worst['dynamic']:.4g} pJ")
        self.assertEqual(len(base["cycles"]), 131)
        self.assertEqual(index, 31)
        self.assertGreater(worst["dynamic"], 6.0)
        self.assertLess(worst["dynamic"], 9.5)
        self.assertEqual(twice_index, index)
        self.assertAlmostEqual(twice_worst["dynamic"] / worst["dynamic"], 1.0, delta=0.05)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                logic_power.measure(RECORD, netlist=os.path.join(folder, "none.v"), folder=folder)

    def test_missing_tool_fails(self):
        path = os.environ["PATH"]
        os.environ["PATH"] = ""
        try:
            with self.assertRaises(RuntimeError):
                logic_power.measure(RECORD)
        finally:
            os.environ["PATH"] = path


if __name__ == "__main__":
    unittest.main()
