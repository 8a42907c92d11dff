"""Temperature of a code"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversion, temperature, temperature_fit  # noqa: E402


class Temperature(unittest.TestCase):
    def test_points_give_their_temperatures(self):
        # the fit passes within 0.05 C of each point; a factor of 2 or a swapped sign would not
        for temp, code in temperature_fit.POINTS:
            self.assertAlmostEqual(temperature.temperature_c(round(code)), temp, delta=0.25)

    def test_rises_with_the_code(self):
        # the codes of the fit's end points, which scripts/fit_temperature.py writes at 0 and 70 C
        low, high = (round(code) for _, code in (temperature_fit.POINTS[0], temperature_fit.POINTS[-1]))
        self.assertLess(temperature.temperature_c(low), temperature.temperature_c(high))
        self.assertAlmostEqual(temperature.temperature_c(high) - temperature.temperature_c(low), 70, delta=0.5)

    def test_out_of_range_or_not_a_code_fails(self):
        for code in (-1, 2048, 990.4, "990", None, True):
            with self.assertRaises(conversion.MeasurementError):
                temperature.temperature_c(code)

    def test_code_in_log(self):
        self.assertEqual(temperature.code_in_log("trim_code = 8\ncode = 990\ncode_ideal = 990.4\n"), 990)

    def test_missing_or_repeated_code_fails(self):
        for text in ("code_ideal = 990.4\n", "code = 990\ncode = 991\n", "code = 9x0\n"):
            with self.assertRaises(conversion.MeasurementError):
                temperature.code_in_log(text)


if __name__ == "__main__":
    unittest.main()
