"""Noise folding of the noise bench"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import noise  # noqa: E402
from measure import noise_fold  # noqa: E402

CASES = ROOT / "tests" / "cases"
SWEEP = [10 ** (index / 10) for index in range(-10, 101)]
POLE_HZ = 1e6
WHITE = 1e-14


def one_pole(level=WHITE, pole=POLE_HZ):
    return [level / (1 + (point / pole) ** 2) for point in SWEEP]


def narrow_band(density, corner=3.0):
    """A smooth spectrum that holds nearly all its power below a few hertz."""
    return [density / (1 + (point / corner) ** 4) for point in SWEEP]


def band_power(psd):
    return noise_fold.band_integral(SWEEP, psd, 1.0, SWEEP[-1])


def one_over_f(level, pole=POLE_HZ):
    """K/f up to a pole far above the clock, so that its tail past the sweep is small."""
    return [level / point / (1 + (point / pole) ** 2) for point in SWEEP]


def ramp_response_power(frequencies):
    """|H(f)|^2 of the ramp weights, summed directly with numpy."""
    import numpy
    cycles = numpy.arange(noise_fold.CYCLES)
    weights = numpy.asarray(noise_fold.WEIGHTS, dtype=float)
    phases = numpy.exp(-2j * numpy.pi * numpy.outer(frequencies, cycles) * noise_fold.PERIOD)
    return numpy.abs(phases @ weights) ** 2


def write_table(path, columns):
    """An ngspice wrdata table on SWEEP, from densities in V/sqrt(Hz) by column name."""
    names = list(columns)
    total = [math.sqrt(sum(columns[name][index] ** 2 for name in names)) for index in range(len(SWEEP))]
    lines = [" ".join(["frequency", "onoise_spectrum", *names])]
    for index, point in enumerate(SWEEP):
        lines.append(" ".join(f"{value:.12e}" for value in [point, total[index], *(columns[name][index] for name in names)]))
    Path(path).write_text("\n".join(lines) + "\n")


def flat_streams(first=1.0, second=1.0):
    first_samples = [first] * noise_fold.CYCLES
    second_samples = [second] * noise_fold.CYCLES
    return [(noise_fold.PERIOD / 2, first_samples), (noise_fold.PERIOD, second_samples)]


class Tables(unittest.TestCase):
    def test_groups_by_device_and_kind(self):
        print("grouping a known table into sensor and ota1, thermal and flicker")
        frequency, columns = noise_fold.read_table(CASES / "noise_spectra_good.dat")
        self.assertEqual(frequency, [10.0, 1000.0, 1e5])
        groups = noise_fold.group_spectra(columns, noise.classify)
        self.assertAlmostEqual(groups[("ota1", "flicker")][0] / 9e-18, 1, places=6)
        self.assertAlmostEqual(groups[("ota1", "thermal")][0] / 16e-18, 1, places=6)
        self.assertAlmostEqual(groups[("sensor", "flicker")][1] / 36e-18, 1, places=6)
        self.assertAlmostEqual(groups[("sensor", "thermal")][2] / 16e-18, 1, places=6)
        self.assertEqual(groups[("sensor", "flicker")][2], 0.0)

    def test_device_totals_are_dropped(self):
        print("dropping the device totals of both naming forms")
        _, columns = noise_fold.read_table(CASES / "noise_spectra_good.dat")
        parts = noise_fold.device_parts(columns)
        self.assertEqual(len(parts), 4)
        self.assertFalse(any(name.endswith(("nfet_01v8", "w3p40l3p40")) for name in parts))

    def test_bad_tables_fail(self):
        print("refusing garbled, short, unbalanced, headless and missing tables")
        for name in ("noise_spectra_garbled.dat", "noise_spectra_short.dat"):
            with self.assertRaises(noise_fold.NoiseError):
                noise_fold.read_table(CASES / name)
        for name in ("noise_spectra_unbalanced.dat", "noise_spectra_no_total.dat"):
            _, columns = noise_fold.read_table(CASES / name)
            with self.assertRaises(noise_fold.NoiseError):
                noise_fold.group_spectra(columns, noise.classify)
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.dat"
            empty.write_text("")
            with self.assertRaises(noise_fold.NoiseError):
                noise_fold.read_table(empty)
            with self.assertRaises(OSError):
                noise_fold.read_table(Path(folder) / "absent.dat")


class Integrals(unittest.TestCase):
    def test_power_law_integral(self):
        print("integrating 1/f from 10 Hz to 1 MHz exactly")
        psd = [1e-12 / point for point in SWEEP]
        self.assertAlmostEqual(noise_fold.band_integral(SWEEP, psd, 10, 1e6) / (1e-12 * math.log(1e5)), 1, places=9)
        self.assertAlmostEqual(noise_fold.band_integral(SWEEP, one_pole(), 0.1, 1e10) / (WHITE * POLE_HZ * math.pi / 2), 1, places=2)

    def test_tail_beyond_sweep(self):
        print("extending a falling spectrum past the sweep, and refusing one that stays up")
        psd = [1e-12 / point ** 2 for point in SWEEP]
        self.assertAlmostEqual(noise_fold.beyond_sweep(SWEEP, psd) / (1e-12 / 1e10), 1, places=6)
        self.assertAlmostEqual(noise_fold.beyond_sweep(SWEEP, [1e-15] * len(SWEEP)) / (2e-15 * 1e10), 1, places=6)
        sampler = noise_fold.Sampler([(noise_fold.PERIOD, [1.0] * noise_fold.CYCLES)], low_hz=1.0)
        with self.assertRaises(noise_fold.NoiseError):
            sampler.variance(SWEEP, [[1e-15] * len(SWEEP)])


class Folding(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.single = noise_fold.Sampler([(noise_fold.PERIOD, [1.0] * noise_fold.CYCLES)], low_hz=1.0)
        cls.pair = noise_fold.Sampler(flat_streams(1.0, 0.5), low_hz=1.0)

    def test_white_samples_add_as_squares(self):
        print("white noise far above the clock: each sample carries the whole variance")
        expected = noise_fold.CYCLES * WHITE * POLE_HZ * math.pi / 2
        self.assertAlmostEqual(self.single.variance(SWEEP, [one_pole()]) / expected, 1, delta=0.02)
        doubled = self.single.variance(SWEEP, [one_pole(2 * WHITE)])
        self.assertAlmostEqual(doubled / expected, 2, delta=0.04)

    def test_slow_noise_adds_coherently(self):
        print("noise below a few hertz: the samples move together")
        band = narrow_band(1e-10)
        expected = band_power(band) * noise_fold.CYCLES ** 2
        self.assertAlmostEqual(self.single.variance(SWEEP, [band]) / expected, 1, delta=0.01)

    def test_cross_spectrum_sign(self):
        print("two streams of the same slow noise, in phase and in opposite phase")
        band = narrow_band(1e-10)
        power = band_power(band)
        same = self.pair.variance(SWEEP, [band, band], {(0, 1): band})
        opposite = self.pair.variance(SWEEP, [band, band], {(0, 1): [-value for value in band]})
        self.assertAlmostEqual(same / (power * (1.5 * noise_fold.CYCLES) ** 2), 1, delta=0.01)
        self.assertAlmostEqual(opposite / (power * (0.5 * noise_fold.CYCLES) ** 2), 1, delta=0.01)

    def test_chopper_cancels_slow_noise(self):
        print("the chopper's signs cancel slow noise, and leave white noise alone")
        signs = noise_fold.chopper_signs()
        self.assertEqual(signs[:8], [1, -1, -1, 1, 1, -1, -1, 1])
        chopped = noise_fold.Sampler([(noise_fold.PERIOD, signs)], low_hz=1.0)
        band = narrow_band(1e-10)
        self.assertLess(chopped.variance(SWEEP, [band]), 1e-4 * self.single.variance(SWEEP, [band]))
        self.assertAlmostEqual(chopped.variance(SWEEP, [one_pole()]) / self.single.variance(SWEEP, [one_pole()]), 1, delta=0.02)

    def test_bad_inputs_fail(self):
        print("refusing a short sweep, a wrong stream count and an impossible cross spectrum")
        with self.assertRaises(noise_fold.NoiseError):
            self.single.variance(SWEEP[:70], [one_pole()[:70]])
        with self.assertRaises(noise_fold.NoiseError):
            self.single.variance(SWEEP, [one_pole(), one_pole()])
        band = narrow_band(1e-10)
        with self.assertRaises(noise_fold.NoiseError):
            self.pair.variance(SWEEP, [band, band], {(0, 1): [-3 * value for value in band]})
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.Sampler([(0.0, [])])


class Bands(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.ramp = {low: noise_fold.Sampler([(noise_fold.PERIOD, noise_fold.WEIGHTS)], low_hz=low)
                    for _, low in noise_fold.BANDS}
        cls.chopped = {low: noise_fold.Sampler([(noise_fold.PERIOD, [weight * sign for weight, sign in
                                                                     zip(noise_fold.WEIGHTS, noise_fold.chopper_signs())])],
                                               low_hz=low)
                       for _, low in noise_fold.BANDS}

    def test_band_edges(self):
        print("the row counts from 2.5 Hz, with 0.1 Hz and the conversion rate beside it")
        self.assertAlmostEqual(noise_fold.CONVERSION_HZ, 32768 / 131, places=9)
        self.assertAlmostEqual(noise_fold.SPREAD_HZ, 2.5014, places=4)
        self.assertEqual([suffix for suffix, _ in noise_fold.BANDS], ["", "_0p1hz", "_250hz"])
        self.assertEqual([low for _, low in noise_fold.BANDS], [noise_fold.SPREAD_HZ, 0.1, noise_fold.CONVERSION_HZ])
        self.assertEqual(noise_fold.Sampler([(noise_fold.PERIOD, [1.0])]).low_hz, noise_fold.SPREAD_HZ)

    def test_flicker_below_the_spread_band(self):
        print("1/f noise from 0.1 to 2.5 Hz reaches the code with the filter's whole DC gain")
        level = 1e-12
        psd = one_over_f(level)
        added = self.ramp[0.1].variance(SWEEP, [psd]) - self.ramp[noise_fold.SPREAD_HZ].variance(SWEEP, [psd])
        expected = noise_fold.WEIGHT_SUM ** 2 * level * math.log(noise_fold.SPREAD_HZ / 0.1)
        self.assertAlmostEqual(added / expected, 1, delta=0.003)

    def test_flicker_between_the_spread_band_and_the_conversion_rate(self):
        print("1/f noise from 2.5 to 250 Hz against a direct sum of the ramp's response")
        import numpy
        level = 1e-12
        psd = one_over_f(level)
        added = (self.ramp[noise_fold.SPREAD_HZ].variance(SWEEP, [psd])
                 - self.ramp[noise_fold.CONVERSION_HZ].variance(SWEEP, [psd]))
        grid = numpy.geomspace(noise_fold.SPREAD_HZ, noise_fold.CONVERSION_HZ, 20001)
        expected = level * numpy.trapezoid(ramp_response_power(grid), numpy.log(grid))
        self.assertAlmostEqual(added / expected, 1, delta=0.003)
        # most of the filter's flicker lies below the conversion rate
        self.assertGreater(expected, 3 * noise_fold.WEIGHT_SUM ** 2 * level)

    def test_chopper_removes_the_low_bands(self):
        print("chopped, 1/f noise below 250 Hz adds almost nothing; held still, it dominates")
        psd = one_over_f(1e-12)
        chopped = [self.chopped[low].variance(SWEEP, [psd]) for _, low in noise_fold.BANDS]
        held = [self.ramp[low].variance(SWEEP, [psd]) for _, low in noise_fold.BANDS]
        self.assertAlmostEqual(chopped[1] / chopped[2], 1, delta=1e-3)
        self.assertGreater(held[1], held[0])
        self.assertGreater(held[0], 10 * held[2])
        self.assertLess(chopped[0], 0.1 * held[0])

    def test_bad_spectra_fail(self):
        print("refusing a spectrum with a gap, a short one, a sweep that starts too high and a bad pair")
        sampler = self.ramp[noise_fold.SPREAD_HZ]
        garbled = one_pole()
        garbled[40] = float("nan")
        with self.assertRaises(noise_fold.NoiseError):
            sampler.variance(SWEEP, [garbled])
        with self.assertRaises(noise_fold.NoiseError):
            sampler.variance(SWEEP, [one_pole()[:-1]])
        # the sweep starts at 3.16 Hz, above the 2.5 Hz band edge
        with self.assertRaises(noise_fold.NoiseError):
            sampler.variance(SWEEP[15:], [one_pole()[15:]])
        pair = noise_fold.Sampler(flat_streams(), low_hz=noise_fold.SPREAD_HZ)
        with self.assertRaises(noise_fold.NoiseError):
            pair.variance(SWEEP, [one_pole(), one_pole()], {(1, 0): one_pole()})
        with self.assertRaises(noise_fold.NoiseError):
            pair.variance(SWEEP, [one_pole(), one_pole()], {(0, 1): ["x"] * len(SWEEP)})

    def test_largest_part(self):
        print("naming the largest part in either order, and refusing bad parts")
        parts = {"ota1_thermal": 0.035, "sensor_flicker": 0.045, "sampling_thermal": 0.019}
        self.assertEqual(noise_fold.largest(parts), ("sensor_flicker", 0.045))
        self.assertEqual(noise_fold.largest(dict(reversed(list(parts.items())))), ("sensor_flicker", 0.045))
        self.assertEqual(noise_fold.largest({"a": 0.02, "b": 0.02})[0], "a")
        for bad in ({}, {"a": float("nan")}, {"a": -0.01}, {"a": "0.02"}):
            with self.assertRaises(noise_fold.NoiseError):
                noise_fold.largest(bad)


class Fold(unittest.TestCase):
    """The bench's folding of written tables: ota1 in every phase, and flicker of dVEB alone."""

    VE1, VE2 = 0.60, 0.6575
    FLICKER = 1e-14
    THERMAL = 4e-19
    SENSOR = 1e-17

    def write_run(self, folder):
        quiet = {"onoise.r.rvcm": [1e-20] * len(SWEEP)}
        sensor = [math.sqrt(value) for value in one_over_f(self.SENSOR)]
        write_table(Path(folder) / "veb2.dat", quiet)
        write_table(Path(folder) / "delta.dat", {**quiet, "onoise.q.xsensor.xq1.1overf": sensor})
        for name in ("a", "b"):
            write_table(Path(folder) / f"{name}.dat", {**quiet, "onoise.q.xsensor.xq1.1overf": [12 * value for value in sensor]})
        ota1 = {"onoise.m.xdut.xota.xm1.1overf": [math.sqrt(value) for value in one_over_f(self.FLICKER)],
                "onoise.m.xdut.xota.xm1.id": [math.sqrt(value) for value in one_pole(self.THERMAL)]}
        for name in ("q1", "q2_bit0", "q2_bit1"):
            write_table(Path(folder) / f"{name}.dat", ota1)

    def test_known_flicker_and_names(self):
        print("folding written tables: ota1's flicker chopped and held still, and dVEB's, in each band")
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            figures, largest = noise.fold(folder, self.VE1, self.VE2)
        full_scale = noise_fold.ALPHA * (self.VE2 - self.VE1) + self.VE2
        gain = noise_fold.FULL_SCALE / (2 * full_scale) * figures["kelvin_per_lsb"]
        decade = math.log(noise_fold.SPREAD_HZ / 0.1)

        # ota1 held still: phi1 and phi2 are separate runs, folded as two independent samples a cycle
        expected = 2 * gain ** 2 * self.FLICKER * decade
        added = figures["ota1_flicker_unchopped_0p1hz_rms_c"] ** 2 - figures["ota1_flicker_unchopped_rms_c"] ** 2
        self.assertAlmostEqual(added / expected, 1, delta=0.005)
        self.assertGreater(figures["ota1_flicker_unchopped_rms_c"], 3 * figures["ota1_flicker_unchopped_250hz_rms_c"])
        self.assertAlmostEqual(figures["ota1_flicker_0p1hz_rms_c"] / figures["ota1_flicker_250hz_rms_c"], 1, delta=0.01)

        # dVEB is sampled as +12 dVEB in phi1 and with the bit's sign in phi2
        bits = noise_fold.loop_bits(figures["ideal_code"] / noise_fold.FULL_SCALE)
        mu = sum(weight * bit for weight, bit in zip(noise_fold.WEIGHTS, bits)) / noise_fold.WEIGHT_SUM
        expected = (gain * 12 * 2 * (1 - mu)) ** 2 * self.SENSOR * decade
        added = figures["rms_0p1hz_c"] ** 2 - figures["rms_c"] ** 2
        self.assertAlmostEqual(added / expected, 1, delta=0.005)
        self.assertGreater(figures["rms_c"], figures["rms_250hz_c"])

        # parts and names
        self.assertAlmostEqual(figures["band_low_hz"], noise_fold.SPREAD_HZ)
        self.assertGreater(figures["rms_unchopped_c"], 2 * figures["rms_c"])
        self.assertAlmostEqual(figures["rms_c"] ** 2, figures["ota1_rms_c"] ** 2 + figures["ota1_flicker_rms_c"] ** 2
                               + figures["sensor_flicker_rms_c"] ** 2, delta=1e-12)
        self.assertEqual(figures["sensor_rms_c"], figures["sensor_flicker_rms_c"])
        self.assertEqual(figures["sensor_thermal_rms_c"], 0.0)
        self.assertEqual(largest, "ota1_thermal")
        self.assertEqual(figures["largest_part_rms_c"], figures["ota1_rms_c"])

    def test_missing_or_garbled_table_fails(self):
        print("refusing a run folder with a table missing or garbled")
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            (Path(folder) / "q2_bit1.dat").unlink()
            with self.assertRaises(OSError):
                noise.fold(folder, self.VE1, self.VE2)
            self.write_run(folder)
            text = (Path(folder) / "delta.dat").read_text().split("\n")
            text[7] = text[7].replace("e-20", "e-2O")
            (Path(folder) / "delta.dat").write_text("\n".join(text))
            with self.assertRaises(noise_fold.NoiseError):
                noise.fold(folder, self.VE1, self.VE2)
            self.write_run(folder)
            with self.assertRaises(noise.conversion.MeasurementError):
                noise.fold(folder, self.VE2, self.VE1)


