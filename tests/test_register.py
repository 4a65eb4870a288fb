# Register figure tests

import io
import os
import subprocess
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import register
import ripple

CASES = ROOT / "tests/cases/register"
STEP = 10e-12
PERIOD = 1e-9
FIRST_EDGE = 20e-9
LEVELS = (0.02, 0.60, 0.35, 0.47)
MIDDLE = (LEVELS[0] + LEVELS[1]) / 2


def say(text):
    print(f"register: {text}", file=sys.stderr, flush=True)


def shifted(bits, wrong=(), delays=None, q2_value=None):
    """Time, CLK, Q1 and Q2 of a register on a 10 ps grid of 1 ns cycles.

    CLK rises at 20 ns + k ns. Q1 takes bit k at edge k after delays[k]
    (0.2 ns unless given), as a 50 ps ramp, and Q2 takes bit k - 1 at the
    same moment, or its complement for k - 1 in wrong. q2_value maps an edge
    to a level that Q2 holds after it instead.
    """
    low, high = LEVELS[0], LEVELS[1]
    delays = delays or {}
    per_cycle = round(PERIOD / STEP)
    first_index = round(FIRST_EDGE / STEP)
    count = first_index + (len(bits) + 1) * per_cycle
    times, clock, first, second = [], [], [], []
    for index in range(count + 1):
        times.append(index * STEP)
        edge, phase = divmod(index - first_index, per_cycle)
        clock.append(high if index >= first_index and phase < per_cycle // 2 else low)
        q1 = q2 = low
        for k in (edge - 1, edge):
            if k < 0 or k >= len(bits):
                continue
            start = first_index + k * per_cycle + round(delays.get(k, 0.2e-9) / STEP)
            share = min(1.0, max(0.0, (index - start) / 5))
            before = bits[k - 1] if k > 0 else 0
            q1 = ripple_mix(before, bits[k], share, low, high)
            old = (bits[k - 2] if k > 1 else 0) ^ (k - 2 in wrong)
            new = (bits[k - 1] if k > 0 else 0) ^ (k - 1 in wrong)
            q2 = ripple_mix(old, new, share, low, high)
            if q2_value and k in q2_value and share >= 1.0:
                q2 = q2_value[k]
        first.append(q1)
        second.append(q2)
    return times, clock, first, second


def ripple_mix(before, after, share, low, high):
    """Level between two bits, a share of the way from the first to the second"""
    start = high if before else low
    stop = high if after else low
    return start + share * (stop - start)


def columns(inv, buf=None):
    buf = buf or inv
    result = {"time": inv[0]}
    for name, trace in (("inv", inv), ("buf", buf), ("dffs", inv), ("edff", inv)):
        result[f"v(clk_{name})"] = trace[1]
        result[f"v(q1_{name})"] = trace[2]
        result[f"v(q2_{name})"] = trace[3]
    return result


class Pattern(unittest.TestCase):
    def test_lfsr(self):
        say("the pattern is a 7-bit LFSR of period 127")
        bits = register.pattern(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(len(set(tuple(bits[start:start + 7]) for start in range(127))), 127)
        self.assertEqual(register.pattern()[:8], [1, 1, 1, 0, 1, 0, 1, 0])

    def test_deck_lines(self):
        say("benches/register.sp holds the PWL lines that the script writes")
        lines = subprocess.run([sys.executable, str(ROOT / "benches/register.py"), "pwl"],
                               capture_output=True, text=True, check=True).stdout.strip()
        self.assertIn(lines, (ROOT / "benches/register.sp").read_text())

    def test_pwl_edges(self):
        say("the PWL changes once for every change of the bits")
        bits = [1, 1, 0, 0, 1]
        line = register.pwl("vp", "p", "period", "lo", "hi", bits)
        self.assertEqual(line.count("+ 50p"), 2)
        self.assertTrue(line.startswith("vp p 0 pwl(\n+ 0 {lo}"))


class WrongBits(unittest.TestCase):
    def count(self, trace):
        times, clock, _, second = trace
        return register.wrong_bits(times, clock, second, self.bits, MIDDLE, LEVELS[2], LEVELS[3])

    def setUp(self):
        self.bits = register.pattern()

    def test_clean(self):
        say("a register that shifts every bit has no wrong bit")
        self.assertEqual(self.count(shifted(self.bits)), 0)

    def test_first_and_last(self):
        say("one wrong bit at the first and at the last checked cycle")
        self.assertEqual(self.count(shifted(self.bits, wrong={0})), 1)
        self.assertEqual(self.count(shifted(self.bits, wrong={register.CHECKED - 1})), 1)
        self.assertEqual(self.count(shifted(self.bits, wrong={0, register.CHECKED - 1})), 2)

    def test_outside_checked(self):
        say("a wrong bit past the checked cycles is not counted")
        self.assertEqual(self.count(shifted(self.bits, wrong={register.CHECKED})), 0)

    def test_between_levels(self):
        say("Q2 just under VIH for a one, or just over VIL for a zero, is wrong")
        one = next(k for k in range(2, 30) if self.bits[k - 1] == 1)
        zero = next(k for k in range(2, 30) if self.bits[k - 1] == 0)
        self.assertEqual(self.count(shifted(self.bits, q2_value={one: LEVELS[3] - 0.001})), 1)
        self.assertEqual(self.count(shifted(self.bits, q2_value={one: LEVELS[3] + 0.001})), 0)
        self.assertEqual(self.count(shifted(self.bits, q2_value={zero: LEVELS[2] + 0.001})), 1)
        self.assertEqual(self.count(shifted(self.bits, q2_value={zero: LEVELS[2] - 0.001})), 0)

    def test_too_few_edges(self):
        say("a record with fewer clock edges than the register needs fails")
        times, clock, first, second = shifted(self.bits[:30])
        with self.assertRaises(register.RegisterError):
            register.wrong_bits(times, clock, second, self.bits, MIDDLE, LEVELS[2], LEVELS[3])


class ClockToQ(unittest.TestCase):
    def setUp(self):
        self.bits = register.pattern()
        self.rises = [k for k in range(1, register.EDGES - 1) if self.bits[k] == 1 and self.bits[k - 1] == 0]
        self.falls = [k for k in range(1, register.EDGES - 1) if self.bits[k] == 0 and self.bits[k - 1] == 1]

    def measure(self, delays):
        times, clock, first, _ = shifted(self.bits, delays=delays)
        return register.clock_to_q(times, clock, first, self.bits, MIDDLE)

    def test_hand_value(self):
        # CLK steps up within one 10 ps sample, so its crossing reads 5 ps
        # early. Q1 starts its 50 ps ramp 0.2 ns after the edge and crosses
        # the middle half-way along it, so every delay is 0.230 ns.
        say("clock to Q of a 0.2 ns start and a 50 ps ramp is 0.23 ns")
        rise, fall = self.measure({})
        self.assertAlmostEqual(rise, 0.230e-9, delta=2e-12)
        self.assertAlmostEqual(fall, 0.230e-9, delta=2e-12)

    def test_greatest_both_orders(self):
        say("the greatest rising and falling delays, the slow edge first and last")
        first, last = self.rises[0], self.rises[-1]
        for slow, fast in ((first, last), (last, first)):
            rise, fall = self.measure({slow: 0.5e-9, fast: 0.3e-9})
            self.assertAlmostEqual(rise, 0.530e-9, delta=2e-12)
            self.assertAlmostEqual(fall, 0.230e-9, delta=2e-12)
        first, last = self.falls[0], self.falls[-1]
        for slow, fast in ((first, last), (last, first)):
            rise, fall = self.measure({slow: 0.6e-9, fast: 0.4e-9})
            self.assertAlmostEqual(fall, 0.630e-9, delta=2e-12)
            self.assertAlmostEqual(rise, 0.230e-9, delta=2e-12)

    def test_edge_sense(self):
        say("a slow rising Q1 shows in the rising figure, not the falling one")
        rise, fall = self.measure({k: 0.4e-9 for k in self.rises})
        self.assertGreater(rise, fall)

    def test_no_crossing(self):
        say("a Q1 that misses its change fails the measurement")
        times, clock, first, _ = shifted(self.bits)
        edge = self.rises[2]
        stuck = [value if not (FIRST_EDGE + edge * PERIOD <= moment < FIRST_EDGE + (edge + 1) * PERIOD)
                 else LEVELS[0] for moment, value in zip(times, first)]
        with self.assertRaises(register.RegisterError):
            register.clock_to_q(times, clock, stuck, self.bits, MIDDLE)


class Records(unittest.TestCase):
    def test_figures(self):
        say("every figure of a clean record, with the buffer register wrong once")
        bits = register.pattern()
        result = register.figures(columns(shifted(bits), shifted(bits, wrong={5})), LEVELS)
        self.assertEqual(result["inv_wrong_bits"], 0)
        self.assertEqual(result["buf_wrong_bits"], 1)
        self.assertAlmostEqual(result["clk_to_q_rise_ns"], 0.230, delta=0.002)

    def test_first_flop_stuck(self):
        say("a first flip-flop that misses an edge gives wrong bits and no clock to Q")
        bits = register.pattern()
        times, clock, first, second = shifted(bits, wrong={4})
        edge = next(k for k in range(5, 30) if bits[k] != bits[k - 1])
        stuck = [value if not (FIRST_EDGE + edge * PERIOD <= moment < FIRST_EDGE + (edge + 1) * PERIOD)
                 else first[round((FIRST_EDGE + edge * PERIOD) / STEP) - 1] for moment, value in zip(times, first)]
        result = register.figures(columns((times, clock, stuck, second)), LEVELS)
        self.assertEqual(result["inv_wrong_bits"], 1)
        self.assertNotIn("clk_to_q_rise_ns", result)
        self.assertIn("clock to Q not measured", result["notes"][0])

    def run_main(self, folder, environment):
        saved = dict(os.environ)
        os.environ.update(environment)
        os.environ["SIGNOFF_DIR"] = str(folder)
        try:
            output = io.StringIO()
            with redirect_stdout(output):
                status = register.main([])
        finally:
            os.environ.clear()
            os.environ.update(saved)
        return status, output.getvalue()

    def test_bad_records(self):
        levels = {"SIGNOFF_CSL_VOL": "0.02", "SIGNOFF_CSL_VOH": "0.6", "SIGNOFF_CSL_VIL": "0.35",
                  "SIGNOFF_CSL_VIH": "0.47"}
        for name in ("garbled", "no_column", "absent"):
            say(f"the {name} record fails")
            status, output = self.run_main(CASES / name, levels)
            self.assertEqual(status, 1)
            self.assertIn("register: error:", output)

    def test_missing_level(self):
        say("a missing level fails")
        status, output = self.run_main(CASES / "garbled", {"SIGNOFF_CSL_VOL": "0.02"})
        self.assertEqual(status, 1)
        self.assertIn("is not set", output)


if __name__ == "__main__":
    unittest.main()
