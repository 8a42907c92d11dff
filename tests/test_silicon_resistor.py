"""res_xhigh_po copies with the kit's temperature coefficient"""

import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import silicon_resistor  # noqa: E402

CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CONTINUOUS = PDK_ROOT / "sky130A/libs.tech/combined/continuous"
STAND_IN = (CASES / "silicon_kit.spice").read_text()

# The stand-in's body is 2000 ohm/sq with tc1 = -2e-3 and tc2 = 5e-6 about 25 C. XR1 is 100 squares
# and XR2 200, so 200 and 400 kohm at 35 C, times 1.053125/0.9805 at 0 C and 0.920125/0.9805 at 70 C.
DIVIDER_KOHM = {0: (214.8139, 429.6277), 35: (200.0, 400.0), 70: (187.6849, 375.3697)}

# The kit's body at tt has tc1 = -1.47e-3 - 5e-7*2000 and tc2 = 2.7e-6 about 25 C, so it falls by
# 0.8943175/0.97557 from 35 to 70 C. The heads, 184 of 277,600 ohm, add 3e-5.
KIT_FALL_TO_70C = 0.91674


def simulate(deck_lines, folder):
    deck = Path(folder) / "deck.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise AssertionError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


class Netlist(unittest.TestCase):
    def test_instances_move_onto_the_device(self):
        print("checking the rewritten instance lines of a two-resistor divider")
        text, found = silicon_resistor.rewrite_netlist((CASES / "silicon_divider.spice").read_text(), "divider_tc")
        lines = [line for line in text.split("\n") if line.startswith("XR")]
        self.assertEqual(lines, ["XR1 top middle VSS divider_tc W=0.5 L=50 mult=1 m=1",
                                 "XR2 middle VSS VSS divider_tc W=0.35 L=70 mult=1 m=1"])
        self.assertEqual([(item["w"], item["l"]) for item in found], [(0.5, 50.0), (0.35, 70.0)])

    def test_divider_known_answer(self):
        print("checking the divider's resistances at 0, 35 and 70 C against hand numbers")
        text, _ = silicon_resistor.rewrite_cell((CASES / "silicon_divider.spice").read_text(), STAND_IN,
                                                "divider", "silicon_divider.spice")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "divider.spice").write_text(text)
            lines = ["* divider", ".include divider.spice", "vtop top 0 1", "xdivider top middle 0 divider",
                     ".control"]
            for temp in DIVIDER_KOHM:
                lines += [f"option temp={temp}", "op", f"let total_{temp} = -1/vtop#branch",
                          f"let lower_{temp} = v(middle)*total_{temp}", f"print total_{temp} lower_{temp}"]
            values = simulate(lines + [".endc", ".end"], folder)
        for temp, (upper, lower) in DIVIDER_KOHM.items():
            print(f"  {temp} C: {(values[f'total_{temp}'] - values[f'lower_{temp}']) / 1e3:.4f} and "
                  f"{values[f'lower_{temp}'] / 1e3:.4f} kohm")
            self.assertAlmostEqual(values[f"lower_{temp}"] / 1e3, lower, delta=lower * 1e-5)
            self.assertAlmostEqual((values[f"total_{temp}"] - values[f"lower_{temp}"]) / 1e3, upper, delta=upper * 1e-5)

    def test_netlist_without_resistor_fails(self):
        print("checking that a netlist with no res_xhigh_po is refused")
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "no res_xhigh_po"):
            silicon_resistor.rewrite_netlist((CASES / "silicon_no_resistor.spice").read_text(), "divider_tc")

    def test_garbled_lines_fail(self):
        print("checking that garbled res_xhigh_po lines are refused")
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "line 5 .*three nodes"):
            silicon_resistor.rewrite_netlist((CASES / "silicon_garbled.spice").read_text(), "divider_tc")
        good = "XR1 top middle VSS sky130_fd_pr__res_xhigh_po W=0.5 L=50 mult=1 m=1"
        for garbled in (good.replace(" L=50", ""), good.replace("L=50", "L={len}"), good.replace("W=0.5", "W=-0.5"),
                        good.replace("W=0.5", "W=0.5 nf=2"), good.replace("W=0.5", "W"),
                        "XR2 a b VSS sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=70",
                        "XR2 a b VSS sky130_fd_pr__res_xhigh_po_0p50 L=70",
                        "RR3 a b sky130_fd_pr__res_xhigh_po W=0.5 L=50"):
            with self.subTest(line=garbled), self.assertRaises(silicon_resistor.RewriteError):
                silicon_resistor.rewrite_netlist(f".subckt divider a b VSS\n{garbled}\n.ends\n", "divider_tc")


