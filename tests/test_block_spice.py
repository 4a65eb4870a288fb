# Block netlister tests

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import block_spice  # noqa: E402

SCRATCH = ROOT / "build/tests/block_spice"

# A small block: one of each cell the netlister treats apart, and Q[0]
# with a routing statement that must be left out
COMPONENTS = [("bias", "csl_bias"), ("flop", "csl_dffr_1"), ("gate", "csl_nand2_1"), ("tap1", "csl_tap"),
              ("tap2", "csl_tap"), ("fill1", "csl_fill"), ("tie", "csl_tie")]
PINS = [("CLK", "INPUT"), ("RESET_B", "INPUT"), ("IREF", "INPUT"), ("Q[0]", "OUTPUT")]
NETS = ["- CLK ( PIN CLK ) ( flop CLK ) + USE SIGNAL ;",
        "- IREF ( PIN IREF ) ( bias IREF ) + USE SIGNAL ;",
        "- RESET_B ( PIN RESET_B ) ( flop RESET_B ) + USE SIGNAL ;",
        "- Q[0] ( PIN Q[0] ) ( flop Q ) ( gate A ) + USE SIGNAL\n      + ROUTED Metal3 ( 6500 2000 ) ( 7000 * ) ;",
        "- d ( gate Y ) ( flop D ) + USE SIGNAL ;",
        "- hi ( tie HI ) ( gate B ) + USE SIGNAL ;"]


def small_def(components=COMPONENTS, nets=NETS):
    """The text of the small block's DEF"""
    lines = ["VERSION 5.8 ;", "DESIGN small ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {cell} + PLACED ( 0 0 ) N ;" for name, cell in components]
    lines += ["END COMPONENTS", f"PINS {len(PINS)} ;"]
    lines += [f"    - {pin} + NET {pin} + DIRECTION {direction} + USE SIGNAL ;" for pin, direction in PINS]
    lines += ["END PINS", f"NETS {len(nets)} ;"] + [f"    {net}" for net in nets] + ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def write(name, text):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    path = SCRATCH / name
    path.write_text(text)
    return str(path)


def say(text):
    print(f"block spice: {text}", file=sys.stderr, flush=True)


class Deck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.text = block_spice.deck(write("small.def", small_def()))

    def test_csl_instances(self):
        say("each csl cell on its nets in CDL port order, the routing of Q[0] left out")
        self.assertIn("xcsl_flop c_q_0 c_clk c_d c_reset_b vcsl 0 0 vbp csl_dffr_1", self.text)
        self.assertIn("xcsl_gate c_d c_q_0 c_hi vcsl 0 0 vbp csl_nand2_1", self.text)
        self.assertIn("xcsl_bias c_iref vcsl 0 0 vbp csl_bias", self.text)
        self.assertIn("xcsl_tie c_hi c_open1 vcsl 0 0 vbp csl_tie", self.text)

    def test_collapsed(self):
        say("taps and fillers become one line each")
        self.assertIn("xcsl_all_csl_tap vcsl 0 0 vbp csl_tap m=2", self.text)
        self.assertIn("xcsl_all_csl_fill vcsl 0 0 vbp csl_fill m=1", self.text)

    def test_kit_instances(self):
        say("the kit block: Q_N open, tiehi for csl_tie, no bias, tap or filler")
        self.assertIn("xkit_flop k_q_0 k_open1 k_clk k_d k_reset_b vkit 0 sg13g2_dfrbp_1", self.text)
        self.assertIn("xkit_tie k_hi vkit 0 sg13g2_tiehi", self.text)
        self.assertNotIn("xkit_bias", self.text)
        self.assertNotIn("xkit_tap", self.text)

    def test_outputs(self):
        say("every output pin is loaded and written")
        self.assertIn("xloadq_0 lc_q_0 c_q_0 vdrv 0 0 vbpdrv csl_inv_1", self.text)
        self.assertIn("v(c_q_0) v(k_q_0)", self.text)


