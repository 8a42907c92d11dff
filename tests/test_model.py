"""Real-number model: its loop against the ideal loop, the chopper against ota1's offset, and its inputs"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_run  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
CYCLES = 130
WEIGHTS = CYCLES * (CYCLES + 1) // 2


def parameters(folder, name, **changes):
    """The nominal parameter file with some values changed, written into folder."""
    lines = []
    for line in NOMINAL.read_text().split("\n"):
        key = line.split(" ", 1)[0]
        if key in changes:
            value = changes.pop(key)
            if value is None:
                continue
            line = f"{key} {value!r}"
        lines.append(line)
    if changes:
        raise KeyError(f"no parameters {sorted(changes)} in {NOMINAL}")
    path = Path(folder) / f"{name}.params"
    path.write_text("\n".join(lines))
    return path


def ideal_loop(dveb, veb2, unit_over_integration, int2_gain=0.5, k=2.0):
    """Code of an ideal second-order loop: matched units, no offset, infinite gain, the same filter."""
    x1 = x2 = 0.0
    weighted = 0
    for cycle in range(1, CYCLES + 1):
        bit = x2 + k * x1 > 0
        x2 += int2_gain * x1
        x1 += 2 * unit_over_integration * (-veb2 if bit else 12 * dveb)
        weighted += (CYCLES + 1 - cycle) * bit
    return weighted, min(2047, round(2048 * weighted / WEIGHTS))


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_known_mu_gives_the_ideal_loops_code(self):
        ideal = parameters(self.work, "ideal", ota1_gain=1e15, pnp_re=0.0)
        temps = [0.0, 12.5, 35.0, 51.0, 70.0]
        for simulator in model_run.SIMULATORS:
            print(f"model: known mu in {simulator}")
            points = model_run.convert(self.work / simulator, ideal, [(temp, 1.8) for temp in temps], 8, simulator)
            for point in points:
                weighted, code = ideal_loop(point["dveb"], point["veb2"], 0.14 / 0.7)
                self.assertEqual(point["weighted"], weighted, f"{simulator} at {point['temp']} C")
                self.assertEqual(point["code"], code)
                self.assertLess(abs(point["code"] - 2048 * point["mu"]), 1.0)
            self.assertAlmostEqual(points[2]["mu"], 0.4989, delta=0.001)

    def test_chopper_holds_ota1_offset_below_half_an_lsb(self):
        # mu from 0.48 to 0.51 in about 100 steps, with 5 mV of ota1 offset (DR1)
        offset = parameters(self.work, "offset", ota1_offset=0.005)
        temps = [20 + 0.25 * step for step in range(100)]
        points = model_run.convert(self.work / "offset", offset, [(temp, 1.8) for temp in temps], 8)
        errors = [abs(2048 * point["weighted"] / WEIGHTS - 2048 * point["mu"]) for point in points]
        mus = [point["mu"] for point in points]
        print(f"model: mu {min(mus):.4f} to {max(mus):.4f} with 5 mV offset, largest code error {max(errors):.3f} LSB")
        self.assertLess(min(mus), 0.48)
        self.assertGreater(max(mus), 0.51)
        self.assertLess(max(errors), 0.5)

    def test_offset_without_chopping_would_show(self):
        # the same offset with the chopper held still moves the code by several LSB, so the test above can fail
        offset = parameters(self.work, "unchopped", ota1_offset=0.005)
        held = self.work / "held"
        held.mkdir(exist_ok=True)
        source = (ROOT / "rtl" / "padtempadc_model.sv").read_text()
        marker = "(chop ? -1.0 : 1.0) * ota1_offset"
        self.assertEqual(source.count(marker), 1)
        copy = held / "padtempadc_model.sv"
        copy.write_text("// Deliberate test bug: the chopper is held still, so ota1's offset is not cancelled\n"
                        + source.replace(marker, "1.0 * ota1_offset"))
        original = model_run.SOURCES
        model_run.SOURCES = [original[0], copy, original[2]]
        try:
            points = model_run.convert(held, offset, [(35.0, 1.8)], 8)
        finally:
            model_run.SOURCES = original
        error = 2048 * points[0]["weighted"] / WEIGHTS - 2048 * points[0]["mu"]
        print(f"model: unchopped 5 mV offset gives {error:+.2f} LSB")
        self.assertGreater(abs(error), 3)

    def test_trim_code_moves_the_bias(self):
        points = model_run.convert(self.work / "trim", NOMINAL, [(35.0, 1.8)], 0)
        self.assertAlmostEqual(points[0]["ie1"], 250e-9 * 2.718281828 ** -0.4, delta=1e-10)

    def test_missing_file_or_parameter_fails(self):
        with self.assertRaises(model_run.ModelError):
            model_run.convert(self.work / "none", self.work / "absent.params", [(35.0, 1.8)], 8)
        lacking = parameters(self.work, "lacking", pnp_eg=None)
        with self.assertRaisesRegex(model_run.ModelError, "pnp_eg"):
            model_run.convert(self.work / "lacking", lacking, [(35.0, 1.8)], 8)
        twice = self.work / "twice.params"
        twice.write_text(NOMINAL.read_text() + "\npnp_n 1.0\n")
        with self.assertRaisesRegex(model_run.ModelError, "twice"):
            model_run.convert(self.work / "twice", twice, [(35.0, 1.8)], 8)
        garbled = self.work / "garbled.params"
        garbled.write_text(NOMINAL.read_text().replace("pnp_n 1.028", "pnp_n one"))
        with self.assertRaises(model_run.ModelError):
            model_run.convert(self.work / "garbled", garbled, [(35.0, 1.8)], 8)

    def test_garbled_output_fails(self):
        good = ("point 35.000 1.8000 code 1022 weighted 4248 mu 0.498872704 dveb 5.676e-02 veb2 6.842e-01 "
                "ie1 2.5e-07 ie2 2.0e-06 x1_peak 0.35122\nmodel_sweep: done\n")
        self.assertEqual(model_run.read_points(good)[0]["code"], 1022)
        for text in (good.replace("code 1022", "code 10x2"), good.replace("model_sweep: done\n", ""),
                     good.replace("weighted 4248", "weighted 4248.5")):
            with self.assertRaises(model_run.ModelError):
                model_run.read_points(text)


if __name__ == "__main__":
    unittest.main()
