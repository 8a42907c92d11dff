"""Wake, power-down and phase-order measurement tests"""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import conversion, phases, powerdown, wake  # noqa: E402

VDD = 1.8


def step_table(points):
    """A table from (time, {column: value}) points."""
    names = sorted(points[0][1])
    table = {"time": [t for t, _ in points]}
    for name in names:
        table[name] = [values[name] for _, values in points]
    return table


def wake_table(settle, start, final=250e-9, end=300e-6):
    """Master current that rises to its final value at settle; rst falls at start; pd released at 10 us."""
    points = []
    for t in [t for t in (0, 10e-6, settle - 1e-9, settle, start - 1e-9, start + 1e-9, end) if t <= end]:
        master = 0.5 * final if t < settle else final
        rst = VDD if t < start else 0.0
        points.append((t, {"master": master, "rst": rst}))
    return step_table(sorted(points, key=lambda point: point[0]))


class Wake(unittest.TestCase):
    def test_ready_at_the_start_of_integration(self):
        table = wake_table(settle=50e-6, start=80e-6)
        self.assertAlmostEqual(wake.ready_time(table, 10e-6, VDD), 70e-6, delta=1e-8)

    def test_bias_late_gives_no_figure(self):
        table = wake_table(settle=90e-6, start=80e-6)
        self.assertIsNone(wake.ready_time(table, 10e-6, VDD))

    def test_reference_that_never_starts_gives_no_figure(self):
        table = wake_table(settle=50e-6, start=80e-6, final=100e-9)
        self.assertIsNone(wake.ready_time(table, 10e-6, VDD))

    def test_no_start_fails(self):
        table = wake_table(settle=50e-6, start=400e-6)
        with self.assertRaises(conversion.MeasurementError):
            wake.ready_time(table, 10e-6, VDD)


def supply_table(ready, release_reset, end=10e-6):
    """The logic's supply ramps from 0 at 1 us to VDD at ready; its reset falls at release_reset."""
    points = []
    for t in sorted({0, 1e-6, ready, release_reset - 1e-9, release_reset + 1e-9, end}):
        vddl = 0.0 if t <= 1e-6 else VDD * min(1.0, (t - 1e-6) / (ready - 1e-6))
        lrst = VDD if t < release_reset else 0.0
        points.append((t, {"vddl": vddl, "lrst": lrst}))
    return step_table(points)


class SupplyMargin(unittest.TestCase):
    def test_known_margin(self):
        # 95% of a ramp from 1 us to 2 us is reached at 1.95 us; the reset falls at 3 us
        table = supply_table(ready=2e-6, release_reset=3e-6)
        self.assertAlmostEqual(wake.supply_margin(table, 0.5e-6, VDD), 1.05e-6, delta=2e-9)

    def test_reset_first_gives_a_negative_margin(self):
        table = supply_table(ready=4e-6, release_reset=2e-6)
        self.assertAlmostEqual(wake.supply_margin(table, 0.5e-6, VDD), 2e-6 - 3.85e-6, delta=2e-9)

    def test_supply_that_stays_low_fails(self):
        table = supply_table(ready=2e-6, release_reset=3e-6)
        table["vddl"] = [0.9 * value for value in table["vddl"]]
        with self.assertRaises(conversion.MeasurementError):
            wake.supply_margin(table, 0.5e-6, VDD)

    def test_reset_that_stays_high_fails(self):
        table = supply_table(ready=2e-6, release_reset=3e-6)
        table["lrst"] = [VDD] * len(table["lrst"])
        with self.assertRaises(conversion.MeasurementError):
            wake.supply_margin(table, 0.5e-6, VDD)


class Powerdown(unittest.TestCase):
    def test_settled_mean(self):
        time = [index * 1e-5 for index in range(221)]
        table = {"time": time, "supply": [40e-9] * 221}
        self.assertAlmostEqual(powerdown.settled_current(table), 40e-9)

    def test_mean_takes_the_edges_charge(self):
        # 3 nA between edges and a 1 us pulse of 15 uA at each edge: 3 + 2 * 15000 / 30.52 nA
        period = 1 / 32768
        time, current = [], []
        for cycle in range(70):
            for edge in (0, period / 2):
                start = cycle * period + edge
                time += [start, start + 1e-9, start + 1e-6, start + 1e-6 + 1e-9]
                current += [3e-9, 15e-6, 15e-6, 3e-9]
        self.assertAlmostEqual(powerdown.settled_current({"time": time, "supply": current}) * 1e9,
                               3 + 2 * 15000 / (period * 1e6), delta=5)

    def test_drifting_current_fails(self):
        time = [index * 1e-5 for index in range(221)]
        table = {"time": time, "supply": [40e-9 * (1 + 0.5 * t / 2e-3) for t in time]}
        with self.assertRaises(conversion.MeasurementError):
            powerdown.settled_current(table)

    def test_short_record_fails(self):
        table = {"time": [0, 0.5e-3], "supply": [1e-9, 1e-9]}
        with self.assertRaises(conversion.MeasurementError):
            powerdown.settled_current(table)


def phase_table(change):
    """phi2d falls at 1.0 us, phi1 falls at 1.4 us, and the latched lines change at change."""
    points = []
    for t in sorted({0.0, 0.99e-6, 1.01e-6, 1.39e-6, 1.41e-6, change - 1e-9, change + 1e-9, 2e-6}):
        points.append((t, {"phi2d": VDD if t < 1e-6 else 0.0, "phi1": VDD if t < 1.4e-6 else 0.0,
                           "sel0": VDD if t > change else 0.0, "chop": 0.0 if t > change else VDD,
                           "rst": VDD if t > change else 0.0}))
    return step_table(points)


class PhaseOrder(unittest.TestCase):
    def test_margins_after_and_before(self):
        table = phase_table(1.1e-6)
        after, lead = phases.order_margins(table, "sel0", VDD)[0]
        self.assertAlmostEqual(after, 0.1e-6, delta=2e-9)
        self.assertAlmostEqual(lead, 0.3e-6, delta=2e-9)
        self.assertAlmostEqual(phases.least_margin(table, VDD), 0.1e-6, delta=2e-9)

    def test_least_picks_the_lead_when_shorter(self):
        self.assertAlmostEqual(phases.least_margin(phase_table(1.3e-6), VDD), 0.1e-6, delta=2e-9)

    def test_change_before_phi2d_falls_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            phases.order_margins(phase_table(0.9e-6), "sel0", VDD)

    def test_change_after_phi1_falls_fails(self):
        with self.assertRaises(conversion.MeasurementError):
            phases.order_margins(phase_table(1.5e-6), "sel0", VDD)


if __name__ == "__main__":
    unittest.main()
