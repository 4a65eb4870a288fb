# Stage model tests

import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import csl
from model.extract import CORNERS, ExtractionError, extract_devices, mismatch_avt, read_sweep, run_sweep

CASES = ROOT / "tests/cases/model"
RUNS = ROOT / "build/model/tests"

# Hand point: VT0(D) 0.40 V, VT0(L) 0.35 V, beta_D 100 uA/V^2, beta_L 400 uA/V^2
# (Gv = 4), n 1.25, I 10 uA, CL 10 fF
POINT = dict(vt0_diode=0.40, vt0_input=0.35, beta_diode=1e-4, beta_input=4e-4, n=1.25, current=10e-6)


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class Formulas(unittest.TestCase):
    def check(self, value, expected):
        self.assertAlmostEqual(value / expected, 1.0, delta=1e-6, msg=f"{value} against {expected}")

    def test_gain_ratio(self):
        self.check(csl.gain_ratio(4e-4, 1e-4), 4.0)

    def test_levels(self):
        say("levels at the hand point")
        # 2 n I Gv / beta_L = 2 * 1.25 * 10e-6 * 4 / 4e-4 = 0.25, sqrt = 0.5
        # VOH = 0.40 + 0.5 = 0.90
        self.check(csl.voh(0.40, 1e-4, 4e-4, 1.25, 10e-6), 0.90)

        # VTH = 0.35 + 0.5 / sqrt(5) = 0.35 + 0.2236068 = 0.5736068
        self.check(csl.vth(**POINT), 0.5736068)

        # VOL at Gv = 4: (0.90 - 0.35) (1 - sqrt(0.75)) = 0.55 * 0.1339746 = 0.0736860
        self.check(csl.vol(**POINT), 0.0736860)

    def test_noise_margins(self):
        say("noise margins at the hand point")
        # A = sqrt(1/4) sqrt(1 / (1.5625 * 4 + 1)) = 0.5 * 0.3713907 = 0.1856953
        # B = (1 / 1.25) (1 - sqrt(0.75)) = 0.8 * 0.1339746 = 0.1071797
        # NM_L = 0.5 (0.1856953 - 0.1071797) + 0.35 = 0.3892578
        self.check(csl.nm_low(**POINT), 0.3892578)

        # sqrt(2.25^2 / 3.5) = 1.2026756, times sqrt(1/4) = 0.6013378
        # NM_H = 0.5 (1 - 0.6013378) = 0.1993311
        self.check(csl.nm_high(1e-4, 4e-4, 1.25, 10e-6), 0.1993311)

    def test_delays(self):
        say("delays at the hand point")
        # 2 n CL / beta_D = 2 * 1.25 * 10e-15 / 1e-4 = 2.5e-10 s
        # sqrt(2 n I / beta_D * sqrt(3)) = sqrt(0.25 * 1.7320508) = 0.6580370
        # atan(1/sqrt(15)) - atan(1/sqrt(3)) = 0.2526803 - 0.5235988 = -0.2709185
        # tpHL = -(2.5e-10 / 0.6580370) (-0.2709185) = 1.0292678e-10 s
        self.check(csl.tphl(1e-4, 4e-4, 1.25, 10e-6, 10e-15), 1.0292678e-10)

        # (CL / I) (VT0(D) - VOL) = 1e-9 * (0.40 - 0.0736860) = 3.263140e-10 s
        # CL / (beta_D sqrt(2 n I / beta_D)) = 1e-14 / (1e-4 * 0.5) = 2e-10 s
        # C = (1 - 1/sqrt(5)) / (1 + 1/sqrt(5)) = 0.3819660, ln C = -0.9624237
        # tpLH = 3.263140e-10 - 2e-10 * 0.9624237 = 1.3382924e-10 s
        self.check(csl.tplh(**POINT, load=10e-15), 1.3382924e-10)

    def test_gain_ratio_limit(self):
        say("Gv at its limit")
        with self.assertRaisesRegex(ValueError, "Gv"):
            csl.gain_ratio(1e-4, 1e-4)
        with self.assertRaisesRegex(ValueError, "Gv"):
            csl.vol(**dict(POINT, beta_input=1e-4))
        with self.assertRaisesRegex(ValueError, "Gv"):
            csl.tphl(1e-4, 1e-4, 1.25, 10e-6, 10e-15)

        # Just past the limit every figure must still be finite
        past = dict(POINT, beta_input=1e-4 * (1 + 1e-6))
        values = [csl.vth(**past), csl.vol(**past), csl.nm_low(**past), csl.tplh(**past, load=1e-14),
                  csl.tphl(1e-4, past["beta_input"], 1.25, 10e-6, 1e-14)]
        self.assertTrue(all(math.isfinite(value) for value in values), values)

    def test_bad_inputs(self):
        say("bad inputs")
        for name, value in (("current", 0.0), ("current", -1e-6), ("beta_diode", 0.0),
                            ("beta_input", -4e-4), ("n", 0.0), ("n", float("nan"))):
            with self.subTest(name=name, value=value):
                with self.assertRaisesRegex(ValueError, name):
                    csl.vth(**dict(POINT, **{name: value}))
        for load in (0.0, -1e-15):
            with self.assertRaisesRegex(ValueError, "load"):
                csl.tplh(**POINT, load=load)
            with self.assertRaisesRegex(ValueError, "load"):
                csl.tphl(1e-4, 4e-4, 1.25, 10e-6, load)


