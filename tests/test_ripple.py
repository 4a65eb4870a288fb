# Supply ripple figure tests

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ripple

CASES = ROOT / "tests/cases/ripple"
STEP = 10e-12


def say(text):
    print(f"ripple: {text}", file=sys.stderr, flush=True)


def square(count, low, high, start_high=False):
    """Alternating samples of two values"""
    first, second = (high, low) if start_high else (low, high)
    return [first if index % 2 == 0 else second for index in range(count)]


def clocked(cycles, wrong=()):
    """Clock, D and Q traces of a flip-flop that loads D, on a 10 ps grid of 1 ns cycles.

    The clock rises half-way through every cycle k, D holds k % 2 at that
    edge and changes a quarter cycle later, and Q takes it there too, or its
    complement when k is in wrong. Q is read 0.5 ns before the next edge.
    """
    per_cycle = 100
    times, clock, data, output = [], [], [], []
    for index in range(cycles * per_cycle + 1):
        cycle, phase = divmod(index, per_cycle)
        times.append(index * 0.01e-9)
        clock.append(1.0 if phase >= 50 else 0.0)
        loaded = cycle if phase >= 75 else cycle - 1
        data.append(float((loaded + 1) % 2))
        value = float(loaded % 2) if loaded >= 0 else 1.0
        output.append(1.0 - value if loaded in wrong else value)
    return times, clock, data, output


class Statistics(unittest.TestCase):
    def test_square(self):
        # 2 and 4 uA alternating: peak to peak 2 uA, mean 3 uA, and every
        # sample 1 uA off the mean, so the RMS about the mean is 1 uA
        for start_high in (False, True):
            say(f"a square current, high first {start_high}")
            peak, mean, rms = ripple.statistics(square(100, 2e-6, 4e-6, start_high))
            self.assertAlmostEqual(peak, 2e-6)
            self.assertAlmostEqual(mean, 3e-6)
            self.assertAlmostEqual(rms, 1e-6)

    def test_peak_both_orders(self):
        say("peak to peak with the maximum before the minimum and after it")
        rising = [0.0, 1.0, 5.0, 2.0, -3.0, 0.0]
        falling = list(reversed(rising))
        self.assertEqual(ripple.statistics(rising)[0], 8.0)
        self.assertEqual(ripple.statistics(falling)[0], 8.0)

    def test_moving_average(self):
        # A 1 ns average on a 0.1 ns grid spans 11 samples, so one sample of
        # 11 uA among zeros averages to 1 uA in every window that holds it
        say("a one-sample spike under a 1 ns average")
        values = [0.0] * 40
        values[20] = 11e-6
        averaged = ripple.moving_average(values, 0.1e-9)
        self.assertEqual(len(averaged), 30)
        self.assertAlmostEqual(max(averaged) - min(averaged), 1e-6)

    def test_moving_average_too_short(self):
        say("a window shorter than one average fails")
        with self.assertRaisesRegex(ripple.RippleError, "fewer than the 11"):
            ripple.moving_average([0.0] * 10, 0.1e-9)


class Window(unittest.TestCase):
    def test_span(self):
        say("a trace that ends 10 ps short of the window fails, one that reaches it passes")
        times = [index * STEP for index in range(101)]
        values = [0.0] * 101
        picked, step = ripple.window(times, values, 0.0, 1e-9)
        self.assertEqual(len(picked), 101)
        self.assertAlmostEqual(step, STEP)
        with self.assertRaisesRegex(ripple.RippleError, "does not span"):
            ripple.window(times[:-1], values[:-1], 0.0, 1e-9)

    def test_uneven(self):
        say("an uneven time step fails")
        times = [index * STEP for index in range(101)]
        times[50] += 0.3 * STEP
        with self.assertRaisesRegex(ripple.RippleError, "even time step"):
            ripple.window(times, [0.0] * 101, 0.0, 1e-9)