class Conversion(unittest.TestCase):
    def test_loop_bits_keep_the_ratio(self):
        print("the ideal loop's bits decimate to their input ratio")
        for mu in (0.3, 0.45, 0.56, 0.7):
            bits = noise_fold.loop_bits(mu)
            code = noise_fold.FULL_SCALE * sum(w * b for w, b in zip(noise_fold.WEIGHTS, bits)) / noise_fold.WEIGHT_SUM
            self.assertLess(abs(code - noise_fold.FULL_SCALE * mu), 0.5)
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.loop_bits(1.2)

    def test_filter_gain_of_white_samples(self):
        print("uncorrelated samples of rms s reach the ratio as about 0.101 s")
        gain = math.sqrt(sum(weight ** 2 for weight in noise_fold.WEIGHTS)) / noise_fold.WEIGHT_SUM
        self.assertAlmostEqual(gain, 0.1011, places=4)
        self.assertEqual(noise_fold.WEIGHT_SUM, 8515)

    def test_scales(self):
        print("checking the LSB per volt and the C per LSB")
        self.assertAlmostEqual(noise_fold.lsb_per_volt(1.35), 2048 / (8515 * 2 * 1.35))
        slope = noise_fold.temperature_fit.C1 + 2 * noise_fold.temperature_fit.C2 * 990
        self.assertAlmostEqual(noise_fold.kelvin_per_lsb(990), slope)
        self.assertTrue(0.30 < noise_fold.kelvin_per_lsb(990) < 0.37)
        for bad in (0, 2048):
            with self.assertRaises(noise_fold.NoiseError):
                noise_fold.kelvin_per_lsb(bad)
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.lsb_per_volt(-1.0)

    def test_sensor_streams_follow_the_bits(self):
        print("the second sensor sample changes sign with the bit")
        bits = [0, 1] * (noise_fold.CYCLES // 2)
        first, second = noise_fold.sensor_streams(bits, 1.35)
        self.assertEqual(first[0], noise_fold.PERIOD / 2)
        self.assertGreater(second[1][0], 0)
        self.assertLess(second[1][1], 0)
        self.assertAlmostEqual(first[1][0], noise_fold.lsb_per_volt(1.35) * 130)

    def test_sensor_spectra_agree(self):
        print("checking the sensor probes against dVEB and VEB2, and refusing swapped ones")
        delta, veb2, cross = [1e-16, 2e-16], [3e-15, 1e-15], [4e-16, 1e-16]
        a = [144 * d + v - 24 * c for d, v, c in zip(delta, veb2, cross)]
        b = [144 * d + v + 24 * c for d, v, c in zip(delta, veb2, cross)]
        noise_fold.check_sensor_spectra(a, b, delta, veb2)
        self.assertEqual(noise_fold.sensor_cross(delta, veb2), [144 * d - v for d, v in zip(delta, veb2)])
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.check_sensor_spectra(a, b, veb2, delta)


class Resistors(unittest.TestCase):
    def test_ratio(self):
        print("comparing a silent and a noisy resistor with 4kTR")
        plain = noise_fold.thermal_density(277.6e3, 27.0)
        self.assertAlmostEqual(plain * 1e9, 67.83, places=1)
        self.assertAlmostEqual(noise_fold.resistor_ratio(1.75e-9, plain, 277.6e3, 27.0), 0.0258, places=3)
        self.assertAlmostEqual(noise_fold.resistor_ratio(plain, plain, 277.6e3, 27.0), 1.0)
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.resistor_ratio(1.75e-9, 1.1 * plain, 277.6e3, 27.0)
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.thermal_density(0.0, 27.0)

    def test_rss(self):
        print("adding contributions as root-sum-square")
        self.assertAlmostEqual(noise_fold.rss([0.03, 0.04]), 0.05)
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.rss([0.03, -0.04])
        with self.assertRaises(noise_fold.NoiseError):
            noise_fold.rss([])


class Bench(unittest.TestCase):
    def test_phase_levels(self):
        print("checking the control levels of phi1 and of phi2 with each bit")
        def value(name, p1, b):
            return eval(noise.level(name), {"p1": p1, "b": b})
        self.assertEqual([value(name, 1, 0) for name in ("phi1", "phi2", "dsamp", "dmove", "vsamp", "vmove")], [1, 0, 1, 0, 1, 0])
        self.assertEqual([value(name, 0, 0) for name in ("phi1", "phi2", "dsamp", "dmove", "vsamp", "vmove")], [0, 1, 0, 1, 1, 0])
        self.assertEqual([value(name, 0, 1) for name in ("phi1", "phi2", "dsamp", "dmove", "vsamp", "vmove")], [0, 1, 1, 0, 0, 1])
        for name in ("phi1", "dsamp", "vmove", "sel0", "sel5", "chop"):
            for p1, b in ((1, 0), (0, 0), (0, 1)):
                self.assertEqual(value(name, p1, b) + value(f"{name}b" if not name.startswith("sel") else f"selb{name[3:]}", p1, b), 1)
        self.assertEqual((value("sel0", 1, 0), value("sel5", 1, 0)), (1, 0))

    def test_groups(self):
        print("classifying devices into the bench's groups")
        self.assertEqual(noise.classify("xbias_core.xr0.rend1"), "bias_resistor")
        self.assertEqual(noise.classify("xbias_core.rnoise_xr0"), "bias_resistor")
        self.assertEqual(noise.classify("xbias_core.xmpa"), "sensor")
        self.assertEqual(noise.classify("xsensor.xq1"), "sensor")
        self.assertEqual(noise.classify("xdut.xota.x2"), "ota1")
        self.assertEqual(noise.classify("xdut.xcore.xsw.xm60n"), "sampling")
        self.assertEqual(noise.classify("rvcm"), "bench")

    def test_resistor_noise_copy(self):
        print("adding noise currents across bias_core's res_xhigh_po only")
        resistors = noise.resistor_lines(CASES / "noise_bias_core.spice")
        self.assertEqual([(name, width, length, multiplier) for name, _, _, width, length, multiplier in resistors],
                         [("XR0", 0.69, 88.0, 1.0), ("XR8", 0.69, 20.8, 2.0)])
        with tempfile.TemporaryDirectory() as folder:
            path = noise.noise_netlist(CASES / "noise_bias_core.spice", folder, resistors,
                                       {(0.69, 88.0): 277.6e3, (0.69, 20.8): 65.6e3})
            text = path.read_text()
        self.assertIn("rnoise_XR0 res_8 res_top 277600", text)
        self.assertIn("gnoise_XR0 res_8 res_top res_8 res_top -3.60231e-06", text)
        self.assertIn("rnoise_XR8 res_4 res_8 32800", text)
        self.assertNotIn("rnoise_XR9", text)
        self.assertLess(text.index("rnoise_XR8"), text.index(".ends"))

    def test_resistor_parser_fails_without_resistors(self):
        print("refusing a netlist whose bias_core has no res_xhigh_po")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(".subckt bias_core a b\nr1 a b 1k\n.ends\n")
            with self.assertRaises(noise_fold.NoiseError):
                noise.resistor_lines(path)
            path.write_text(".subckt pnp_pair a b\n.ends\n")
            with self.assertRaises(noise_fold.NoiseError):
                noise.resistor_lines(path)


if __name__ == "__main__":
    unittest.main()