class Flops(unittest.TestCase):
    """A block with a set and an enable flip-flop, whose kit cells have more pins"""

    @classmethod
    def setUpClass(cls):
        components = COMPONENTS + [("hold", "csl_edff_1"), ("start", "csl_dffs_1")]
        nets = [net.replace("( flop RESET_B )", "( flop RESET_B ) ( start SET_B )")
                .replace("( flop CLK )", "( flop CLK ) ( hold CLK ) ( start CLK )")
                .replace("( gate B )", "( gate B ) ( start D )") for net in NETS]
        nets += ["- carry ( hold Q ) + USE SIGNAL ;", "- dd ( gate Y ) ( hold D ) + USE SIGNAL ;",
                 "- en ( start Q ) ( hold DE ) + USE SIGNAL ;"]
        nets = [net.replace("- d ( gate Y ) ( flop D )", "- d ( tie LO ) ( flop D )") for net in nets]
        cls.text = block_spice.deck(write("flops.def", small_def(components, nets)))

    def test_enable_flop(self):
        say("csl_edff_1 is a kit mux into a kit flip-flop with reset off, on a node of its own")
        self.assertIn("xkit_hold_0 k_hold_muxed k_carry k_dd k_en vkit 0 sg13g2_mux2_1", self.text)
        self.assertRegex(self.text, r"xkit_hold_1 k_carry k_open\d+ k_clk k_hold_muxed vkit vkit 0 sg13g2_dfrbp_1")

    def test_set_flop(self):
        say("csl_dffs_1 is the kit's scan flip-flop with set and reset, scan and reset off")
        self.assertRegex(self.text, r"xkit_start k_en k_open\d+ k_clk k_hi vkit 0 0 k_reset_b vkit 0 sg13g2_sdfbbp_1")

    def test_inner_node_needs_instance(self):
        say("a node inside a cell without an instance to name it fails")
        with self.assertRaisesRegex(block_spice.NetlistError, "no instance"):
            block_spice.nodes_of(["@muxed"], {}, "k_", block_spice.KIT_SUPPLIES, [])


class Failures(unittest.TestCase):
    def test_missing(self):
        say("a missing DEF fails")
        with self.assertRaisesRegex(block_spice.NetlistError, "no DEF"):
            block_spice.deck(str(SCRATCH / "absent.def"))

    def test_garbled(self):
        say("a DEF without a NETS section fails")
        text = small_def()
        path = write("no_nets.def", text[:text.index("NETS 6")])
        with self.assertRaisesRegex(block_spice.NetlistError, "no NETS section"):
            block_spice.deck(path)

    def test_unknown_instance(self):
        say("a net that names an unknown instance fails")
        text = small_def().replace("( gate Y )", "( ghost Y )")
        with self.assertRaisesRegex(block_spice.NetlistError, "unknown instance ghost"):
            block_spice.deck(write("ghost.def", text))

    def test_no_kit_cell(self):
        say("a csl cell with no kit cell beside it fails")
        text = small_def().replace("- tie csl_tie", "- tie csl_inv_9")
        with self.assertRaisesRegex(block_spice.NetlistError, "csl_inv_9"):
            block_spice.deck(write("unknown.def", text))

    def test_two_nets(self):
        say("a pin on two nets fails")
        text = small_def().replace("( tie HI ) ( gate B )", "( tie HI ) ( gate A )")
        with self.assertRaisesRegex(block_spice.NetlistError, "gate/A is on two nets"):
            block_spice.deck(write("two.def", text))


class Network(unittest.TestCase):
    def test_counts(self):
        say("taps, fillers and the quiet unit currents beside one flip-flop: nand2 1 and tie 2")
        self.assertEqual(block_spice.ripple_network(write("small.def", small_def())),
                         {"xtaps": 2, "xfills": 1, "xquiet": 3})

    def test_check(self):
        block = write("small.def", small_def())
        for taps, fills, quiet, problems in ((2, 1, 3, 0), (3, 1, 3, 1), (2, 0, 4, 2)):
            with self.subTest(taps=taps, fills=fills, quiet=quiet):
                say(f"a deck of {taps} taps, {fills} fillers and {quiet} quiet stages has {problems} problems")
                deck = SCRATCH / "ripple.sp"
                deck.write_text(f"xtaps vnet 0 0 vbp csl_tap m={taps}\nxfills vnet 0 0 vbp csl_fill m={fills}\n"
                                f"xquiet quiet 0 vnet 0 0 vbp csl_inv_1 m={quiet}\n")
                self.assertEqual(len(block_spice.check_ripple(block, deck)), problems)
        deck.write_text("xtaps vnet 0 0 vbp csl_tap m=2\n")
        self.assertEqual(len(block_spice.check_ripple(block, deck)), 2)


if __name__ == "__main__":
    unittest.main()