class WrongQ(unittest.TestCase):
    def test_all_right(self):
        say("a flip-flop that loads every D")
        times, clock, data, output = clocked(12)
        self.assertEqual(ripple.wrong_q(times, clock, data, output, 0.5, 0.1, 0.9, after=0.0), (0, 11))

    def test_first_and_last(self):
        say("Q wrong in the first judged cycle and in the last")
        times, clock, data, output = clocked(12, wrong=(0, 10))
        self.assertEqual(ripple.wrong_q(times, clock, data, output, 0.5, 0.1, 0.9, after=0.0), (2, 11))
        times, clock, data, output = clocked(12, wrong=(1,))
        self.assertEqual(ripple.wrong_q(times, clock, data, output, 0.5, 0.1, 0.9, after=0.0), (1, 11))

    def test_between_thresholds(self):
        say("a Q between the thresholds counts as wrong")
        times, clock, data, output = clocked(12)
        output = [0.5] * len(output)
        wrong, cycles = ripple.wrong_q(times, clock, data, output, 0.5, 0.1, 0.9, after=0.0)
        self.assertEqual(wrong, cycles)

    def test_no_clock(self):
        say("a clock that never rises fails")
        times, _, data, output = clocked(12)
        with self.assertRaisesRegex(ripple.RippleError, "0 rising clock edges"):
            ripple.wrong_q(times, [0.0] * len(times), data, output, 0.5, 0.1, 0.9)


class Figures(unittest.TestCase):
    def columns(self):
        # 4 ns of a 10 ps grid: the kit draws 0 and 200 uA alternately, the
        # CSL flip-flop 49 and 51 uA, and its network 300 and 302 uA in step
        # with it, so the sum swings 4 uA about 351 uA
        count = 401
        times = [index * STEP for index in range(count)]
        clock = [1.0 if (time % 1e-9) >= 0.5e-9 else 0.0 for time in times]
        return {
            "time": times,
            "i_kit": square(count, 0.0, 200e-6),
            "i_csl": square(count, 49e-6, 51e-6),
            "i_net": square(count, 300e-6, 302e-6),
            "v(vbp)": square(count, 0.450, 0.452),
            "v(clk)": clock, "v(d)": [0.0] * count, "v(q)": [0.0] * count,
            "v(kclk)": [1.2 * value for value in clock], "v(kd)": [0.0] * count, "v(kq)": [0.0] * count,
        }

    def test_hand_figures(self):
        say("figures of a known set of traces")
        result = ripple.figures(self.columns(), 1.2, (0.02, 0.57, 0.35, 0.47), start=0.0, cycles=0.4, settle=0.0)
        self.assertAlmostEqual(result["kit_pp_ua"], 200.0)
        self.assertAlmostEqual(result["kit_mean_ua"], 100.0, delta=0.5)
        self.assertAlmostEqual(result["csl_pp_ua"], 2.0)
        self.assertAlmostEqual(result["csl_mean_ua"], 50.0, delta=0.01)
        self.assertAlmostEqual(result["csl_sum_pp_ua"], 4.0)
        self.assertAlmostEqual(result["vbp_pp_mv"], 2.0)

        # 4 uA of 200 uA is 2%, and 4 uA of the flip-flop's own 50 uA is 8%
        self.assertAlmostEqual(result["sum_pp_over_kit_pct"], 2.0)
        self.assertAlmostEqual(result["sum_pp_over_own_mean_pct"], 8.0, delta=0.01)

        # A 1 ns average on the 10 ps grid spans 101 samples, 51 or 50 of them
        # high, so the averages differ by 1/101 of the 200 uA swing
        self.assertAlmostEqual(result["kit_avg_pp_ua"], 200.0 / 101)
        self.assertEqual((result["csl_wrong_q"], result["kit_wrong_q"]), (0, 0))
        self.assertEqual((result["csl_cycles"], result["kit_cycles"]), (3, 3))


class Files(unittest.TestCase):
    def test_bad_files(self):
        for name, message in (("absent.txt", "no trace"), ("empty.txt", "empty trace"),
                              ("garbled.txt", "unreadable row"), ("no_net.txt", "no column i_net"),
                              ("short_row.txt", "10 fields, expected 11")):
            with self.subTest(case=name):
                say(f"{name} fails with: {message}")
                with self.assertRaisesRegex(ripple.RippleError, message):
                    ripple.read_trace(CASES / name)


if __name__ == "__main__":
    unittest.main(verbosity=2)
