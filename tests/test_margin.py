"""Tests of the loop-gain margins"""

import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

from measure import margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def sweep(start=1e-3, stop=1e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def probe_runs(gain, pole1, pole2, frequencies, sign=1):
    """Both injections for a transconductor gm(s) = g/(1 + s/p2) into g_out + Y_load, whose loop
    gain is sign * gain / ((1 + s/p1)(1 + s/p2))."""
    total = 1e-6
    out, load = 0.3 * total, 0.7 * total
    voltage, current = {"va": [], "vb": [], "ip": []}, {"va": [], "vb": [], "ip": []}
    for f in frequencies:
        s = 2j * math.pi * f
        gm = sign * gain * total / (1 + s / pole2)
        admittance = load + s * total / pole1
        b = out / (gm + out + admittance)
        voltage["va"].append(b - 1)
        voltage["vb"].append(b)
        voltage["ip"].append(gm * b + out * (b - 1))
        v = 1 / (gm + out + admittance)
        current["va"].append(v)
        current["vb"].append(v)
        current["ip"].append((gm + out) * v)
    return voltage, current


def write(path, frequencies, vectors):
    names = list(vectors)
    with open(path, "w") as file:
        file.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for k, f in enumerate(frequencies):
            values = [f"{f:.10e}"]
            for name in names:
                values += [f"{vectors[name][k].real:.10e}", f"{vectors[name][k].imag:.10e}"]
            file.write(" " + " ".join(values) + "\n")


def analytic(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)) by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    omega = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2)), omega / (2 * math.pi)


