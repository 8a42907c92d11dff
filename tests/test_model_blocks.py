"""Fits and files of the model's block runs"""

import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
SENSOR = {"pnp_n": 1.021, "pnp_eg": 1.12, "pnp_xti": 4.6, "pnp_re": 60.0, "pnp_re_exponent": 2.0, "pnp1_is": 3.1e-17, "pnp2_is": 2.8e-17}


def synthetic_sweep(sensor=SENSOR, slope=0.08, exponent=0.9, ratio=8.0, ratio_supply=2e-3, ratio_temp=-1e-4):
    """Sweep points made from known bias and sensor parameters."""
    sweep = []
    for vdd in model_blocks.SWEEP_SUPPLIES:
        for temp in model_blocks.SWEEP_TEMPS:
            kelvin = temp + model_blocks.KELVIN
            ie1 = 250e-9 * math.exp(slope * (vdd - 1.8)) * (kelvin / model_blocks.T35) ** exponent
            ie2 = ie1 * ratio * (1 + ratio_supply * (vdd - 1.8) + ratio_temp * (kelvin - model_blocks.T35))
            sweep.append({"temp": temp, "vdd": vdd, "ie1": ie1, "ie2": ie2, "master": ie1,
                          "ve1": model_blocks.emitter_base(sensor, ie1, sensor["pnp1_is"], kelvin),
                          "ve2": model_blocks.emitter_base(sensor, ie2, sensor["pnp2_is"], kelvin)})
    return sweep


def sweep_log(skip=None, late=None):
    """A log of the sweep deck with flat values, leaving out one name or unsettling one point."""
    lines = []
    tags = [model_blocks.sweep_tag(s, t) for s in range(3) for t in range(15)] + ["scaled"]
    for tag in tags:
        values = {"master": 2.5e-7, "early": 2.5e-7, "ie1": 2.55e-7, "ie2": 2.04e-6,
                  "ve1": 0.62, "ve2": 0.68, "ve1early": 0.62, "ve2early": 0.68}
        if tag == "scaled":
            values["master"] = values["early"] = 2.475e-7
        if tag == late:
            values["early"] = 2.4e-7
        lines += [f"{kind}_{tag}            =  {value:.6e}" for kind, value in values.items() if f"{kind}_{tag}" != skip]
    lines += [f"{name} = {value:.6e}" for name, value in (("rbody_nominal", 2.774054e5), ("rbody_scaled", 2.801795e5))
              if name != skip]
    return "\n".join(lines) + "\n"


class MasterFit(unittest.TestCase):
    def test_known_step(self):
        print("checking the trim fit on currents of 168 nA times 1.05 a code")
        currents = [168.0 * math.exp(0.0488 * code) for code in range(16)]
        amplitude, step = model_blocks.fit_master(currents)
        self.assertAlmostEqual(amplitude, 168e-9, delta=1e-15)
        self.assertAlmostEqual(step, 0.0488, delta=1e-9)

    def test_falling_currents_give_a_negative_step(self):
        print("checking that currents falling with the code give a negative step")
        amplitude, step = model_blocks.fit_master([300.0 * math.exp(-0.05 * code) for code in range(16)])
        self.assertAlmostEqual(step, -0.05, delta=1e-9)
        self.assertAlmostEqual(amplitude, 300e-9, delta=1e-15)

    def test_bad_currents_raise(self):
        print("checking that a zero, a nan or a lone current is refused")
        for currents in ([200.0, 0.0, 220.0], [200.0, float("nan")], [250.0]):
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.fit_master(currents)


