"""Temperature error after the one-point trim"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import accuracy, conversion  # noqa: E402

TEMPS = range(0, 75, 5)


def points(code_of, supplies=(1.62, 1.8, 1.98)):
    return [{"temp": float(temp), "vdd": vdd, "code": code_of(temp, vdd)} for vdd in supplies for temp in TEMPS]


class Accuracy(unittest.TestCase):
    def test_transfer_inverts(self):
        for temp in (0.0, 35.0, 70.0):
            self.assertAlmostEqual(accuracy.transfer(accuracy.code_for(temp)), temp, places=9)

    def test_constant_offset_is_trimmed_away(self):
        print("accuracy: a part 7.4 codes high everywhere reads true after the trim")
        offset, errors = accuracy.trimmed_errors(points(lambda temp, vdd: accuracy.code_for(temp) + 7.4))
        self.assertAlmostEqual(offset, 7.4, places=9)
        self.assertLess(abs(accuracy.worst(errors)[2]), 1e-9)

    def test_gain_error_grows_away_from_the_trim_point(self):
        # codes 2% steeper about 35 C: at 70 C the error is 2% of 35 C, plus the fit's own bend
        def steep(temp, vdd):
            return accuracy.code_for(35) + 1.02 * (accuracy.code_for(temp) - accuracy.code_for(35))
        _, errors = accuracy.trimmed_errors(points(steep))
        temp, _, error = accuracy.worst(errors)
        self.assertIn(temp, (0.0, 70.0))
        self.assertAlmostEqual(abs(error), 0.7, delta=0.05)
        hot = [e for t, v, e in errors if t == 70.0][0]
        cold = [e for t, v, e in errors if t == 0.0][0]
        self.assertGreater(hot, 0)
        self.assertLess(cold, 0)

    def test_supply_error_is_kept(self):
        # 1.62 V reads 3 codes low everywhere, and the trim at 1.8 V cannot see it
        _, errors = accuracy.trimmed_errors(points(lambda temp, vdd: accuracy.code_for(temp) - (3 if vdd == 1.62 else 0)))
        temp, vdd, error = accuracy.worst(errors)
        self.assertEqual(vdd, 1.62)
        self.assertAlmostEqual(error, -3 * 0.33, delta=0.06)

    def test_worst_in_both_orders(self):
        errors = [(0.0, 1.8, 0.4), (70.0, 1.8, -1.1), (35.0, 1.8, 0.9)]
        self.assertEqual(accuracy.worst(errors)[2], -1.1)
        self.assertEqual(accuracy.worst(list(reversed(errors)))[2], -1.1)

    def test_missing_or_repeated_trim_point_fails(self):
        without = [point for point in points(lambda t, v: accuracy.code_for(t)) if point["temp"] != 35.0]
        with self.assertRaises(conversion.MeasurementError):
            accuracy.trimmed_errors(without)
        with self.assertRaises(conversion.MeasurementError):
            accuracy.trimmed_errors(points(lambda t, v: accuracy.code_for(t), supplies=(1.8, 1.8)))

    def test_garbled_point_fails(self):
        broken = points(lambda t, v: accuracy.code_for(t))
        broken[3]["code"] = "9o0"
        with self.assertRaises(conversion.MeasurementError):
            accuracy.trimmed_errors(broken)
        with self.assertRaises(conversion.MeasurementError):
            accuracy.worst([])
        with self.assertRaises(conversion.MeasurementError):
            accuracy.transfer(2048)


if __name__ == "__main__":
    unittest.main()
