"""Tests of the gate netlist converter"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import verilog_spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MODELS = os.path.join(verilog_spice.PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def kit():
    with open(verilog_spice.KIT_SPICE) as file:
        return verilog_spice.read_subckts(file.read())


class Subckts(unittest.TestCase):
    def test_port_order_of_kit_cells(self):
        print("verilog_spice: port order from the kit's cell SPICE")
        subckts = kit()
        self.assertEqual(subckts["sky130_fd_sc_hd__dfrtp_1"], ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])
        self.assertEqual(subckts["sky130_fd_sc_hd__ha_1"], ["A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"])

    def test_continued_subckt_line(self):
        text = ".subckt cell A SLEEP KAPWR\n+ VGND X\nM1 X A VGND VGND nfet\n.ends\n"
        self.assertEqual(verilog_spice.read_subckts(text), {"cell": ["A", "SLEEP", "KAPWR", "VGND", "X"]})

    def test_library_without_subckts_fails(self):
        for text in ("", "* nothing\n", ".subckt\n", ".subckt a X\n.ends\n.subckt a Y\n.ends\n"):
            with self.subTest(text):
                with self.assertRaises(ValueError):
                    verilog_spice.read_subckts(text)


class Convert(unittest.TestCase):
    def test_known_netlist(self):
        print("verilog_spice: known netlist")
        text, open_pins = verilog_spice.to_spice(case("flow_cells.v"), kit(), "padtempadc_ctrl")
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt padtempadc_ctrl clk pd chop code_1 code_0 VDDL VSS")
        self.assertIn("Vtie_code_0 code_0 VSS 0", lines)
        self.assertIn("Xcycle_1__DFF_PP0_ clk _0001_ code_1 VSS VSS VDDL VDDL cycle_1 sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("X_1180_ cycle_1 VDDL VSS VSS VDDL VDDL open__1180__COUT _0001_ sky130_fd_sc_hd__ha_1", lines)
        self.assertIn("XANTENNA_1 clk VSS VSS VDDL VDDL sky130_fd_sc_hd__diode_2", lines)
        self.assertIn("XFILLER_0_0 VSS VSS VDDL VDDL sky130_fd_sc_hd__decap_3", lines)
        self.assertEqual(lines[-1], ".ends padtempadc_ctrl")
        self.assertEqual(sum(line.startswith("X") for line in lines), 6)
        self.assertEqual(open_pins, 1)

    def test_supply_names(self):
        text, _ = verilog_spice.to_spice(case("flow_cells.v"), kit(), "padtempadc_ctrl", power="VDD", ground="GND")
        self.assertIn("X_1005_ pd GND GND VDD VDD code_1 sky130_fd_sc_hd__inv_1", text.splitlines())

    def test_garbled_netlists_fail(self):
        good = case("flow_cells.v")
        garbled = {
            "no module": good.replace("module padtempadc_ctrl", "module other"),
            "cell not in the kit": good.replace("sky130_fd_sc_hd__inv_1 _1005_", "nokit_inv_1 _1005_"),
            "pin not on the cell": good.replace(".A(pd)", ".B(pd)"),
            "pin twice": good.replace(".A(pd),", ".A(pd), .A(clk),"),
            "supply pin on a signal": good.replace(".A(pd),", ".A(pd), .VPWR(clk),"),
            "port without direction": good.replace(" input pd;\n", ""),
            "unreadable pins": good.replace(".A(pd)", "A=pd"),
            "two nets on one node": good.replace("wire sum;", "wire sum;\n sky130_fd_sc_hd__inv_1 _9_ (.A(\\cycle.1 ), "
                                                 ".Y(sum));"),
            "assign loop": good.replace("endmodule", " assign a = b;\n assign b = a;\n sky130_fd_sc_hd__inv_1 _8_ "
                                        "(.A(a), .Y(sum));\nendmodule"),
        }
        for name, text in garbled.items():
            with self.subTest(name):
                with self.assertRaises(ValueError):
                    verilog_spice.to_spice(text, kit(), "padtempadc_ctrl")


class Simulate(unittest.TestCase):
    def test_levels_in_ngspice(self):
        print("verilog_spice: levels of the converted netlist in ngspice at tt")
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        text, _ = verilog_spice.to_spice(case("flow_cells.v"), kit(), "padtempadc_ctrl")
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as file:
                file.write(f"converted netlist\n.lib {MODELS} tt\n.include {verilog_spice.KIT_SPICE}\n{text}"
                           "vdd vdd 0 1.8\nvpd pd 0 1.8\nvclk clk 0 0\n"
                           "x1 clk pd chop code1 code0 vdd 0 padtempadc_ctrl\n"
                           ".control\nop\nprint v(x1._0001_) v(x1.cycle_1) v(chop) v(code1) v(code0)\n"
                           ".endc\n.end\n")
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        levels = dict(re.findall(r"(?m)^(v\(\S+\)) = (\S+)$", done.stdout))
        self.assertEqual(len(levels), 5, done.stdout[-500:] + done.stderr[-500:])
        level = {name: float(value) for name, value in levels.items()}

        # pd high resets the flip-flop, so the half adder's sum is high
        self.assertLess(level["v(x1.cycle_1)"], 0.1)
        self.assertGreater(level["v(x1._0001_)"], 1.7)
        self.assertLess(level["v(chop)"], 0.1)
        self.assertLess(level["v(code1)"], 0.1)
        self.assertLess(abs(level["v(code0)"]), 1e-6)


if __name__ == "__main__":
    unittest.main()
