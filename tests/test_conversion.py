"""Conversion measurement tests"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import conversion  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
PERIOD = 1.0


def square_clock(cycles):
    """A clock of period 1 with rising edges crossing mid-rail at 1, 2, 3 ..."""
    time, values = [0.0], [0.0]
    for edge in range(1, cycles + 1):
        time += [edge - 0.01, edge + 0.01, edge + 0.49, edge + 0.51]
        values += [0.0, VDD, VDD, 0.0]
    return time, values


class IdealCode(unittest.TestCase):
    def test_known_answer(self):
        # 2048 * 12 * 0.06 / (12 * 0.06 + 0.66) = 1068.52
        self.assertAlmostEqual(conversion.ideal_code(0.60, 0.66), 1068.522, places=2)

    def test_swapped_emitters_fail(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.ideal_code(0.66, 0.60)

    def test_garbled_input_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.ideal_code(float("nan"), 0.66)


class Decimation(unittest.TestCase):
    def test_first_bit_weighs_130(self):
        bits = [1] + [0] * 129
        self.assertEqual(conversion.decimate(bits), (130, 31))

    def test_last_bit_weighs_1(self):
        bits = [0] * 129 + [1]
        self.assertEqual(conversion.decimate(bits), (1, 0))

    def test_full_scale_saturates(self):
        self.assertEqual(conversion.decimate([1] * 130), (8515, 2047))

    def test_alternate_bits(self):
        # Ones at odd j: the sum of 131 - j over j = 1, 3, ... 129 is 4290
        bits = [1 - j % 2 for j in range(130)]
        self.assertEqual(conversion.decimate(bits), (4290, 1032))

    def test_short_stream_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.decimate([0, 1] * 64)


class Waveforms(unittest.TestCase):
    def test_crossings_rising_and_falling(self):
        time = [0, 1, 2, 3, 4]
        values = [0, 2, 0, 2, 0]
        self.assertEqual(conversion.crossings(time, values, 1, True), [0.5, 2.5])
        self.assertEqual(conversion.crossings(time, values, 1, False), [1.5, 3.5])

    def test_mean_of_a_ramp(self):
        time = [0.0, 1.0, 2.0]
        values = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(conversion.mean(time, values, 0.0, 2.0), 1.0)
        self.assertAlmostEqual(conversion.mean(time, values, 0.5, 1.0), 0.75)

    def test_mean_outside_the_record_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)

    def test_peak_in_both_signs(self):
        table = {"time": [0, 1, 2, 3], "p": [0.9, 0.5, 1.2, 0.9], "n": [0.9, 1.3, 0.9, 0.9]}
        self.assertAlmostEqual(conversion.peak_difference(table, "p", "n", 0, 3), 0.8)
        table["p"], table["n"] = table["n"], table["p"]
        self.assertAlmostEqual(conversion.peak_difference(table, "p", "n", 0, 3), 0.8)
        self.assertAlmostEqual(conversion.peak_difference(table, "p", "n", 1.5, 3), 0.3)


class Edges(unittest.TestCase):
    def table(self, release_fall):
        time, clk = square_clock(140)
        rst = [VDD if t < release_fall else 0.0 for t in time]
        # Hold bs flat inside each cycle so that interpolation between samples cannot blur it
        bs = [VDD if int(t - 1e-9) % 3 == 0 else 0.0 for t in time]
        return {"time": time, "clk": clk, "rst_int": rst, "bs": bs}

    def test_first_edge_is_the_release_of_rst(self):
        edges, period = conversion.conversion_edges(self.table(4.02), VDD, 0.5)
        self.assertAlmostEqual(edges[0], 4.0, places=6)
        self.assertAlmostEqual(edges[-1], 135.0, places=6)
        self.assertEqual(len(edges), 132)
        self.assertAlmostEqual(period, 1.0, places=6)

    def test_bits_are_read_before_their_edge(self):
        table = self.table(4.02)
        edges, period = conversion.conversion_edges(table, VDD, 0.5)
        # Edges 6, 7 and 8 read bs at 5.75, 6.75 and 7.75, which lie in cycles 5, 6 and 7
        bits = conversion.bits_at_edges(table, edges, period, VDD)
        self.assertEqual(bits[2:5], [0, 1, 0])

    def test_release_in_mid_cycle_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.conversion_edges(self.table(4.5), VDD, 0.5)

    def test_no_release_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.conversion_edges(self.table(1e9), VDD, 0.5)


class Code(unittest.TestCase):
    def table(self, code, valid=True, middle=None):
        table = {"time": [0.0, 1.0]}
        for bit in range(11):
            level = VDD if code >> bit & 1 else 0.0
            table[f"code{bit}"] = [level, level]
        table["valid"] = [VDD * valid] * 2
        if middle is not None:
            table[f"code{middle}"] = [0.9, 0.9]
        return table

    def test_bit_order(self):
        self.assertEqual(conversion.code_at(self.table(1029), 0.5, VDD), (1029, True))
        self.assertEqual(conversion.code_at(self.table(1), 0.5, VDD), (1, True))

    def test_level_between_rails_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.code_at(self.table(5, middle=3), 0.5, VDD)


class Table(unittest.TestCase):
    def read_text(self, text, names):
        """read_table on a temporary file that holds text."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.txt")
            with open(path, "w") as file:
                file.write(text)
            return conversion.read_table(path, names)

    def test_reads_named_columns(self):
        table = conversion.read_table(os.path.join(CASES, "conversion_table.txt"), ["clk", "bs"])
        self.assertEqual(table["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(table["bs"], [0.0, 0.9, 1.8])

    def test_missing_column_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            conversion.read_table(os.path.join(CASES, "conversion_table.txt"), ["valid"])

    def test_garbled_row_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            self.read_text("time clk bs\n0 0 0\n1e-9 1.8 x\n", ["clk", "bs"])

    def test_repeated_time_keeps_the_later_row(self):
        table = self.read_text("time clk bs\n0 0 0\n1e-9 0 0.2\n1e-9 1.8 1.6\n2e-9 1.8 1.8\n", ["clk", "bs"])
        self.assertEqual(table["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(table["bs"], [0.0, 1.6, 1.8])

    def test_time_going_backwards_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            self.read_text("time clk bs\n0 0 0\n2e-9 1.8 1.8\n1e-9 0 0\n", ["clk", "bs"])

    def test_empty_file_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            self.read_text("", ["clk"])


class LatchChanges(unittest.TestCase):
    """A window that is high from 0.2 to 0.4 of each unit cycle, and a line that changes in it."""

    def table(self, glitch_at=None, glitch_level=0.0):
        time, window, line = [], [], []
        for cycle in range(6):
            for share in (0.0, 0.19, 0.21, 0.3, 0.39, 0.41, 0.6, 0.8):
                t = cycle + share
                time.append(t)
                window.append(VDD if 0.2 < share < 0.4 else 0.0)
                line.append(VDD if (cycle % 2 and share > 0.3) or (cycle % 2 == 0 and share <= 0.3) else 0.0)
        if glitch_at is not None:
            index = min(range(len(time)), key=lambda i: abs(time[i] - glitch_at))
            line[index] = glitch_level
        return {"time": time, "window": window, "line": line}

    def test_changes_inside_the_window_pass(self):
        print("checking that a line that changes only in its window counts 0")
        self.assertEqual(conversion.changes_outside(self.table(), "line", "window", VDD, 0.0, guard=0.01), 0)

    def test_glitch_outside_the_window_counts(self):
        print("checking that a glitch to mid-rail outside the window counts once")
        table = self.table(glitch_at=2.6, glitch_level=0.7)
        self.assertEqual(conversion.changes_outside(table, "line", "window", VDD, 0.0, guard=0.01), 1)

    def test_swapped_window_counts_every_change(self):
        print("checking that the line read against the inverse window counts its changes")
        table = self.table()
        table["window"] = [VDD - value for value in table["window"]]
        self.assertGreaterEqual(conversion.changes_outside(table, "line", "window", VDD, 0.0, guard=0.01), 5)

    def test_spans_before_start_are_skipped(self):
        print("checking that spans that begin before start are not read")
        table = self.table(glitch_at=0.6, glitch_level=VDD)
        self.assertEqual(conversion.changes_outside(table, "line", "window", VDD, 1.0, guard=0.01), 0)
        self.assertEqual(conversion.changes_outside(table, "line", "window", VDD, 0.0, guard=0.01), 1)

    def test_missing_column_fails(self):
        with self.assertRaises(KeyError):
            conversion.changes_outside(self.table(), "line", "phic", VDD, 0.0)


class SensorAndSummingNodes(unittest.TestCase):
    def test_sampled_mean(self):
        table = {"time": [0.0, 1.0, 2.0], "e1": [0.60, 0.62, 0.64]}
        self.assertAlmostEqual(conversion.sampled_mean(table, "e1", [0.5, 1.5]), 0.62)
        with self.assertRaises(conversion.MeasurementError):
            conversion.sampled_mean(table, "e1", [])

    def test_gated_peak_reads_only_the_gate(self):
        print("checking the summing-node excursion in both signs and only while the gate is high")
        table = {"time": [0, 1, 2, 3], "sp": [0.90, 0.95, 0.70, 0.90], "sn": [0.90, 0.80, 0.90, 1.30],
                 "vcm": [0.9] * 4, "phi2": [0.0, VDD, VDD, 0.0]}
        self.assertAlmostEqual(conversion.gated_peak(table, ["sp", "sn"], "vcm", "phi2", VDD, 0, 3), 0.2)
        table["sp"], table["sn"] = table["sn"], table["sp"]
        self.assertAlmostEqual(conversion.gated_peak(table, ["sp", "sn"], "vcm", "phi2", VDD, 0, 3), 0.2)
        table["phi2"] = [0.0] * 4
        with self.assertRaises(conversion.MeasurementError):
            conversion.gated_peak(table, ["sp", "sn"], "vcm", "phi2", VDD, 0, 3)

    def test_lowest(self):
        table = {"time": [0, 1, 2], "e1": [0.6, 0.4, 0.5]}
        self.assertAlmostEqual(conversion.lowest(table, "e1", 0, 2), 0.4)
        self.assertAlmostEqual(conversion.lowest(table, "e1", 1.5, 2), 0.5)
        with self.assertRaises(conversion.MeasurementError):
            conversion.lowest(table, "e1", 3, 4)


class PassGate(unittest.TestCase):
    def test_open_while_either_device_is_on(self):
        print("checking that a latch counts as open from the first device on to the last off")
        table = {"en": [0.0, 0.0, 1.8, 1.8, 0.0], "enb": [1.8, 0.0, 0.0, 1.8, 1.8]}
        self.assertEqual(conversion.pass_gate_open(table, "en", "enb", VDD), [0.0, 1.8, 1.8, 1.8, 0.0])

    def test_latch_change_before_the_enable_crosses_is_caused(self):
        print("checking that a line that moves once enb has fallen, before en rises, counts 0")
        time = [0.0, 1.0, 1.9, 2.0, 2.1, 2.5, 3.0, 4.0, 5.0]
        en = [0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0]
        enb = [1.8, 1.8, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8]
        line = [0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
        flat = [0.0] * len(time)
        table = {"time": time, "en": en, "enb": enb, "hen": en, "henb": enb, "bsh": flat,
                 "bs": flat, "phic": en, "sel0": line}
        self.assertEqual(conversion.latch_changes(table, ["sel0"], VDD, 0.0),
                         {"bs": 0, "bsh": 0, "sel0": 0})
        table["en"], table["enb"] = flat, [1.8] * len(time)
        with self.assertRaises(conversion.MeasurementError):
            conversion.latch_changes(table, ["sel0"], VDD, 0.0)


if __name__ == "__main__":
    unittest.main()