class BiasFits(unittest.TestCase):
    def test_bias_slope_and_exponent(self):
        print("checking the supply slope and temperature exponent of IE1")
        slope, exponent = model_blocks.fit_bias(synthetic_sweep(slope=0.08, exponent=0.9))
        self.assertAlmostEqual(slope, 0.08, delta=1e-9)
        self.assertAlmostEqual(exponent, 0.9, delta=1e-9)
        slope, exponent = model_blocks.fit_bias(synthetic_sweep(slope=-0.04, exponent=-0.5))
        self.assertAlmostEqual(slope, -0.04, delta=1e-9)
        self.assertAlmostEqual(exponent, -0.5, delta=1e-9)

    def test_ratio_and_its_slopes(self):
        print("checking IE2/IE1 and its relative slopes, with both signs")
        ratio, supply, temp = model_blocks.fit_ratio(synthetic_sweep(ratio=8.0, ratio_supply=2e-3, ratio_temp=-1e-4))
        self.assertAlmostEqual(ratio, 8.0, delta=1e-9)
        self.assertAlmostEqual(supply, 2e-3, delta=1e-9)
        self.assertAlmostEqual(temp, -1e-4, delta=1e-10)
        ratio, supply, temp = model_blocks.fit_ratio(synthetic_sweep(ratio=7.9, ratio_supply=-3e-3, ratio_temp=2e-4))
        self.assertAlmostEqual(ratio, 7.9, delta=1e-9)
        self.assertAlmostEqual(supply, -3e-3, delta=1e-9)
        self.assertAlmostEqual(temp, 2e-4, delta=1e-10)

    def test_sweep_without_reference_raises(self):
        print("checking that a sweep without 35 C and 1.8 V is refused")
        sweep = [point for point in synthetic_sweep() if point["temp"] != 35.0]
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.fit_bias(sweep)


class SensorFit(unittest.TestCase):
    def test_known_parameters(self):
        print("checking that the sensor fit recovers n, eg, xti, re and both saturation currents")
        params, residuals = model_blocks.fit_sensor(synthetic_sweep())
        for name in ("pnp_n", "pnp_eg", "pnp_xti"):
            self.assertAlmostEqual(params[name], SENSOR[name], delta=1e-6 * abs(SENSOR[name]))
        self.assertAlmostEqual(params["pnp_re"], 60.0, delta=0.1)
        self.assertAlmostEqual(params["pnp1_is"] / 3.1e-17, 1, delta=1e-4)
        self.assertAlmostEqual(params["pnp2_is"] / 2.8e-17, 1, delta=1e-4)
        self.assertLess(max(residuals.values()), 0.01)

    def test_devices_are_not_swapped(self):
        print("checking the two saturation currents in both orders")
        swapped = dict(SENSOR, pnp1_is=2.8e-17, pnp2_is=3.1e-17)
        params, _ = model_blocks.fit_sensor(synthetic_sweep(sensor=swapped))
        self.assertAlmostEqual(params["pnp1_is"] / 2.8e-17, 1, delta=1e-4)
        self.assertAlmostEqual(params["pnp2_is"] / 3.1e-17, 1, delta=1e-4)

    def test_residual_of_one_point_shows(self):
        print("checking that 200 uV added to one VE2 shows in the residuals")
        sweep = synthetic_sweep()
        sweep[20]["ve2"] += 200e-6
        _, residuals = model_blocks.fit_sensor(sweep)
        self.assertGreater(residuals["ve2_uv"], 100)
        self.assertGreater(residuals["dveb_uv"], 100)
        self.assertLess(residuals["ve2_uv"], 200)


class ResistorFigures(unittest.TestCase):
    def test_quadratic_through_three_points(self):
        print("checking tc1 and tc2 from resistances at 0, 35 and 70 C")
        def ratio(temp):
            return 1 - 2.4e-3 * (temp - 35) + 2.7e-6 * (temp - 35) ** 2
        tc1, tc2 = model_blocks.resistor_quadratic(ratio(0) * 5e5, 5e5, ratio(70) * 5e5)
        self.assertAlmostEqual(tc1, -2.4e-3, delta=1e-12)
        self.assertAlmostEqual(tc2, 2.7e-6, delta=1e-14)
        tc1, tc2 = model_blocks.resistor_quadratic(1.0, 1.0, 1.0)
        self.assertEqual((tc1, tc2), (0.0, 0.0))

    def test_resistor_exponent(self):
        print("checking p = 2 for a current that falls as R squared, and p = 1 for 1/R")
        for power in (1.0, 2.0):
            resistor = {"master_nominal": 250e-9, "master_scaled": 250e-9 / 1.01 ** power,
                        "rbody_nominal": 2.774e5, "rbody_scaled": 2.774e5 * 1.01}
            self.assertAlmostEqual(model_blocks.resistor_exponent(resistor), power, delta=1e-9)

    def test_unscaled_resistor_raises(self):
        print("checking that a resistor body that did not move is refused")
        resistor = {"master_nominal": 250e-9, "master_scaled": 249e-9, "rbody_nominal": 2.774e5, "rbody_scaled": 2.774e5}
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.resistor_exponent(resistor)


