"""Tests of the ramp-weighted charge measure"""

import itertools
import os
import tempfile
import unittest

from measure import int1_charge

CASES = os.path.join(os.path.dirname(__file__), "cases")
BITS = int1_charge.read_bits(os.path.join(CASES, "int1_chop_bits.txt"))
UP, DOWN = 0.2736, 0.2600


def record(bits, offset=0.0, signs=None, level=0.0):
    """x1 of an ideal integrator, with an offset step of the given sign in each cycle and the
    summing-node offset (level) that shows at the output in each chopper state."""
    signs = signs or [1] * len(bits)
    charge, x1 = 0.0, [0.0]
    for bit, sign in zip(bits, signs):
        charge += (UP if bit == 0 else -DOWN) + offset * sign
        x1.append(charge + level * sign)
    return x1


def chopper_signs():
    return [int1_charge.chopper_sign(cycle) for cycle in range(1, int1_charge.CYCLES + 1)]


class RampCharge(unittest.TestCase):
    def test_known_record(self):
        print("checking R and F of an ideal record against the closed form")
        weights = [int1_charge.CYCLES + 1 - j for j in range(1, int1_charge.CYCLES + 1)]
        code_sum = sum(weight * bit for weight, bit in zip(weights, BITS))
        x1 = record(BITS)
        self.assertAlmostEqual(int1_charge.ramp_charge(x1, BITS), UP * (8515 - code_sum) - DOWN * code_sum, places=9)
        self.assertAlmostEqual(int1_charge.full_scale(x1, BITS), UP + DOWN, places=12)
        self.assertAlmostEqual(int1_charge.ratio(x1, BITS), 8515 * UP / (UP + DOWN) - code_sum, places=7)

    def test_reversed_integrator_fails(self):
        print("checking that an integrator of the wrong sign is refused")
        x1 = [-value for value in record(BITS)]
        with self.assertRaises(ValueError):
            int1_charge.full_scale(x1, BITS)

    def test_chopped_offset_cancels(self):
        print("checking that a chopped offset leaves 1/8515 and a stuck one 8515/8515")
        offset = 0.013
        clean = record(BITS)
        chopped = record(BITS, offset, chopper_signs(), level=0.005)
        stuck = record(BITS, offset)
        weighted = sum((131 - j) * sign for j, sign in enumerate(chopper_signs(), 1))
        self.assertEqual(abs(weighted), 1)
        expected_chopped = 2048 * offset * abs(weighted) / (UP + DOWN) / 8515
        self.assertAlmostEqual(int1_charge.full_scale(chopped, BITS), UP + DOWN, places=12)
        self.assertAlmostEqual(int1_charge.error_lsb(chopped, clean, BITS), expected_chopped, places=9)
        self.assertAlmostEqual(int1_charge.error_lsb(stuck, clean, BITS), 2048 * offset / (UP + DOWN), delta=0.05)
        self.assertGreater(int1_charge.error_lsb(stuck, clean, BITS), 40)

    def test_gain_error_cancels_in_ratio(self):
        print("checking that a gain change of x1 alone does not move R/F")
        x1 = record(BITS)
        doubled = [2 * value for value in x1]
        self.assertAlmostEqual(int1_charge.error_lsb(doubled, x1, BITS), 0.0, places=9)

    def test_chopper_sign(self):
        print("checking the chopper pattern + - - + from the first integration cycle")
        self.assertEqual(chopper_signs()[:8], [1, -1, -1, 1, 1, -1, -1, 1])
        self.assertEqual(sum(chopper_signs()), 0)

    def test_short_record_fails(self):
        print("checking that a short record or bit list is refused")
        x1 = record(BITS)
        with self.assertRaises(ValueError):
            int1_charge.ramp_charge(x1[:-1], BITS)
        with self.assertRaises(ValueError):
            int1_charge.full_scale(x1[:-1], BITS[:-1])
        with self.assertRaises(ValueError):
            int1_charge.full_scale(record([0] * 130), [0] * 130)

    def test_read_samples(self):
        print("checking the reading of printed samples, whole, short and garbled")
        text = "\n".join(f"x1_{index} = {0.001 * index:e}" for index in range(131))
        self.assertAlmostEqual(int1_charge.read_samples(text)[130], 0.130)
        with self.assertRaises(ValueError):
            int1_charge.read_samples(text.replace("x1_77 =", "x1_77x ="))
        with self.assertRaises(ValueError):
            int1_charge.read_samples(text.replace("x1_5 = 5.000000e-03", "x1_5 = nan(3)"))
        with self.assertRaises(ValueError):
            int1_charge.read_samples("")

    def test_read_bits(self):
        print("checking the bit file: 130 bits near a density of 0.49")
        self.assertEqual(len(BITS), 130)
        self.assertAlmostEqual(sum(BITS) / 130, 0.49, delta=0.01)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bits.txt")
            with open(path, "w") as file:
                file.write("# bad\n0102\n")
            with self.assertRaises(ValueError):
                int1_charge.read_bits(path)
            with self.assertRaises(FileNotFoundError):
                int1_charge.read_bits(os.path.join(folder, "absent.txt"))


if __name__ == "__main__":
    unittest.main()
