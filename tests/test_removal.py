# Removal bench tests

import io
import os
import sys
import unittest
from contextlib import redirect_stdout
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import removal
from removal import RemovalError

CASES = ROOT / "tests/cases/removal"
STEP = 10e-12
STOP = 50e-9
VOL, VOH = 0.02, 0.58
LEVELS = {"vol": VOL, "voh": VOH, "mid": (VOL + VOH) / 2}
SWING = VOH - VOL


def say(text):
    print(f"removal: {text}", file=sys.stderr, flush=True)


def pin(moment, edges):
    """A pin at VOL that steps to the other level at each time in edges"""
    level = VOL
    for when in edges:
        if moment >= when:
            level = VOH if level == VOL else VOL
    return level


def columns(q_r=VOL, q_s=VOH, m_r=VOL, m_s=VOH, glitch=None, clk=(10e-9, 18e-9, 30e-9), release=(31e-9,)):
    """A run's columns: Q and M at their active levels, with glitch = (column, level) from 33 to 34 ns"""
    found = {name: [] for name in removal.COLUMNS}
    steady = {"v(q_r)": q_r, "v(q_s)": q_s, "v(xr.m)": m_r, "v(xs.m)": m_s}
    for index in range(round(STOP / STEP) + 1):
        moment = index * STEP
        found["time"].append(moment)
        found["v(clk)"].append(pin(moment, clk))
        found["v(reset_b)"].append(pin(moment, release))
        found["v(set_b)"].append(pin(moment, release))
        for name, level in steady.items():
            if glitch and glitch[0] == name and 33e-9 <= moment <= 34e-9:
                level = glitch[1]
            found[name].append(level)
    return found


def judge(flop, trace):
    _, _, _, _, pin_column, q_column, m_column, active = flop
    return removal.judge(trace, LEVELS, pin_column, q_column, m_column, active)


DFFR, DFFS = removal.FLOPS


class Liberty(unittest.TestCase):
    def test_point(self):
        say("the removal at 0.15 ns on CLK and on RESET_B is the table's first value")
        self.assertEqual(removal.removal(CASES / "removal.lib", "csl_dffr_1", "RESET_B"), 0.97)
        self.assertEqual(removal.removal(CASES / "removal.lib", "csl_dffr_1", "RESET_B", 1.5), 1.05)

    def test_refusals(self):
        say("a missing cell, pin or table, an index without 0.15 ns and a garbled file fail")
        with self.assertRaisesRegex(RemovalError, "no table point at 0.15 ns"):
            removal.removal(CASES / "removal.lib", "csl_dffs_1", "SET_B")
        with self.assertRaisesRegex(RemovalError, "0 groups cell"):
            removal.removal(CASES / "removal.lib", "csl_edff_1", "DE")
        with self.assertRaisesRegex(RemovalError, "0 groups pin"):
            removal.removal(CASES / "removal.lib", "csl_dffr_1", "SET_B")
        text = (CASES / "removal.lib").read_text()
        scratch = ROOT / "build/tests/removal"
        scratch.mkdir(parents=True, exist_ok=True)
        (scratch / "garbled.lib").write_text(text.replace('"0.97, 0.41"', '"0.97, 0.4x"'))
        with self.assertRaisesRegex(RemovalError, "unreadable number"):
            removal.removal(scratch / "garbled.lib", "csl_dffr_1", "RESET_B")
        (scratch / "no_removal.lib").write_text(text.replace("removal_rising", "removal_falling"))
        with self.assertRaisesRegex(RemovalError, "0 removal_rising groups"):
            removal.removal(scratch / "no_removal.lib", "csl_dffr_1", "RESET_B")
        with self.assertRaisesRegex(RemovalError, "cannot read"):
            removal.removal(scratch / "missing.lib", "csl_dffr_1", "RESET_B")


class Judge(unittest.TestCase):
    def test_quiet(self):
        say("Q and M at their active levels hold, with no excursion of M")
        for flop in (DFFR, DFFS):
            with self.subTest(cell=flop[1]):
                held, worst, excursion = judge(flop, columns())
                self.assertTrue(held)
                self.assertAlmostEqual(excursion, 0.0)

    def test_half_swing(self):
        say("Q 1 mV past its half swing is lost, 1 mV short of it holds, for a clear and a set")
        mid = LEVELS["mid"]
        cases = ((DFFR, "v(q_r)", mid + 0.001, False), (DFFR, "v(q_r)", mid - 0.001, True),
                 (DFFS, "v(q_s)", mid - 0.001, False), (DFFS, "v(q_s)", mid + 0.001, True))
        for flop, column, level, good in cases:
            with self.subTest(cell=flop[1], level=level):
                held, worst, _ = judge(flop, columns(glitch=(column, level)))
                self.assertEqual(held, good)
                self.assertAlmostEqual(worst, level)

    def test_late_loss(self):
        say("Q that leaves its level only near the end of the run is lost")
        trace = columns()
        trace["v(q_r)"][-10:] = [VOH] * 10
        self.assertFalse(judge(DFFR, trace)[0])

    def test_excursion(self):
        say("M's excursion is its farthest move from the active level as a share of the swing, either sense")
        held, _, excursion = judge(DFFR, columns(glitch=("v(xr.m)", VOL + 0.25 * SWING)))
        self.assertTrue(held)
        self.assertAlmostEqual(excursion, 0.25)
        _, _, excursion = judge(DFFS, columns(glitch=("v(xs.m)", VOH - 0.4 * SWING)))
        self.assertAlmostEqual(excursion, 0.4)

    def test_untested_runs(self):
        say("a run without the CLK pulse, with two releases or that ends early fails")
        with self.assertRaisesRegex(RemovalError, "CLK did not pulse"):
            judge(DFFR, columns(clk=(30e-9,)))
        with self.assertRaisesRegex(RemovalError, "not released once"):
            judge(DFFR, columns(release=(31e-9, 35e-9, 36e-9)))
        trace = {name: values[:round(35e-9 / STEP)] for name, values in columns().items()}
        with self.assertRaisesRegex(RemovalError, "ends at"):
            judge(DFFR, trace)


class Deck(unittest.TestCase):
    def test_params(self):
        say("the deck takes signoff's header and netlist and each release, and a missing param line fails")
        text = removal.deck_text(removal.DECK.read_text(), "head.spice", "cells.spice",
                                 {"removal_r": -0.075, "removal_s": 0.4})
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("* Removal"))
        self.assertEqual(lines[1:3], [".include head.spice", ".include cells.spice"])
        self.assertIn(".param removal_r = -0.075", lines)
        self.assertIn(".param removal_s = 0.4", lines)
        with self.assertRaisesRegex(RemovalError, "0 lines '.param removal_q"):
            removal.deck_text(removal.DECK.read_text(), "head.spice", "cells.spice", {"removal_q": 1})
        self.assertEqual(lines.count(removal.TRAN), 1)
        with self.assertRaisesRegex(RemovalError, "0 lines 'tran"):
            removal.deck_text(removal.DECK.read_text().replace(removal.TRAN, removal.RETRY), "head.spice",
                              "cells.spice", {})

    def test_no_environment(self):
        say("a run outside signoff, with no SIGNOFF_ variables, fails")
        kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        printed = io.StringIO()
        with mock.patch.dict(os.environ, kept, clear=True), redirect_stdout(printed):
            self.assertEqual(removal.main(), 1)
        self.assertIn("removal: error: SIGNOFF_CORNER", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
