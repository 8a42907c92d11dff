"""Tests of the integrator phase lines"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import phase_lines  # noqa: E402

BITS = [0, 1, 1, 0, 1, 0, 0, 1]


def level(events, time):
    value = None
    for when, new in events:
        if when <= time:
            value = new
    return value


class PhaseLines(unittest.TestCase):
    def setUp(self):
        self.lines = phase_lines.Lines(BITS)
        self.events = self.lines.events

    def test_chop_and_pointer(self):
        print("checking chop + - - + and the pointer modulo 13 from cycle 1")
        self.assertEqual([phase_lines.chop_state(cycle) for cycle in range(1, 9)], [0, 1, 1, 0, 0, 1, 1, 0])
        self.assertEqual([phase_lines.pointer(cycle) for cycle in (1, 13, 14, 130)], [0, 12, 0, 12])

    def test_buses_follow_bs(self):
        print("checking that bs moves only the bus of its cycle, and only in phi2d")
        period, half = phase_lines.PERIOD, phase_lines.PERIOD / 2
        for cycle, bit in enumerate(BITS, 1):
            middle_phi2 = cycle * period + half + 5e-6
            middle_phi1 = cycle * period + 5e-6
            self.assertEqual(level(self.events["dmove"], middle_phi2), 1 - bit)
            self.assertEqual(level(self.events["vmove"], middle_phi2), bit)
            self.assertEqual(level(self.events["dsamp"], middle_phi2), bit)
            self.assertEqual(level(self.events["vsamp"], middle_phi2), 1 - bit)
            for name, value in (("dsamp", 1), ("vsamp", 1), ("dmove", 0), ("vmove", 0)):
                self.assertEqual(level(self.events[name], middle_phi1), value)

    def test_no_overlap(self):
        print("checking the non-overlap of phi1 and phi2, and that latched lines change in phi1d, out of phi2")
        times = sorted({time for events in self.events.values() for time, _ in events})
        for time in times:
            probe = time + 1e-10
            self.assertFalse(level(self.events["phi1"], probe) and level(self.events["phi2"], probe))
        for name in ("chop", "rst", "sel0", "sel1"):
            for time, _ in self.events[name][1:]:
                for phase, held in (("phi1", 1), ("phi1d", 1), ("phi2", 0), ("phi2d", 0)):
                    self.assertEqual(level(self.events[phase], time), held, f"{name} changes with {phase} at {1 - held}")

    def test_still_line_holds_its_sample(self):
        print("checking that the line that does not move stays on its sample from phi1 through phi2")
        period, half = phase_lines.PERIOD, phase_lines.PERIOD / 2
        for cycle, bit in enumerate(BITS, 1):
            still = "dsamp" if bit else "vsamp"
            for offset in (phase_lines.PHI1D_FALL + 1e-9, phase_lines.PHI2_RISE + 1e-9, phase_lines.PHI2D_RISE + 1e-9):
                self.assertEqual(level(self.events[still], cycle * period + half + offset), 1)

    def test_line_switches_never_both_on(self):
        print("checking that the sample and move switches of one line are never on together")
        times = sorted({time for events in self.events.values() for time, _ in events})
        for line in ("d", "v"):
            for time in times:
                for probe in (time - 1e-10, time + 1e-10):
                    self.assertFalse(level(self.events[line + "samp"], probe) and level(self.events[line + "move"], probe),
                                     f"{line} line shorted at {probe:g} s")

    def test_complements(self):
        print("checking that each complement is the exact inverse")
        for name in ("phi1", "phi2", "dsamp", "vmove", "chop", "rst"):
            self.assertEqual([(t, 1 - v) for t, v in self.events[name]], self.events[name + "b"])
        self.assertEqual([(t, 1 - v) for t, v in self.events["sel3"]], self.events["selb3"])

    def test_samples_end_each_phi2(self):
        print("checking that x1 is read inside each phi2, just before it falls")
        for time in self.lines.sample_times():
            self.assertEqual(level(self.events["phi2"], time), 1)
            self.assertEqual(level(self.events["phi2"], time + 20e-9), 0)
        self.assertEqual(len(self.lines.sample_times()), len(BITS) + 1)


if __name__ == "__main__":
    unittest.main()
