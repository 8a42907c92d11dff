"""Tests of the search for schematic devices in an extraction"""

import tempfile
import unittest
from pathlib import Path

from measure import extracted

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "extracted_schematic.spice"
LAYOUT = CASES / "extracted_layout.spice"


class Mapping(unittest.TestCase):
    def test_known_answer(self):
        print("extracted: each schematic device against the extraction of tests/cases")
        found = extracted.mapping(LAYOUT.read_text(), SCHEMATIC.read_text(), "mirror_cell")
        self.assertEqual(found, {"xmp0": "X0", "xmo0": "X4", "xmo1": "X3", "xmc0": "X5", "xmc1": "X2", "xr0": "X6"})

    def test_cascode_pairs_follow_their_lost_nets(self):
        # Each main's lost drain must be the source of the cascode that the schematic pairs it with
        found = extracted.mapping(LAYOUT.read_text(), SCHEMATIC.read_text(), "mirror_cell")
        cards = {card[0]: card for card in extracted.devices(LAYOUT.read_text(), "mirror_cell")}
        self.assertEqual(cards[found["xmc0"]][1][0], "ia")
        self.assertEqual(cards[found["xmc1"]][1][0], "ib")
        for main, cascode in (("xmo0", "xmc0"), ("xmo1", "xmc1")):
            self.assertIn(cards[found[cascode]][1][2], cards[found[main]][1][:3:2])

    def test_schematic_maps_to_itself(self):
        found = extracted.mapping(SCHEMATIC.read_text(), SCHEMATIC.read_text(), "mirror_cell")
        self.assertEqual(found, {name: name.upper() for name in ("xmp0", "xmo0", "xmo1", "xmc0", "xmc1", "xr0")})

    def test_instance_and_body(self):
        print("extracted: resistor bodies in the schematic and in the extraction")
        self.assertEqual(extracted.instance(LAYOUT, "mirror_cell", "XMO1", SCHEMATIC), "X3")
        self.assertEqual(extracted.resistor_body(LAYOUT, "mirror_cell", "xr0", "xcore", SCHEMATIC), "xcore.x6.x0.brbody")
        self.assertEqual(extracted.resistor_body(SCHEMATIC, "mirror_cell", "xr0", "xcore", SCHEMATIC), "xcore.xr0.brbody")
        with self.assertRaises(extracted.ExtractionError):
            extracted.resistor_body(LAYOUT, "mirror_cell", "xmo0", "xcore", SCHEMATIC)

    def test_resistors(self):
        self.assertEqual(extracted.resistors(LAYOUT.read_text(), "mirror_cell"),
                         [("X6", "imaster", "gate", 0.69, 19.98, 1.0)])
        self.assertEqual(extracted.resistors(SCHEMATIC.read_text(), "mirror_cell"),
                         [("XR0", "gate", "imaster", 0.69, 20.0, 1.0)])


class Failures(unittest.TestCase):
    def test_missing_cell(self):
        print("extracted: a missing cell, a garbled card and a missing device fail")
        with self.assertRaises(extracted.ExtractionError):
            extracted.devices(LAYOUT.read_text(), "other_cell")

    def test_garbled_card(self):
        text = LAYOUT.read_text().replace("X7 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8", "X7 w=0.5")
        with self.assertRaises(extracted.ExtractionError):
            extracted.devices(text, "mirror_cell")

    def test_device_missing(self):
        text = LAYOUT.read_text().replace("X6 imaster gate VSS sky130_fd_pr__res_xhigh_po_0p69 l=19.98\n", "")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "layout.spice"
            path.write_text(text)
            with self.assertRaises(extracted.ExtractionError):
                extracted.instance(path, "mirror_cell", "xr0", SCHEMATIC)
            with self.assertRaises(extracted.ExtractionError):
                extracted.resistors(text, "mirror_cell")

    def test_resistor_without_length(self):
        text = LAYOUT.read_text().replace("l=19.98", "")
        with self.assertRaises(extracted.ExtractionError):
            extracted.resistors(text, "mirror_cell")

    def test_schematic_missing(self):
        with self.assertRaises(extracted.ExtractionError):
            extracted.instance(LAYOUT, "mirror_cell", "xr0", CASES / "no_such_file.spice")


if __name__ == "__main__":
    unittest.main()
