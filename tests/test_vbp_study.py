# VBP study tests

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vbp_study  # noqa: E402


def say(text):
    print(f"vbp study: {text}", file=sys.stderr, flush=True)


class Variants(unittest.TestCase):
    def test_every_lever_goes_in_once(self):
        text = vbp_study.DECK.read_text()
        for name, lines in vbp_study.LEVERS.items():
            with self.subTest(lever=name):
                say(f"lever {name} after the block's bias")
                deck = vbp_study.variant(text, lines)
                self.assertEqual(len(deck), len(text) + len(lines))
                self.assertIn(vbp_study.ANCHOR + lines, deck)

    def test_anchor(self):
        say("a deck without the anchor, or with it twice, fails")
        with self.assertRaisesRegex(vbp_study.StudyError, "0 times"):
            vbp_study.variant("* no bias here\n", "x\n")
        with self.assertRaisesRegex(vbp_study.StudyError, "2 times"):
            vbp_study.variant(vbp_study.ANCHOR * 2, "x\n")

    def test_bias_count(self):
        say("four unit currents on VBP's diode are three more csl_bias")
        lines = vbp_study.bias_lines(4)
        self.assertEqual(lines.count(" csl_bias"), 3)
        self.assertEqual(lines.count("{iunit}"), 3)
        self.assertEqual(vbp_study.bias_lines(1).count("csl_bias"), 0)

    def test_decap(self):
        say("106 four-site capacitors, each csl_tap's MP_CAP")
        self.assertIn("l=1.01u ng=1 m=106", vbp_study.decap_lines())

    def test_rewire(self):
        say("the CKB to VBP wiring of csl_dffr_1 moves onto VDD, and nothing else")
        text = (".subckt csl_inv_1 Y A VDD GND SUB VBP\nCw0 VBP ckb 1e-15\n.ends csl_inv_1\n"
                ".subckt csl_dffr_1 Q CLK D RESET_B VDD GND SUB VBP\nCw1 VBP ckb 6.9e-15\nCw2 ckb VBP 1e-16\n"
                "Cw3 VBP m 1.2e-15\n.ends csl_dffr_1\n")
        result = vbp_study.rewire(text, "csl_dffr_1", "ckb")
        self.assertIn("Cw1 VDD ckb 6.9e-15", result)
        self.assertIn("Cw2 VDD ckb 1e-16", result)
        self.assertIn("Cw3 VBP m 1.2e-15", result)
        self.assertIn("Cw0 VBP ckb 1e-15", result)
        with self.assertRaisesRegex(vbp_study.StudyError, "no wiring capacitor"):
            vbp_study.rewire(text, "csl_dffr_1", "clk")
        with self.assertRaisesRegex(vbp_study.StudyError, "no subcircuit"):
            vbp_study.rewire(text, "csl_buf_1", "ckb")

    def test_unknown_lever(self):
        say("an unknown lever fails")
        self.assertEqual(vbp_study.main(["--levers", "wider_wires"]), 1)


if __name__ == "__main__":
    unittest.main()
