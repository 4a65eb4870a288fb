# Block ripple post script tests

import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import block_ripple  # noqa: E402
from ripple import RippleError  # noqa: E402

STEP = 10e-12
PERIOD = 20e-9
STOP = 26 * PERIOD - STEP
LEVELS = (0.02, 0.57, 0.35, 0.47)


def say(text):
    print(f"block ripple: {text}", file=sys.stderr, flush=True)


def times():
    return [index * STEP for index in range(round(STOP / STEP) + 1)]


def square(moments, amplitude, period, offset=0.0):
    """amplitude in the first half of every period, 0 in the second"""
    return [offset + (amplitude if (moment % period) < period / 2 else 0.0) for moment in moments]


def clock(moments, low, high, period=PERIOD, first=PERIOD):
    """A clock that rises at first and every period after, with 50 ps edges"""
    values = []
    for moment in moments:
        if moment < first:
            values.append(low)
            continue
        phase = (moment - first) % period
        values.append(high if phase < period / 2 else low)
    return values


def count_bits(moments, low, high, first=PERIOD, delay=2e-9, flip=None):
    """Bits of a counter that steps 2 ns after each edge; flip = (cycle, bit) forces one bit wrong"""
    bits = [[] for _ in range(block_ripple.BITS)]
    for moment in moments:
        value = 0 if moment < first + delay else (int((moment - first - delay) // PERIOD) + 1) % 16
        for index in range(block_ripple.BITS):
            bit = (value >> index) & 1
            if flip and moment >= first + delay and int((moment - first - delay) // PERIOD) + 1 == flip[0] \
                    and index == flip[1]:
                bit = 1 - bit
            bits[index].append(high if bit else low)
    return bits


def trace(flip=None, undecided=None):
    moments = times()
    vdd = 1.2
    columns = {"time": moments,
               "i_csl": square(moments, 2e-6, PERIOD, offset=400e-6),
               "i_kit": square(moments, 100e-6, PERIOD),
               "v(vbp)": [0.45 + 0.002 * math.sin(2 * math.pi * 50e6 * moment) for moment in moments],
               "v(c_clk)": clock(moments, LEVELS[0], LEVELS[1]),
               "v(k_clk)": clock(moments, 0.0, vdd)}
    csl_bits = count_bits(moments, LEVELS[0], LEVELS[1], flip=flip)
    kit_bits = count_bits(moments, 0.0, vdd)
    if undecided is not None:
        csl_bits[0] = [0.41 if undecided[0] <= moment < undecided[1] else value
                       for moment, value in zip(moments, csl_bits[0])]
    for index in range(block_ripple.BITS):
        columns[f"v(c_q_{index})"] = csl_bits[index]
        columns[f"v(k_q_{index})"] = kit_bits[index]
    return columns


class Lines(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result = block_ripple.figures(trace(), 1.2, LEVELS)

    def test_square_wave_line(self):
        say("a 0 to 100 uA square wave at the clock has a 2A/pi line, 63.66 uA by hand")
        self.assertAlmostEqual(self.result["kit_line_ua"], 200 / math.pi, delta=0.05)
        self.assertAlmostEqual(self.result["csl_line_ua"], 4 / math.pi, delta=0.002)
        self.assertAlmostEqual(self.result["line_over_kit_pct"], 2.0, delta=0.01)

    def test_levels(self):
        say("mean, peak to peak and RMS of the square wave")
        self.assertAlmostEqual(self.result["kit_mean_ua"], 50, delta=0.05)
        self.assertAlmostEqual(self.result["kit_pp_ua"], 100, delta=1e-6)
        self.assertAlmostEqual(self.result["kit_rms_ua"], 50, delta=0.05)
        self.assertAlmostEqual(self.result["csl_mean_ua"], 401, delta=0.01)
        self.assertAlmostEqual(self.result["pp_over_kit_pct"], 2.0, delta=1e-6)
        self.assertAlmostEqual(self.result["vbp_pp_mv"], 4.0, delta=0.01)

    def test_largest_line(self):
        say("the largest line of a square wave is its fundamental")
        self.assertAlmostEqual(self.result["kit_max_line_mhz"], 50.0, delta=1e-6)

    def test_largest_either_order(self):
        frequencies = [0.0, 1e6, 2e6, 3e6]
        for amplitudes, expected in (([9, 1, 3, 2], 2e6), ([9, 3, 1, 2], 1e6), ([9, 1, 2, 3], 3e6)):
            with self.subTest(amplitudes=amplitudes):
                say(f"largest line of {amplitudes[1:]} above DC")
                self.assertEqual(block_ripple.largest_line(frequencies, amplitudes, top=3e6)[0], expected)

    def test_top(self):
        say("a line just past 1 GHz is not counted")
        frequencies = [0.0, 1e9, 1.001e9]
        self.assertEqual(block_ripple.largest_line(frequencies, [0, 1, 5])[0], 1e9)

    def test_off_bin(self):
        say("a frequency off the window's bins fails")
        frequencies, amplitudes = block_ripple.lines([0.0] * 101, 1e-9)
        with self.assertRaisesRegex(RippleError, "no line at"):
            block_ripple.line_at(frequencies, amplitudes, 15e6)

    def test_peak_either_order(self):
        moments = times()
        for rise_first in (True, False):
            with self.subTest(rise_first=rise_first):
                say(f"peak to peak with the {'maximum' if rise_first else 'minimum'} first")
                current = [1e-6] * len(moments)
                low, high = (200e-9, 300e-9) if rise_first else (300e-9, 200e-9)
                current[round(high / STEP)] = 5e-6
                current[round(low / STEP)] = -2e-6
                self.assertAlmostEqual(block_ripple.supply(moments, current, PERIOD)["pp_ua"], 7.0)


class Counts(unittest.TestCase):
    def test_right(self):
        say("a counter that steps after every edge has no wrong count")
        result = block_ripple.figures(trace(), 1.2, LEVELS)
        self.assertEqual(result["csl_wrong_counts"], 0)
        self.assertEqual(result["kit_wrong_counts"], 0)
        self.assertEqual(result["cycles"], 25)
        self.assertAlmostEqual(result["period_ns"], 20.0)

    def test_flipped_bit(self):
        for cycle in (1, 20, 25):
            with self.subTest(cycle=cycle):
                say(f"bit 2 wrong in cycle {cycle} is one wrong count")
                self.assertEqual(block_ripple.figures(trace(flip=(cycle, 2)), 1.2, LEVELS)["csl_wrong_counts"], 1)

    def test_undecided(self):
        say("bit 0 between VIL and VIH when it is read is a wrong count")
        result = block_ripple.figures(trace(undecided=(99e-9, 101e-9)), 1.2, LEVELS)
        self.assertEqual(result["csl_wrong_counts"], 1)

    def test_no_edges(self):
        say("a clock that never rises fails")
        moments = times()
        with self.assertRaisesRegex(RippleError, "0 rising clock edges"):
            block_ripple.wrong_counts(moments, [0.0] * len(moments), [[0.0] * len(moments)], 0.3, 0.35, 0.47)

    def test_period(self):
        for period in (10e-9, 20e-9):
            with self.subTest(period=period):
                say(f"the period of a {period * 1e9:g} ns clock")
                moments = [index * STEP for index in range(round(26 * period / STEP))]
                found = block_ripple.period_of(moments, clock(moments, 0.0, 1.2, period, period), 0.6)
                self.assertAlmostEqual(found, period, delta=STEP / 2)


class Traces(unittest.TestCase):
    def test_short(self):
        say("a trace that ends before the window fails")
        columns = trace()
        cut = round(24 * PERIOD / STEP)
        short = {name: values[:cut] for name, values in columns.items()}
        with self.assertRaisesRegex(RippleError, "fewer than 25"):
            block_ripple.figures(short, 1.2, LEVELS)
        cut = round(25.5 * PERIOD / STEP)
        short = {name: values[:cut] for name, values in columns.items()}
        short["v(k_clk)"] = clock(short["time"], 0.0, 1.2)
        with self.assertRaisesRegex(RippleError, "does not span"):
            block_ripple.supply(short["time"], short["i_kit"], 2 * PERIOD)

    def test_missing_and_garbled(self):
        say("a missing trace file, a missing column and a garbled row fail")
        folder = ROOT / "build/tests/block_ripple"
        folder.mkdir(parents=True, exist_ok=True)
        with self.assertRaisesRegex(RippleError, "no trace"):
            block_ripple.read_trace(folder / "absent.txt", block_ripple.columns_needed())
        names = block_ripple.columns_needed()
        (folder / "short.txt").write_text(" ".join(names[:-1]) + "\n" + " ".join(["0"] * (len(names) - 1)) + "\n")
        with self.assertRaisesRegex(RippleError, "no column"):
            block_ripple.read_trace(folder / "short.txt", names)
        (folder / "garbled.txt").write_text(" ".join(names) + "\n" + " ".join(["0"] * (len(names) - 1) + ["x"]) + "\n")
        with self.assertRaisesRegex(RippleError, "unreadable row"):
            block_ripple.read_trace(folder / "garbled.txt", names)

    def test_quiet_kit(self):
        say("a kit block whose supply does not move fails")
        columns = trace()
        columns["i_kit"] = [50e-6] * len(columns["time"])
        with self.assertRaisesRegex(RippleError, "does not move"):
            block_ripple.figures(columns, 1.2, LEVELS)


if __name__ == "__main__":
    unittest.main()