class SweepLog(unittest.TestCase):
    def test_reads_every_point(self):
        print("checking that the sweep log gives 45 points and the scaled run")
        sweep, resistor, drift = model_blocks.read_sweep(sweep_log())
        self.assertEqual(len(sweep), 45)
        self.assertEqual({(point["temp"], point["vdd"]) for point in sweep},
                         {(temp, vdd) for temp in model_blocks.SWEEP_TEMPS for vdd in model_blocks.SWEEP_SUPPLIES})
        self.assertAlmostEqual(resistor["master_scaled"], 2.475e-7)
        self.assertAlmostEqual(resistor["rbody_scaled"] / resistor["rbody_nominal"], 1.01, delta=1e-5)
        self.assertEqual(drift, 0.0)

    def test_missing_value_raises(self):
        print("checking that a missing measure fails the sweep")
        with self.assertRaises(RuntimeError):
            model_blocks.read_sweep(sweep_log(skip="ve2_1_7"))
        with self.assertRaises(RuntimeError):
            model_blocks.read_sweep(sweep_log(skip="rbody_scaled"))

    def test_unsettled_point_raises(self):
        print("checking that a master current still moving late in a release fails the sweep")
        with self.assertRaises(RuntimeError):
            model_blocks.read_sweep(sweep_log(late="2_14"))

    def test_error_line_raises(self):
        print("checking that an ngspice error in the log fails the sweep")
        with self.assertRaises(RuntimeError):
            model_blocks.read_sweep("Error: parameter 'xhigh_rs_scale' not found,\n" + sweep_log())


class Capacitances(unittest.TestCase):
    def test_case_file(self):
        print("checking 700 fF and 140 fF from the small AC output")
        frequency, currents = model_blocks.read_ac(CASES / "model_blocks_array_sp.dat")
        found = model_blocks.capacitances(frequency, {name: currents[name] for name in ("i(vx1p)", "i(vbp0)")})
        self.assertAlmostEqual(found["i(vx1p)"], 700e-15, delta=1e-19)
        self.assertAlmostEqual(found["i(vbp0)"], 140e-15, delta=1e-19)

    def test_resistive_current_raises(self):
        print("checking that a current that does not rise with frequency is refused")
        frequency, currents = model_blocks.read_ac(CASES / "model_blocks_array_sp.dat")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.capacitances(frequency, {"i(vsn)": currents["i(vsn)"]})

    def test_garbled_and_missing_files_raise(self):
        print("checking that a garbled or missing AC output is refused")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.read_ac(CASES / "model_blocks_array_garbled.dat")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.read_ac(CASES / "model_blocks_no_such_file.dat")

    def test_array_units_by_name(self):
        print("checking that each unit's current lands on its own name, P and N apart")
        frequency = list(model_blocks.ARRAY_FREQUENCIES)
        units = {side: [(130 + 2 * unit + (5 if side == "n" else 0)) * 1e-15 for unit in range(13)] for side in "pn"}
        with tempfile.TemporaryDirectory() as folder:
            for drive, side in (("tp", "p"), ("tn", "n")):
                currents = {f"i(vb{side}{unit})": units[side][unit] for unit in range(13)}
                currents[f"i(vb{'n' if side == 'p' else 'p'}0)"] = 1e-18
                write_ac(Path(folder) / f"array_{drive}.dat", frequency, currents)
            write_ac(Path(folder) / "array_sp.dat", frequency, {"i(vx1p)": 700e-15, "i(vbp0)": 1e-18})
            write_ac(Path(folder) / "array_sn.dat", frequency, {"i(vx1n)": 710e-15})
            found = model_blocks.read_array(folder)
            (Path(folder) / "array_sn.dat").unlink()
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.read_array(folder)
        for side in "pn":
            for unit in range(13):
                self.assertAlmostEqual(found[f"cu_{side}{unit}"], units[side][unit], delta=1e-20)
        self.assertAlmostEqual(found["cint_p"], 700e-15, delta=1e-20)
        self.assertAlmostEqual(found["cint_n"], 710e-15, delta=1e-20)


