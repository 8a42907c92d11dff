"""Bus line overlap tests"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import bus_lines, conversion  # noqa: E402

VDD = 1.8


def lines(d_overlap=0.0, v_overlap=0.0):
    """Both lines move once, with the given level reached by sample and move together."""
    return {"time": [0, 1, 2, 3, 4, 5],
            "dsamp": [VDD, 0.0, d_overlap, 0.0, VDD, VDD], "dmove": [0.0, 0.0, d_overlap, VDD, 0.0, 0.0],
            "vsamp": [VDD, VDD, VDD, v_overlap, 0.0, VDD], "vmove": [0.0, 0.0, 0.0, v_overlap, VDD, 0.0]}


class Overlap(unittest.TestCase):
    def test_clean_lines_give_zero(self):
        print("checking that lines that break before they make overlap by 0 V")
        self.assertEqual(bus_lines.line_overlap(lines(), VDD), 0.0)

    def test_worst_line_in_both_orders(self):
        print("checking that the worse of the two lines is reported, whichever it is")
        self.assertAlmostEqual(bus_lines.line_overlap(lines(d_overlap=0.9, v_overlap=0.3), VDD), 0.9)
        self.assertAlmostEqual(bus_lines.line_overlap(lines(d_overlap=0.3, v_overlap=0.9), VDD), 0.9)

    def test_line_that_never_moves_fails(self):
        print("checking that a record in which a move switch never closes fails")
        table = lines()
        table["vmove"] = [0.0] * 6
        with self.assertRaises(conversion.MeasurementError):
            bus_lines.line_overlap(table, VDD)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_VDD"] = str(VDD)
            with self.assertRaises(OSError):
                bus_lines.main(folder)


if __name__ == "__main__":
    unittest.main()
