"""Trim search: code choice, log reading and error figure"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
SEARCH_NAMES = [f"{kind}_{code}" for code in range(16) for kind in ("master", "early")]


class CodeChoice(unittest.TestCase):
    def test_nearest_lies_below(self):
        self.assertEqual(trim.pick_code([200.0, 230.0, 247.0, 254.0, 280.0]), 2)

    def test_nearest_lies_above(self):
        self.assertEqual(trim.pick_code([200.0, 230.0, 245.0, 252.0, 280.0]), 3)

    def test_nearest_in_both_orders(self):
        currents = [170.0, 190.0, 248.5, 262.0, 350.0]
        self.assertEqual(trim.pick_code(currents), 2)
        self.assertEqual(trim.pick_code(currents[::-1]), 2)

    def test_tie_takes_the_lower_code(self):
        self.assertEqual(trim.pick_code([237.5, 262.5]), 0)
        self.assertEqual(trim.pick_code([100.0, 237.5, 262.5, 400.0]), 1)

    def test_far_codes_are_not_chosen(self):
        currents = [125.0 * 1.05 ** code for code in range(16)]
        code = trim.pick_code(currents)
        self.assertLessEqual(abs(currents[code] - 250.0), min(abs(current - 250.0) for current in currents))
        self.assertEqual(code, 14)

    def test_no_currents_raises(self):
        with self.assertRaises(ValueError):
            trim.pick_code([])


class ErrorFigure(unittest.TestCase):
    def test_error_pct_known_answers(self):
        self.assertEqual(trim.error_pct(250.0), 0.0)
        self.assertAlmostEqual(trim.error_pct(260.0), 4.0)
        self.assertAlmostEqual(trim.error_pct(240.0), 4.0)
        self.assertAlmostEqual(trim.error_pct(125.0), 50.0)


class LogReading(unittest.TestCase):
    def test_good_log_reads_every_code(self):
        values = trim.read_values((CASES / "trim_search_good.log").read_text(), SEARCH_NAMES)
        self.assertEqual(len(values), 32)
        self.assertAlmostEqual(values["master_0"], 1.677539e-07, delta=1e-13)
        self.assertAlmostEqual(values["master_8"], 2.4902e-07, delta=1e-13)
        currents = [values[f"master_{code}"] * 1e9 for code in range(16)]
        self.assertTrue(all(later > earlier for earlier, later in zip(currents, currents[1:])))
        self.assertEqual(trim.pick_code(currents), 8)

    def test_missing_value_raises(self):
        text = (CASES / "trim_search_missing.log").read_text()
        with self.assertRaisesRegex(trim.SimulationError, "master_12"):
            trim.read_values(text, SEARCH_NAMES)

    def test_garbled_value_raises(self):
        text = (CASES / "trim_search_garbled.log").read_text()
        with self.assertRaisesRegex(trim.SimulationError, "master_9"):
            trim.read_values(text, SEARCH_NAMES)

    def test_error_line_raises_even_with_values(self):
        text = (CASES / "trim_search_good.log").read_text() + "\nError: measure  master_7  (FIND)  : out of interval\n"
        with self.assertRaisesRegex(trim.SimulationError, "ngspice reported"):
            trim.read_values(text, SEARCH_NAMES)

    def test_timestep_failure_raises(self):
        text = (CASES / "trim_search_good.log").read_text() + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n"
        with self.assertRaises(trim.SimulationError):
            trim.read_values(text, SEARCH_NAMES)

    def test_cosim_library_load_failure_raises(self):
        for line in ("Cannot open shared library build/cosim/padtempadc_ctrl_cosim.so",
                     "d_cosim failed to load padtempadc_ctrl_cosim.so"):
            with self.assertRaises(trim.SimulationError):
                trim.read_values((CASES / "trim_search_good.log").read_text() + "\n" + line + "\n", SEARCH_NAMES)

    def test_unsettled_current_raises(self):
        with self.assertRaisesRegex(trim.SimulationError, "settled"):
            trim._check_settled(2.50e-7, 2.40e-7, "the master current")
        trim._check_settled(2.500e-7, 2.499e-7, "the master current")


class StepFigures(unittest.TestCase):
    def test_rising_codes_known_answer(self):
        largest, monotonic = trim.step_figures([100.0, 105.0, 110.0, 121.0])
        self.assertAlmostEqual(largest, 10.0)
        self.assertTrue(monotonic)

    def test_falling_codes_take_the_lower_current(self):
        largest, monotonic = trim.step_figures([121.0, 110.0, 105.0, 100.0])
        self.assertAlmostEqual(largest, 10.0)
        self.assertTrue(monotonic)

    def test_largest_step_found_in_both_orders(self):
        currents = [200.0, 210.0, 240.0, 250.0]
        self.assertAlmostEqual(trim.step_figures(currents)[0], 30 / 210 * 100)
        self.assertAlmostEqual(trim.step_figures(currents[::-1])[0], 30 / 210 * 100)

    def test_a_step_back_is_not_monotonic(self):
        self.assertFalse(trim.step_figures([100.0, 105.0, 104.0, 110.0])[1])
        self.assertFalse(trim.step_figures([110.0, 104.0, 105.0, 100.0])[1])
        self.assertFalse(trim.step_figures([100.0, 100.0, 105.0])[1])

    def test_bad_currents_raise(self):
        for currents in ([], [250.0], [250.0, 0.0], [250.0, float("nan")], [-5.0, 250.0]):
            with self.assertRaises(ValueError):
                trim.step_figures(currents)


class KitResistorModel(unittest.TestCase):
    def header(self, folder, model_text):
        models = Path(folder) / "models_resistors.spice"
        models.write_text(model_text)
        header = Path(folder) / "header.spice"
        header.write_text(f"* tt\n.param MC_MM_SWITCH=0\n.include {models}\n")
        return header

    def test_body_coefficients_are_read(self):
        with tempfile.TemporaryDirectory() as folder:
            header = self.header(folder, ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25\n"
                                         ".model resbody r tc1 = {-1.47e-3-5e-7*rs} tc2 = 2.7e-6 tnom = 25\n")
            self.assertEqual(trim.kit_body_model(header), ("{-1.47e-3-5e-7*rs}", "2.7e-6"))

    def test_missing_body_model_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            header = self.header(folder, ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25\n")
            with self.assertRaisesRegex(trim.SimulationError, "body model"):
                trim.kit_body_model(header)

    def test_header_without_resistor_models_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt\n.include models_fet.spice\n")
            with self.assertRaisesRegex(trim.SimulationError, "no resistor models"):
                trim.kit_body_model(header)


class InputStacks(unittest.TestCase):
    def test_each_output_gets_its_block_devices(self):
        cards = trim.input_stacks({"iota1": "a", "iota2": "b", "ivcm": "c"})
        self.assertEqual(len(cards), 4)
        self.assertTrue(cards[0].startswith("xload_ota1 a a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1"))
        self.assertTrue(cards[1].startswith("xload_ota2 b b load_ota2_ref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5"))
        self.assertIn("w=2 l=8 nf=2", cards[2])
        self.assertTrue(cards[3].startswith("xload_vcm c c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4"))

    def test_junction_areas_follow_the_fingers(self):
        card = trim.input_stacks({"iota2": "b"})[1]
        self.assertIn("ad=0.29 as=0.58", card)
        self.assertEqual(trim.input_stacks({}), [])


if __name__ == "__main__":
    unittest.main()