class Margins(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.frequencies = sweep()

    def tearDown(self):
        self.folder.cleanup()

    def store(self, name, mode, gain, pole1, pole2, sign=1):
        voltage, current = probe_runs(gain, pole1, pole2, self.frequencies, sign)
        write(os.path.join(self.folder.name, f"{name}_{mode}_v.dat"), self.frequencies, voltage)
        write(os.path.join(self.folder.name, f"{name}_{mode}_i.dat"), self.frequencies, current)

    def test_two_pole_loop(self):
        print("checking a two-pole loop against its analytic margin and crossing")
        pole1, pole2 = 2 * math.pi * 1e3, 2 * math.pi * 2e6
        self.store("hold", "dm", 1000, pole1, pole2)
        pm, crossing, gain_db = margin.configuration(self.folder.name, "hold", "dm")
        expected_pm, expected_crossing = analytic(1000, pole1, pole2)
        self.assertAlmostEqual(pm, expected_pm, delta=0.3)
        self.assertAlmostEqual(crossing / expected_crossing, 1, delta=0.005)
        self.assertAlmostEqual(gain_db, 60, delta=0.01)
        self.assertGreater(abs(analytic(1000, pole1, pole2 / 2)[0] - pm), 5)

    def test_turn_at_high_gain(self):
        print("checking that a whole turn of phase far above unity gain leaves the margin")
        pole1, pole2 = 2 * math.pi * 1e3, 2 * math.pi * 2e6
        expected_pm, expected_crossing = analytic(1000, pole1, pole2)
        for turn in (1, -1):
            gain = []
            for frequency in self.frequencies:
                s = 2j * math.pi * frequency
                share = min(max(math.log10(frequency / 10) / 2, 0), 1)
                gain.append(1000 / ((1 + s / pole1) * (1 + s / pole2)) * cmath.exp(2j * math.pi * turn * share))
            pm, crossing, _ = margin.margins(self.frequencies, gain)
            self.assertAlmostEqual(pm, expected_pm, delta=0.3)
            self.assertAlmostEqual(crossing / expected_crossing, 1, delta=0.005)

    def test_lag_past_half_turn(self):
        print("checking that a loop lagging past 180 degrees at unity gives a negative margin")
        pole = 2 * math.pi * 1e4
        gain = [1e4 / (1 + 2j * math.pi * frequency / pole) ** 3 for frequency in self.frequencies]
        pm, _, _ = margin.margins(self.frequencies, gain)
        omega = pole * math.sqrt(1e4 ** (2 / 3) - 1)
        self.assertAlmostEqual(pm, 180 - 3 * math.degrees(math.atan(omega / pole)), delta=0.5)
        self.assertLess(pm, -60)

    def test_sign_flip_fails(self):
        print("checking that a positive feedback loop is refused")
        self.store("hold", "dm", 1000, 2 * math.pi * 1e3, 2 * math.pi * 2e6, sign=-1)
        with self.assertRaises(ValueError):
            margin.configuration(self.folder.name, "hold", "dm")

    def test_least_in_both_orders(self):
        print("checking that the least margin is picked whichever configuration comes first")
        self.store("hold", "dm", 1000, 2 * math.pi * 1e3, 2 * math.pi * 1e6)
        self.store("integ", "dm", 1000, 2 * math.pi * 1e3, 2 * math.pi * 4e6)
        hold = margin.configuration(self.folder.name, "hold", "dm")
        integ = margin.configuration(self.folder.name, "integ", "dm")
        self.assertLess(hold[0], integ[0] - 5)
        self.assertEqual(margin.least({"hold": hold, "integ": integ})[0], "hold")
        self.assertEqual(margin.least({"integ": integ, "hold": hold})[0], "hold")
        self.store("other", "dm", 1000, 2 * math.pi * 1e3, 2 * math.pi * 0.5e6)
        other = margin.configuration(self.folder.name, "other", "dm")
        self.assertEqual(margin.least({"hold": hold, "other": other})[0], "other")
        self.assertEqual(margin.least({"other": other, "hold": hold})[0], "other")

    def test_no_unity_crossing_fails(self):
        print("checking that loops that never cross unity are refused")
        self.store("low", "dm", 0.5, 2 * math.pi * 1e3, 2 * math.pi * 2e6)
        with self.assertRaises(ValueError):
            margin.configuration(self.folder.name, "low", "dm")
        self.frequencies = sweep(1e-3, 1e3)
        self.store("high", "dm", 1e6, 2 * math.pi * 1e3, 2 * math.pi * 2e6)
        with self.assertRaises(ValueError):
            margin.configuration(self.folder.name, "high", "dm")

    def test_missing_or_garbled_file_fails(self):
        print("checking that a missing or garbled data file is refused, also from the command line")
        self.store("hold", "dm", 1000, 2 * math.pi * 1e3, 2 * math.pi * 2e6)
        with self.assertRaises(OSError):
            margin.configuration(self.folder.name, "absent", "dm")
        path = os.path.join(self.folder.name, "hold_dm_i.dat")
        with open(path) as file:
            lines = file.readlines()
        lines[5] = lines[5].replace("e", "x", 3)
        with open(path, "w") as file:
            file.writelines(lines)
        with self.assertRaises(ValueError):
            margin.configuration(self.folder.name, "hold", "dm")
        with open(path, "w") as file:
            file.writelines(lines[:1])
        with self.assertRaises(ValueError):
            margin.configuration(self.folder.name, "hold", "dm")
        done = subprocess.run([sys.executable, "-m", "measure.margin", self.folder.name, "hold"],
                              cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)

    def test_command_prints_figures(self):
        print("checking the figures that the command prints for two configurations")
        for mode in ("dm", "cm"):
            self.store("hold", mode, 1000, 2 * math.pi * 1e3, 2 * math.pi * 1e6)
            self.store("integ", mode, 3000, 2 * math.pi * 1e3, 2 * math.pi * 8e6)
        done = subprocess.run([sys.executable, "-m", "measure.margin", self.folder.name, "hold", "integ"],
                              cwd=ROOT, capture_output=True, text=True, check=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["pm_deg"]), analytic(1000, 2 * math.pi * 1e3, 2 * math.pi * 1e6)[0], delta=0.3)
        self.assertAlmostEqual(float(figures["gain_db"]), 60, delta=0.01)
        self.assertIn("cm_pm_deg", figures)


if __name__ == "__main__":
    unittest.main()
