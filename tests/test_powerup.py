# Counter power-up study tests

import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import powerup
from powerup import PowerUpError

STEP = 0.1e-9
VOL, VOH = 0.02, 0.57
CORNER = {"vol": VOL, "voh": VOH, "params": {"csl_vil": 0.35, "csl_vih": 0.47}}
LEVEL = 0.62


def say(text):
    print(f"powerup: {text}", file=sys.stderr, flush=True)


def trace(release, period, stop, offset=0, stuck=None, tau=None, excess=0.0):
    """Columns of a counter that counts from the first rising edge after release

    The rail clock rises at every whole period and reaches the block 1 ns
    later, as through the deck's two driver stages, the count moves 1 ns
    after that, offset is added to every count, a stuck bit keeps its
    level, and VBP is LEVEL plus excess decaying with tau from the ramp's
    end.
    """
    columns = {name: [] for name in powerup.COLUMNS}
    for index in range(round(stop * 1e-9 / STEP) + 1):
        moment = index * STEP
        ns = moment * 1e9
        columns["time"].append(moment)
        high = ((ns - 1.0) % period) < period / 2 and ns - 1.0 >= period
        columns["v(c_clk)"].append(VOH if high else VOL)
        columns["v(c_reset_b)"].append(VOH if ns >= release else VOL)
        edges = 0 if ns < release else math.floor((ns - 2.0) / period) - math.floor(release / period)
        count = (max(edges, 0) + offset) % 16
        for bit in range(4):
            value = (count >> bit) & 1
            if stuck is not None and stuck[0] == bit:
                value = stuck[1]
            columns[f"v(c_q_{bit})"].append(VOH if value else VOL)
        decay = excess * math.exp(-max(0.0, ns - powerup.RAMP_NS) / tau) if tau else 0.0
        columns["v(vbp)"].append(LEVEL + decay)
    return columns


class Release(unittest.TestCase):
    def test_falling_edges(self):
        say("the release falls on the first falling rail edge at or after the wait, at 10 and 20 ns periods")
        self.assertEqual(powerup.release_ns(20, 10.0), 125.0)
        self.assertEqual(powerup.release_ns(25, 10.0), 125.0)
        self.assertEqual(powerup.release_ns(26, 10.0), 135.0)
        self.assertEqual(powerup.release_ns(20, 20.0), 130.0)
        self.assertEqual(powerup.release_ns(31, 20.0), 150.0)


class Deck(unittest.TestCase):
    def test_ramps(self):
        say("VDD and IREF of the block ramp from zero, its start is dropped, the drivers keep theirs")
        netlists = {name: Path(f"/x/{name}.spice") for name in powerup.NETLISTS}
        text = powerup.deck_text(powerup.DECK.read_text(), {"process": "tt", "temp": 27, "vdd": 1.2, "iunit": 8e-6},
                                 netlists, 125.0, 330.0, False)
        self.assertIn("vcsl vcsl 0 pwl(0 0 100n {vdd})", text)
        self.assertIn("iref vcsl c_iref pwl(0 0 100n {iunit})", text)
        self.assertIn("vrst rst 0 pwl(0 0 125.0000n 0 125.0500n {vdd})", text)
        self.assertNotIn(".nodeset v(c_iref)", text)
        self.assertIn(".nodeset v(irefdrv)={vdd/2} v(vbpdrv)={vdd/2}", text)
        self.assertIn("tran 10p 330.0000n", text)
        self.assertNotIn("xkit_", text)
        powered = powerup.deck_text(powerup.DECK.read_text(), {"process": "tt", "temp": 27, "vdd": 1.2,
                                                              "iunit": 8e-6}, netlists, 20.0, 0, True)
        self.assertIn("vcsl vcsl 0 {vdd}", powered)
        self.assertIn(".nodeset v(c_iref)={vdd/2} v(vbp)={vdd/2}", powered)

    def test_refusals(self):
        say("a ripple deck without the kit section or with a source missing fails")
        text = powerup.DECK.read_text()
        with self.assertRaisesRegex(PowerUpError, "no kit driver section"):
            powerup.csl_part(text.replace("* Kit drivers and loads on their own supply", "* Kit"))
        with self.assertRaisesRegex(PowerUpError, "0 lines match"):
            powerup.replace(powerup.csl_part(text), r"vcsl vcsl 0 \{vdd\}x", None)


