"""Tests of the finger merge of an extracted cell"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers_extracted.spice"


def cards(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line[:1] in ("X", "C")}


class Merge(unittest.TestCase):
    def test_known_answer(self):
        print("merge_fingers: two fingers of opposite direction, a wider device, dummies")
        text, before, after = merge_fingers.merge(CASE.read_text())
        found = cards(text)
        self.assertEqual((before, after), (4, 3))
        self.assertEqual(sorted(found), ["C0", "X0", "X2", "X3", "X6"])
        diode = found["X0"]
        self.assertEqual(diode[1:6], ["VDD", "gate", "gate", "VDD", "sky130_fd_pr__pfet_01v8"])
        self.assertIn("mult=2", diode)
        self.assertIn("m=2", diode)
        # X1 runs the other way, so its drain area joins X0's source side: both are 0.1 on VDD
        self.assertIn("ad=0.1", diode)
        self.assertIn("as=0.3", diode)
        self.assertNotIn("mult=2", found["X2"])
        self.assertIn("w=1", found["X3"])
        self.assertEqual(found["X6"][-1], "l=20")

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "merged.spice"
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASE), str(target)],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertTrue(target.read_text().startswith("* written by scripts/merge_fingers.py"))

    def test_missing_or_garbled_input_fails(self):
        print("merge_fingers: a missing file, a netlist without a subcircuit and a garbled card fail")
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "merged.spice"
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                                   str(Path(folder) / "missing.spice"), str(target)], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(target.exists())
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(CASE.read_text().replace("X2 iout gate VDD VDD sky130_fd_pr__pfet_01v8", "X2 iout"))
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(CASE.read_text().replace(" w=1 l=8", ""))


if __name__ == "__main__":
    unittest.main()