class Mismatch(unittest.TestCase):
    def test_hand_point(self):
        say("NM_H sigma of the 4 uA stage against a hand calculation")
        # 3.9 mV um over sqrt(0.30 * 0.13) = sqrt(0.039) = 0.1974842 gives 19.748 mV,
        # over sqrt(1.56 * 0.13) = sqrt(0.2028) = 0.4503332 gives 8.660 mV,
        # and sqrt(19.748^2 + 8.660^2) = sqrt(389.99 + 75.00) = 21.564 mV
        self.assertAlmostEqual(csl.nm_high_sigma(3.9e-3, 0.30, 0.13, 1.56, 0.13), 0.021564, delta=1e-6)

        # Four times the diode's area halves its part: sqrt(9.874^2 + 8.660^2) = 13.134 mV
        self.assertAlmostEqual(csl.nm_high_sigma(3.9e-3, 0.60, 0.26, 1.56, 0.13), 0.013134, delta=1e-6)

    def test_bad_sizes(self):
        say("NM_H sigma refuses sizes that are not positive")
        for index in range(5):
            values = [3.9e-3, 0.30, 0.13, 1.56, 0.13]
            values[index] = 0.0
            with self.assertRaises(ValueError):
                csl.nm_high_sigma(*values)

    def test_kit_avt(self):
        say("A_VT of the kit's NMOS and PMOS")
        self.assertEqual(mismatch_avt("nmos"), 0.0039)
        self.assertEqual(mismatch_avt("pmos"), 0.0022)

    def test_library_cases(self):
        say("A_VT from a good, a garbled, a doubled and a missing library")
        self.assertEqual(mismatch_avt("nmos", CASES / "mismatch_good.lib"), 0.0050)
        with self.assertRaisesRegex(ExtractionError, "cannot read"):
            mismatch_avt("nmos", CASES / "mismatch_garbled.lib")
        with self.assertRaisesRegex(ExtractionError, "2 definitions"):
            mismatch_avt("nmos", CASES / "mismatch_twice.lib")
        with self.assertRaisesRegex(ExtractionError, "missing"):
            mismatch_avt("nmos", CASES / "nothing.lib")
        with self.assertRaisesRegex(ExtractionError, "unknown device kind"):
            mismatch_avt("nokit", CASES / "mismatch_good.lib")


class SweepLogs(unittest.TestCase):
    def test_good_log(self):
        sweep, drain = read_sweep(CASES / "good.log")
        self.assertEqual(len(sweep), 7)
        self.assertAlmostEqual(drain[2], 6.726998e-06)

    def test_bad_logs(self):
        for name, message in (("missing.log", "missing"), ("empty.log", "empty"),
                              ("error.log", "ngspice error"), ("garbled.log", "cannot read")):
            say(f"sweep log {name}")
            with self.subTest(log=name):
                with self.assertRaises(ExtractionError) as caught:
                    read_sweep(CASES / name)
                self.assertIn(name, str(caught.exception))
                self.assertIn(message, str(caught.exception))


class Simulation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        say(f"extracting at tt in {RUNS}")
        devices = {
            "diode": ("nmos", 0.42, 0.13, 10e-6),
            "input": ("nmos", 1.68, 0.13, 40e-6),
            "source": ("pmos", 2.4, 1.5, 10e-6),
        }
        cls.devices = extract_devices(devices, CORNERS["tt"], RUNS, workers=6)
        for name, device in cls.devices.items():
            say(f"{name}: VT0 {device.vt0:.4f} V, n {device.n:.4f}, KP {device.kp:.4e} A/V^2")
        cls.figures = csl.figures(cls.devices["diode"], cls.devices["input"], 10e-6, 3e-15)

    def test_parameters(self):
        for name, device in self.devices.items():
            with self.subTest(device=name):
                self.assertTrue(0.2 < device.vt0 < 0.6, device)
                self.assertTrue(1.0 < device.n < 1.6, device)
                self.assertTrue(2e-5 < device.kp < 5e-4, device)

    def test_voh(self):
        # Simulated VOH of today's stage at tt is 0.636 V
        say(f"model VOH {self.figures['voh']:.4f} V against 0.636 V")
        self.assertAlmostEqual(self.figures["voh"], 0.64, delta=0.1)

    def test_stage(self):
        say("simulating the stage at tt")
        log = run_sweep(RUNS / "stage", (CASES / "stage.sp").read_text())
        text = log.read_text()
        simulated = {}
        for name in ("voh", "vol", "vth"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
            self.assertIsNotNone(match, f"{log}: no {name}")
            simulated[name] = float(match.group(1))
        say(f"VTH model {self.figures['vth']:.4f} V, simulated {simulated['vth']:.4f} V; "
            f"VOL model {self.figures['vol']:.4f} V, simulated {simulated['vol']:.4f} V")
        self.assertAlmostEqual(self.figures["vth"], simulated["vth"], delta=0.03)
        self.assertAlmostEqual(self.figures["vol"], simulated["vol"], delta=0.01)
        self.assertAlmostEqual(self.figures["voh"], simulated["voh"], delta=0.02)


if __name__ == "__main__":
    unittest.main(verbosity=2)
