# Register period search tests

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import period


def say(text):
    print(f"period: {text}", file=sys.stderr, flush=True)


class Bisect(unittest.TestCase):
    def test_least(self):
        say("the search ends within one step above the true least period")
        for least in (3.4, 7.77, 14.9):
            found = period.bisect(lambda value: value >= least)
            self.assertGreaterEqual(found, least)
            self.assertLess(found - least, (period.HIGH_NS - period.LOW_NS) / 2 ** period.STEPS)

    def test_fixed_steps(self):
        say("the search runs the upper bound and a fixed number of steps")
        calls = []
        period.bisect(lambda value: calls.append(value) or True)
        self.assertEqual(len(calls), period.STEPS + 1)

    def test_upper_fails(self):
        say("a register that fails at the upper bound has no least period")
        self.assertIsNone(period.bisect(lambda value: False))


class RunLog(unittest.TestCase):
    def test_read(self):
        say("wrong bits of each driver from a post log")
        text = "inv_wrong_bits = 0\nbuf_wrong_bits = 11\nclk_to_q_rise_ns = 2.1\n"
        self.assertEqual(period.read_wrong_bits(text, "inv"), 0)
        self.assertEqual(period.read_wrong_bits(text, "buf"), 11)

    def test_missing_or_garbled(self):
        for text in ("register: error: 3 rising CLK edges\n", "inv_wrong_bits = none\n",
                     "inv_wrong_bits = 0\ninv_wrong_bits = 1\n"):
            say(f"a post log without one readable count fails: {text.strip()!r}")
            with self.assertRaises(period.PeriodError):
                period.read_wrong_bits(text, "inv")


if __name__ == "__main__":
    unittest.main()
