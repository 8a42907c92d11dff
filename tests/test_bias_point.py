"""Bias cards of the block benches"""

import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_point  # noqa: E402


def cards_for(nets, code=11, vdd=1.62):
    point = {"gate_p": 0.812345, "gate_n": 0.456789, "master_na": 250.0}
    with mock.patch.object(bias_point.trim, "find_trim_code", return_value=(code, {})), \
            mock.patch.object(bias_point.trim, "operating_point", return_value=point):
        return bias_point.bias_cards("header", "netlist", "work", vdd, 0.0, nets)


class BiasCards(unittest.TestCase):
    def test_trim_bits_in_order(self):
        print("checking that code 11 sets trim bits 0, 1 and 3 and clears bit 2")
        code, _, cards = cards_for({"iota1": "ibias"})
        self.assertEqual(code, 11)
        levels = {card.split()[0]: float(card.split()[3]) for card in cards if card.startswith("vbias_trim")}
        self.assertEqual(levels, {"vbias_trim0": 1.62, "vbias_trim1": 1.62, "vbias_trim2": 0.0, "vbias_trim3": 1.62})
        _, _, cards = cards_for({"iota1": "ibias"}, code=4, vdd=1.8)
        levels = {card.split()[0]: float(card.split()[3]) for card in cards if card.startswith("vbias_trim")}
        self.assertEqual(levels, {"vbias_trim0": 0.0, "vbias_trim1": 0.0, "vbias_trim2": 1.8, "vbias_trim3": 0.0})

    def test_outputs_on_named_nets(self):
        print("checking that named outputs reach their nets and the others their loads")
        _, _, cards = cards_for({"iota1": "ibias", "ie1": "e1", "ie2": "e2"})
        dist = next(card for card in cards if card.startswith("xbias_dist"))
        self.assertEqual(dist.split()[3:8], ["e1", "e2", "ibias", "bias_iota2", "bias_ivcm"])
        self.assertFalse(any(card.startswith("rbias_") for card in cards))
        self.assertTrue(any("bias_iota2" in card for card in cards if not card.startswith("xbias_dist")))
        self.assertFalse(any("ibias" in card.split()[1:3] for card in cards if card.startswith("x") and "dist" not in card))

    def test_unused_emitter_outputs_loaded(self):
        print("checking that an unused emitter output gets its 1 Mohm load")
        _, _, cards = cards_for({"iota2": "ibias"})
        self.assertIn("rbias_ie1 bias_ie1 0 1e6", cards)
        self.assertIn("rbias_ie2 bias_ie2 0 1e6", cards)

    def test_node_sets_from_the_point(self):
        print("checking that the core's gates are set from the operating point")
        _, _, cards = cards_for({"iota1": "ibias"})
        self.assertIn(".nodeset v(xbias_core.gate_p)=0.812345 v(xbias_core.gate_n)=0.456789", cards)

    def test_unknown_output_fails(self):
        print("checking that an output bias_dist does not have is refused")
        with self.assertRaises(ValueError):
            cards_for({"iota3": "ibias"})


if __name__ == "__main__":
    unittest.main()