def write_ac(path, frequency, capacitance):
    """A wrdata file of the currents that a 1 V drive sends through the named capacitances."""
    names = list(capacitance)
    rows = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for step in frequency:
        rows.append(f" {step:.8e} " + " ".join(f"0.0 {2 * math.pi * step * capacitance[name]:.10e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


class EmitterLine(unittest.TestCase):
    def test_parallel_rc(self):
        print("checking 4.2 pF behind 105 kohm, and 4.3 pF behind 13 kohm")
        for resistance, capacitance in ((105e3, 4.2e-12), (13e3, 4.3e-12)):
            frequency = [10 ** (3 + k / 20) for k in range(121)]
            impedance = [resistance / (1 + 2j * math.pi * step * resistance * capacitance) for step in frequency]
            found, pole, used = model_blocks.line_capacitance(frequency, impedance)
            self.assertAlmostEqual(found / capacitance, 1, delta=1e-9)
            self.assertAlmostEqual(pole * 2 * math.pi * resistance * capacitance, 1, delta=0.15)
            self.assertGreater(used, 5 * pole)

    def test_sweep_too_short_raises(self):
        print("checking that a sweep ending near the pole is refused")
        frequency = [10 ** (3 + k / 20) for k in range(61)]
        impedance = [1e5 / (1 + 2j * math.pi * step * 1e5 * 4.2e-12) for step in frequency]
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.line_capacitance(frequency, impedance)

    def test_inductive_line_raises(self):
        print("checking that a line whose phase leads is refused")
        frequency = [10 ** (3 + k / 20) for k in range(121)]
        impedance = [1e5 / (1 + 2j * math.pi * step * 1e5 * 4.2e-12) for step in frequency]
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.line_capacitance(frequency, [value.conjugate() for value in impedance])


class Int2Ratio(unittest.TestCase):
    SCHEMATIC = """* int2_sc
.subckt int2_sc x1p x1n vcm s2p s2n x2p x2n phi1 VDD VSS
XC0 tp bp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC1 s2p x2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC2 s2p x2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC3 tn bn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC4 x2n s2n sky130_fd_pr__cap_mim_m3_1 W=5
+ L=5 MF=1 m=1
XC5 s2n x2n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XM0N bp phi1 x1p VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
.subckt other a b
XC9 tp bp sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends
"""

    def test_half(self):
        print("checking Cs2/Cint2 = 0.5 for one sampling unit against two")
        self.assertAlmostEqual(model_blocks.area_ratio(self.SCHEMATIC), 0.5, delta=1e-12)

    def test_sizes_count(self):
        print("checking that a larger sampling capacitor raises the ratio by its area")
        text = self.SCHEMATIC.replace("XC0 tp bp sky130_fd_pr__cap_mim_m3_1 W=5 L=5", "XC0 tp bp sky130_fd_pr__cap_mim_m3_1 W=10 L=5")
        text = text.replace("XC3 tn bn sky130_fd_pr__cap_mim_m3_1 W=5 L=5", "XC3 bn tn sky130_fd_pr__cap_mim_m3_1 w=10 l=5")
        self.assertAlmostEqual(model_blocks.area_ratio(text), 1.0, delta=1e-12)

    def test_unequal_sides_and_missing_cell_raise(self):
        print("checking that unequal sides, a missing capacitor or a missing subcircuit are refused")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.area_ratio(self.SCHEMATIC.replace("XC3 tn bn sky130_fd_pr__cap_mim_m3_1 W=5", "XC3 tn bn sky130_fd_pr__cap_mim_m3_1 W=6"))
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.area_ratio(self.SCHEMATIC.replace("XC0 tp bp", "XC0 tp bq"))
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.area_ratio(self.SCHEMATIC.replace("int2_sc", "int3_sc"))


class ScaledHeader(unittest.TestCase):
    LINE = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)"

    def make(self, folder, line=LINE):
        parameters = Path(folder) / "parameters_res_high.spice"
        parameters.write_text(f"* resistor parameters\n.param sw_other = 1\n{line}\n")
        header = Path(folder) / "header.spice"
        header.write_text(f"* corner\n.param MC_PR_SWITCH=0\n.include {parameters}\n.temp 0\n")
        return header

    def test_scale_enters_the_sheet_resistance(self):
        print("checking that the copied header scales res_xhigh_po's sheet resistance and keeps its draw")
        with tempfile.TemporaryDirectory() as folder:
            scaled = model_blocks.scaled_header(self.make(folder), folder).read_text()
            self.assertIn(".param xhigh_rs_scale=1", scaled)
            self.assertNotIn("parameters_res_high", scaled)
            copy = (Path(folder) / "parameters_res_scaled.spice").read_text()
        self.assertIn(".param sw_sky130_fd_pr__res_xhigh_po_rs = {(2000.0+corner_factor*300.0)*xhigh_rs_scale} "
                      "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)", copy)
        self.assertIn(".param sw_other = 1", copy)

    def test_missing_line_or_include_raises(self):
        print("checking that no sheet resistance line, or no resistor parameters, is refused")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.scaled_header(self.make(folder, line=".param sw_other2 = 2"), folder)
            header = Path(folder) / "bare.spice"
            header.write_text("* corner\n.temp 0\n")
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.scaled_header(header, folder)


class ParameterFile(unittest.TestCase):
    def params(self):
        return {name: 1e-13 * (index + 1) for index, name in enumerate(model_blocks.NAMES)}

    def test_round_trip(self):
        print("checking that a written parameter file reads back to ten digits")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            params = dict(self.params(), ota1_offset=-1.234567891234e-3)
            model_blocks.write(path, params)
            text = path.read_text()
            back = model_blocks.read(path)
        self.assertTrue(text.startswith("# "))
        self.assertIn("generated by benches/model_blocks.py", text.split("\n")[0])
        self.assertEqual(set(back), set(model_blocks.NAMES))
        self.assertAlmostEqual(back["ota1_offset"], -1.234567891e-3, delta=1e-12)
        self.assertAlmostEqual(back["cu_n12"] / params["cu_n12"], 1, delta=1e-9)

    def test_missing_file_raises(self):
        print("checking that a missing parameter file is refused")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.read(CASES / "model_blocks_no_such.params")

    def test_garbled_line_raises(self):
        print("checking that a garbled, unknown, repeated or non-finite line is refused")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            model_blocks.write(path, self.params())
            good = path.read_text()
            for bad in (good.replace("pnp_n 1", "pnp_n x1"), good.replace("pnp_n ", "pnp_n = "),
                        good + "pnp_n 1\n", good + "pnp_q 1\n", good.replace("int2_gain ", "int2_gain nan #")):
                path.write_text(bad)
                with self.assertRaises(model_blocks.BlockRunError):
                    model_blocks.read(path)
            path.write_text(re.sub(r"(?m)^int2_gain \S+", "int2_gain inf", good))
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.read(path)

    def test_missing_name_raises(self):
        print("checking that a file without cint_n is refused, and that write needs every name")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model.params"
            model_blocks.write(path, self.params())
            path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("cint_n ")))
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.read(path)
            params = self.params()
            del params["e2_capacitance"]
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.write(path, params)


if __name__ == "__main__":
    unittest.main()
