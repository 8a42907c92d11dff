"""Temperature error after the one-point trim"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import accuracy_sensitivity  # noqa: E402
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


def with_mu(code_of, supplies=(1.62, 1.8, 1.98)):
    """Points whose mu gives the unrounded code code_of(temp, vdd), and whose code is that rounded."""
    found = points(code_of, supplies)
    for point in found:
        point["mu"] = point["code"] / conversion.FULL_SCALE
        point["code"] = round(point["code"])
    return found


class Unrounded(unittest.TestCase):
    def test_offset_between_codes_is_trimmed_exactly(self):
        print("accuracy: an unrounded code 7.4 high everywhere reads true; the rounded one does not")
        found = with_mu(lambda temp, vdd: accuracy.code_for(temp) + 7.4)
        offset, errors = accuracy.unrounded_errors(found)
        self.assertAlmostEqual(offset, 7.4, places=9)
        self.assertLess(abs(accuracy.worst(errors)[2]), 1e-9)
        _, rounded = accuracy.trimmed_errors(found)
        self.assertGreater(abs(accuracy.worst(rounded)[2]), 0.05)

    def test_one_code_high_at_one_point(self):
        print("accuracy: one code high at 70 C and 1.62 V reads one LSB of the transfer warm")
        def high(temp, vdd):
            return accuracy.code_for(temp) + (1 if (temp, vdd) == (70, 1.62) else 0)
        _, errors = accuracy.unrounded_errors(with_mu(high))
        temp, vdd, error = accuracy.worst(errors)
        code = accuracy.code_for(70)
        self.assertEqual((temp, vdd), (70.0, 1.62))
        self.assertAlmostEqual(error, accuracy.temperature_fit.C1 + accuracy.temperature_fit.C2 * (2 * code + 1), places=9)
        self.assertTrue(0.30 < error < 0.37)

    def test_worst_in_both_orders(self):
        print("accuracy: the larger unrounded error is picked whatever the order of the points")
        def mixed(temp, vdd):
            if (temp, vdd) == (70, 1.62):
                return accuracy.code_for(temp) + 1.0
            if (temp, vdd) == (0, 1.98):
                return accuracy.code_for(temp) - 1.5
            return accuracy.code_for(temp)
        found = with_mu(mixed)
        for order in (found, list(reversed(found))):
            temp, vdd, error = accuracy.worst(accuracy.unrounded_errors(order)[1])
            self.assertEqual((temp, vdd), (0.0, 1.98))
            self.assertAlmostEqual(error, -0.50, delta=0.02)

    def test_garbled_or_missing_mu_fails(self):
        print("accuracy: refusing a missing, garbled or impossible mu")
        for bad in ("0.49x", None, float("nan"), 1.2, 0.0, True):
            found = with_mu(lambda temp, vdd: accuracy.code_for(temp))
            found[5]["mu"] = bad
            with self.assertRaises(conversion.MeasurementError):
                accuracy.unrounded_errors(found)
        found = with_mu(lambda temp, vdd: accuracy.code_for(temp))
        del found[7]["mu"]
        with self.assertRaises(conversion.MeasurementError):
            accuracy.unrounded_errors(found)
        without = [point for point in with_mu(lambda temp, vdd: accuracy.code_for(temp)) if point["temp"] != 35.0]
        with self.assertRaises(conversion.MeasurementError):
            accuracy.unrounded_errors(without)


class Sensitivity(unittest.TestCase):
    LOG = "model: trim code 8\ntrim_code = 8\nerror_c = 0.4413\nerror_unrounded_c = 0.1071\n"

    def test_reads_the_bench_figures(self):
        print("accuracy_sensitivity: reading the trim code and the error from a bench log")
        self.assertEqual(accuracy_sensitivity.trim_code(self.LOG), 8)
        self.assertEqual(accuracy_sensitivity.printed(self.LOG, "error_c"), 0.4413)

    def test_bad_logs_fail(self):
        print("accuracy_sensitivity: refusing a missing, repeated, garbled or impossible trim code")
        for log in ("error_c = 0.44\n", self.LOG + "trim_code = 9\n", "trim_code = 8x\n", "trim_code = 16\n",
                    "trim_code = 7.5\n"):
            with self.assertRaises(accuracy_sensitivity.SensitivityError):
                accuracy_sensitivity.trim_code(log)

    def test_scaled_parameters(self):
        print("accuracy_sensitivity: scaling named parameters and leaving the rest")
        params = {"res_tc1": -2.5e-3, "res_tc2": 2.8e-6, "ie_ratio": 8.0}
        changed = accuracy_sensitivity.scaled(params, {"res_tc1": 1.2, "res_tc2": 1.2})
        self.assertAlmostEqual(changed["res_tc1"], -3.0e-3, places=12)
        self.assertAlmostEqual(changed["res_tc2"], 3.36e-6, places=15)
        self.assertEqual(changed["ie_ratio"], 8.0)
        self.assertEqual(params["res_tc1"], -2.5e-3)
        self.assertAlmostEqual(accuracy_sensitivity.scaled(params, {"ie_ratio": 0.99})["ie_ratio"], 7.92, places=12)
        with self.assertRaises(accuracy_sensitivity.SensitivityError):
            accuracy_sensitivity.scaled(params, {"res_tc3": 1.2})

    def test_cases(self):
        print("accuracy_sensitivity: the coefficient at 0.8 and 1.2 times, and IE2/IE1 1% high and low")
        cases = dict(accuracy_sensitivity.CASES)
        self.assertEqual(cases["nominal"], {})
        self.assertEqual(cases["res_tc x0.8"], {"res_tc1": 0.8, "res_tc2": 0.8})
        self.assertEqual(cases["res_tc x1.2"], {"res_tc1": 1.2, "res_tc2": 1.2})
        self.assertEqual(cases["ie_ratio +1%"], {"ie_ratio": 1.01})
        self.assertEqual(cases["ie_ratio -1%"], {"ie_ratio": 0.99})

    def test_run_folder_must_be_one(self):
        print("accuracy_sensitivity: finding exactly one model run under a folder")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(accuracy_sensitivity.SensitivityError):
                accuracy_sensitivity.run_folder(folder)
            run = Path(folder) / "spec" / "model" / "tt_1v80_27C"
            run.mkdir(parents=True)
            (run / "model.params").write_text("")
            self.assertEqual(accuracy_sensitivity.run_folder(folder), run)
            other = Path(folder) / "spec" / "model" / "tt_1v80_27C_1"
            other.mkdir()
            (other / "model.params").write_text("")
            with self.assertRaises(accuracy_sensitivity.SensitivityError):
                accuracy_sensitivity.run_folder(folder)

    def test_worst_of_both_codes(self):
        print("accuracy_sensitivity: the worst rounded and unrounded errors of one set of points")
        def high(temp, vdd):
            return accuracy.code_for(temp) + (1 if (temp, vdd) == (70, 1.62) else 0) + 0.3
        rounded, unrounded = accuracy_sensitivity.worst_errors(with_mu(high))
        self.assertEqual(unrounded[:2], (70.0, 1.62))
        self.assertTrue(0.30 < unrounded[2] < 0.37)
        self.assertGreaterEqual(abs(rounded[2]), 0.2)


if __name__ == "__main__":
    unittest.main()
