# Levels params tests

import io
import shutil
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import levels_params

CASES = ROOT / "tests/cases/levels_params"
SCRATCH = ROOT / "build/tests/levels_params"


def say(text):
    print(f"levels: {text}", file=sys.stderr, flush=True)


def check(limits, logs="good"):
    """Exit status and output of the check command"""
    output = io.StringIO()
    with redirect_stdout(output):
        status = levels_params.main(["check", "--limits", str(CASES / limits), "--logs", str(CASES / logs)])
    return status, output.getvalue()


class Check(unittest.TestCase):
    def test_good(self):
        say("params equal to the logs pass")
        status, output = check("limits.toml")
        self.assertEqual(status, 0, output)
        self.assertEqual(output.count(", ok"), 8, output)

    def test_inside(self):
        say("4.55 mV over and 4.54 mV under pass")
        status, output = check("limits_inside.toml")
        self.assertEqual(status, 0, output)

    def test_past_high(self):
        say("a param 5.55 mV over its level fails")
        status, output = check("limits_past_high.toml")
        self.assertEqual(status, 1, output)
        self.assertIn("tt csl_voh: written 0.588 V, levels 0.5825 V, off", output)
        self.assertEqual(output.count(", off"), 1, output)

    def test_past_low(self):
        say("a param 5.54 mV under its level fails")
        status, output = check("limits_past_low.toml")
        self.assertEqual(status, 1, output)
        self.assertIn("tt csl_vil: written 0.403 V, levels 0.4081 V, off", output)

    def test_failing_cases(self):
        for what, limits, logs, message in (
                ("a corner without a param", "limits_no_vih.toml", "good", "ss csl_vih: not in"),
                ("a corner without a log", "limits.toml", "missing", "ss/run.log: no levels log"),
                ("VIL over VIH", "limits.toml", "unordered", "levels out of order"),
                ("a missing limits file", "nothing.toml", "good", "cannot check")):
            with self.subTest(case=what):
                say(f"{what} fails")
                status, output = check(limits, logs)
                self.assertEqual(status, 1, output)
                self.assertIn(message, output)

    def test_garbled_value(self):
        say("an unreadable value fails")
        with self.assertRaisesRegex(levels_params.LevelsError, "unreadable value"):
            levels_params.read_log(CASES / "garbled/tt/run.log")

    def test_garbled_missing_figure(self):
        say("a log without VIL fails")
        with self.assertRaisesRegex(levels_params.LevelsError, "no vil"):
            levels_params.read_log(CASES / "garbled/ss/run.log")
        status, output = check("limits.toml", "garbled")
        self.assertEqual(status, 1, output)


class Write(unittest.TestCase):
    def setUp(self):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        self.limits = SCRATCH / "limits.toml"
        shutil.copy(CASES / "limits_past_high.toml", self.limits)

    def test_write(self):
        say("write replaces the levels and keeps other params")
        written = levels_params.write(self.limits, CASES / "good")
        self.assertEqual(written["tt"], {"iunit": 4e-06, "csl_vol": 0.016, "csl_voh": 0.582,
                                         "csl_vil": 0.408, "csl_vih": 0.517})
        self.assertEqual(written["ss"], {"csl_vol": 0.016, "csl_voh": 0.593, "csl_vil": 0.392,
                                         "csl_vih": 0.513})
        status, output = check(self.limits)
        self.assertEqual(status, 0, output)
        self.assertIn("# VOH of tt written", self.limits.read_text())

    def test_rounding(self):
        say("VIL rounds down and VIH up, the drive levels to the nearest mV")
        levels = {"vol": 0.0166, "voh": 0.5824, "vil": 0.40899, "vih": 0.51601}
        self.assertEqual(levels_params.rounded(levels),
                         {"csl_vol": 0.017, "csl_voh": 0.582, "csl_vil": 0.408, "csl_vih": 0.517})
        exact = {"vol": 0.016, "voh": 0.582, "vil": 0.4, "vih": 0.517}
        self.assertEqual(levels_params.rounded(exact),
                         {"csl_vol": 0.016, "csl_voh": 0.582, "csl_vil": 0.4, "csl_vih": 0.517})

    def test_write_missing_log(self):
        say("write with a missing log fails and leaves the file")
        before = self.limits.read_text()
        with self.assertRaises(levels_params.LevelsError):
            levels_params.write(self.limits, CASES / "missing")
        self.assertEqual(self.limits.read_text(), before)


if __name__ == "__main__":
    unittest.main()