class Figures(unittest.TestCase):
    def test_counts(self):
        say("a counter that counts gives no wrong count, an offset or a stuck bit gives some")
        period, release = 10.0, 125.0
        stop = release + (powerup.COUNTS + 0.5) * period
        result = powerup.figures(trace(release, period, stop), CORNER, release, period, LEVEL)
        self.assertEqual((result["wrong_counts"], result["cycles"]), (0, powerup.COUNTS))
        result = powerup.figures(trace(release, period, stop, offset=3), CORNER, release, period, LEVEL)
        self.assertEqual(result["wrong_counts"], powerup.COUNTS)
        result = powerup.figures(trace(release, period, stop, stuck=(3, 0)), CORNER, release, period, LEVEL)
        self.assertEqual(result["wrong_counts"], 8)

    def test_vbp(self):
        say("VBP's excess at the release and its settling time against the hand values of an exponential")
        period, release = 10.0, 605.0
        stop = release + (powerup.COUNTS + 0.5) * period
        columns = trace(release, period, stop, tau=80.0, excess=0.3)
        result = powerup.figures(columns, CORNER, release, period, LEVEL)
        self.assertAlmostEqual(result["vbp_over_mv"], 300 * math.exp(-505 / 80), delta=0.01)
        self.assertAlmostEqual(result["settle_ns"], 80 * math.log(300), delta=0.2)
        self.assertAlmostEqual(dict(result["trail"])[200], 300 * math.exp(-2.5), delta=0.01)

    def test_settle_band(self):
        say("VBP settles after its last move out of the 1 mV band, and not at all when it ends outside it")
        times = [index * 1e-9 for index in range(0, 1001)]
        inside = [LEVEL + 0.0009] * len(times)
        bumped = [LEVEL + (0.0011 if 400 <= index <= 410 else 0.0) for index in range(len(times))]
        early = [LEVEL + (0.0011 if index <= 150 else -0.0009) for index in range(len(times))]
        self.assertEqual(powerup.settle_ns(times, inside, LEVEL), 0.0)
        self.assertAlmostEqual(powerup.settle_ns(times, bumped, LEVEL), 410 - powerup.RAMP_NS)
        self.assertAlmostEqual(powerup.settle_ns(times, early, LEVEL), 150 - powerup.RAMP_NS)
        self.assertIsNone(powerup.settle_ns(times, inside[:-1] + [LEVEL - 0.0011], LEVEL))

    def test_period(self):
        say("a run whose clock period is not the one that placed the release fails, at 1.015 and 0.985 times")
        for factor in (1.015, 0.985):
            period = 10.0 * factor
            release = 125.0
            columns = trace(release, period, release + (powerup.COUNTS + 0.5) * period)
            with self.assertRaisesRegex(PowerUpError, "clock period is"):
                powerup.figures(columns, CORNER, release, 10.0, LEVEL)
        columns = trace(125.0, 10.05, 125.0 + (powerup.COUNTS + 0.5) * 10.05)
        self.assertEqual(powerup.figures(columns, CORNER, 125.0, 10.0, LEVEL)["cycles"], powerup.COUNTS)

    def test_short_trace(self):
        say("a trace that ends before the release, or with too few clock cycles after it, fails")
        with self.assertRaisesRegex(PowerUpError, "ends before the release"):
            powerup.figures(trace(125.0, 10.0, 120.0), CORNER, 125.0, 10.0, LEVEL)
        with self.assertRaisesRegex(PowerUpError, "clock cycles after the release"):
            powerup.figures(trace(125.0, 10.0, 250.0), CORNER, 125.0, 10.0, LEVEL)


if __name__ == "__main__":
    unittest.main()