class Kit(unittest.TestCase):
    def test_kit_body_becomes_plain(self):
        print("checking the copy of the kit's res_xhigh_po")
        text = silicon_resistor.silicon_subckt((CONTINUOUS / "models_resistors.spice").read_text(), "cell_tc")
        body = [line for line in text.split("\n") if line.startswith("rbody ")]
        self.assertEqual(len(body), 1)
        self.assertNotIn("v(", body[0])
        self.assertIn("/(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*10+(2.7e-6)*100)", body[0])
        self.assertRegex(text, r"(?m)^\.model resbody r tc1 = \{-1.47e-3-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\}")
        self.assertTrue(text.startswith(".subckt cell_tc r0 r1 sub"))
        self.assertTrue(text.endswith(".ends cell_tc"))

    def test_kit_device_falls_with_its_coefficient(self):
        print("checking the copy against the kit's own device at tt, 35 and 70 C")
        text = silicon_resistor.silicon_subckt((CONTINUOUS / "models_resistors.spice").read_text(), "cell_tc")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "cell_tc.spice").write_text(text + "\n")
            lines = ["* kit device and copy", *[f".param {name}" for name in (
                "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]]
            lines += [f".include {CONTINUOUS / name}.spice" for name in (
                "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                "models_resistors", "models_capacitors")]
            lines += [".include cell_tc.spice", "vkit kit 0 0.1", "xkit kit 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=88",
                      "vcopy copy 0 0.1", "xcopy copy 0 0 cell_tc w=0.69 l=88", ".control"]
            for temp in (35, 70):
                lines += [f"option temp={temp}", "op", f"let kit_{temp} = -0.1/vkit#branch",
                          f"let copy_{temp} = -0.1/vcopy#branch", f"print kit_{temp} copy_{temp}"]
            values = simulate(lines + [".endc", ".end"], folder)
        print(f"  kit {values['kit_35'] / 1e3:.3f} kohm at 35 C, copy {values['copy_35'] / 1e3:.3f} kohm, "
              f"copy at 70 C {values['copy_70'] / values['copy_35']:.5f} of it")
        self.assertAlmostEqual(values["copy_35"] / values["kit_35"], 1.0, delta=2e-5)
        self.assertAlmostEqual(values["kit_70"] / values["kit_35"], 1.0, delta=1e-4)
        self.assertAlmostEqual(values["copy_70"] / values["copy_35"], KIT_FALL_TO_70C, delta=2e-5)

    def test_kit_without_behavioural_body_fails(self):
        print("checking that a kit with no voltage-dependent body is refused")
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "0 voltage-dependent"):
            silicon_resistor.silicon_subckt((CASES / "silicon_kit_no_body.spice").read_text(), "cell_tc")
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "defines no"):
            silicon_resistor.silicon_subckt("* nokit\n", "cell_tc")


class Configuration(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "cells").mkdir()
        (self.root / "cells/divider.spice").write_text((CASES / "silicon_divider.spice").read_text())
        (self.root / "cells/plain.spice").write_text((CASES / "silicon_no_resistor.spice").read_text())
        (self.root / "kit.spice").write_text(STAND_IN)

    def tearDown(self):
        self.folder.cleanup()

    def configuration(self, extra=""):
        path = self.root / "padtempadc.toml"
        path.write_text('include = "limits.toml"\n\n[[cell]]\nname = "divider"\nschematic = "cells/divider.spice"\n'
                        f'{extra}\n[[cell]]\nname = "plain"\nschematic = "cells/plain.spice"\n')
        return path

    def rewrite(self, config, kit=None):
        return silicon_resistor.rewrite_configuration(config, kit or self.root / "kit.spice", self.root / "silicon",
                                                      root=self.root)

    def test_copy_points_at_the_rewritten_cell(self):
        print("checking the generated configuration")
        target, rewritten = self.rewrite(self.configuration())
        self.assertEqual(rewritten, ["divider"])
        text = target.read_text()
        self.assertTrue(text.startswith("# Generated by scripts/silicon_resistor.py"))
        config = tomllib.loads(text)
        self.assertEqual(config["include"], "limits.toml")
        schematics = {cell["name"]: cell["schematic"] for cell in config["cell"]}
        self.assertEqual(schematics, {"divider": f"{self.root / 'silicon/netlists/divider.spice'}",
                                      "plain": "cells/plain.spice"})
        self.assertEqual(config["bench"][-1]["cell"], ["divider"])
        copy = (self.root / "silicon/netlists/divider.spice").read_text()
        self.assertIn("XR2 middle VSS VSS divider_res_xhigh_po_tc W=0.35 L=70", copy)
        self.assertIn(".subckt divider_res_xhigh_po_tc r0 r1 sub", copy)

    def test_cell_from_layout_fails(self):
        print("checking that a cell simulated from its layout is refused")
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "from its layout"):
            self.rewrite(self.configuration('layout = "build/layout/divider.gds"\n'))

    def test_no_cell_with_resistor_fails(self):
        print("checking that a configuration with no res_xhigh_po is refused")
        (self.root / "cells/divider.spice").write_text((CASES / "silicon_no_resistor.spice").read_text())
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "no cell"):
            self.rewrite(self.configuration())

    def test_missing_kit_fails(self):
        print("checking that a missing kit file is refused")
        with self.assertRaises(OSError):
            self.rewrite(self.configuration(), kit=self.root / "nokit/models_resistors.spice")


class Figures(unittest.TestCase):
    def test_shift_and_coefficients(self):
        print("checking the 35 C shift and the coefficients read from three resistances")
        kit = [277_600.0, 277_600.0, 277_600.0]
        copy = [r * (1 - 2.5e-3 * (temp - 35) + 3e-6 * (temp - 35) ** 2) for r, temp in ((277_628.0, 0), (277_628.0, 35), (277_628.0, 70))]
        shift, kit_tc, copy_tc = silicon_resistor.size_figures(kit, copy)
        self.assertAlmostEqual(shift, 100.86, delta=0.01)
        self.assertAlmostEqual(kit_tc[0], 0.0, delta=1e-9)
        self.assertAlmostEqual(copy_tc[0], -2500.0, delta=1e-6)
        self.assertAlmostEqual(copy_tc[1], 3.0, delta=1e-6)

    def test_device_sizes(self):
        print("checking the sizes read from a rewritten netlist")
        text, _ = silicon_resistor.rewrite_cell((CASES / "silicon_divider.spice").read_text(), STAND_IN,
                                                "divider", "silicon_divider.spice")
        self.assertEqual(silicon_resistor.silicon_devices(text), {"divider_res_xhigh_po_tc": [(0.35, 70.0), (0.5, 50.0)]})
        with self.assertRaisesRegex(silicon_resistor.RewriteError, "no rewritten"):
            silicon_resistor.silicon_devices((CASES / "silicon_divider.spice").read_text())

    def test_non_positive_resistance_fails(self):
        print("checking that a zero resistance is refused")
        with self.assertRaises(silicon_resistor.RewriteError):
            silicon_resistor.size_figures([1.0, 1.0, 1.0], [1.0, 0.0, 1.0])


if __name__ == "__main__":
    unittest.main()
