# Bias start and dead-bias guard tests

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted(path for path in (ROOT / "benches").glob("*.sp") if "csl_bias" in path.read_text())
CASE = ROOT / "tests/cases/bias_start/csl.toml"

# Biases that need no start: VBP held by a source, or powered up from zero
NO_START = {("vbp_cap.sp", "vbpb"), ("bias.sp", "vbpup")}

# Supplies of the benches, and the bias nodes on each
SUPPLIES = {"vdd": [("iref", "vbp"), ("iref_r", "vbp_r"), ("iref_s", "vbp_s")], "vdrv": [("irefdrv", "vbpdrv")],
            "vnet": [("iref", "vbp")], "vcsl": [("c_iref", "vbp")]}


def say(text):
    print(f"bias start: {text}", file=sys.stderr, flush=True)


def guard_of(path):
    """The guard lines of a bench, from its comment to its print"""
    match = re.search(r"^\* Fail on a dead bias.*?^print bias_ok$", path.read_text(), re.M | re.S)
    if not match:
        raise AssertionError(f"{path.name}: no dead-bias guard")
    return match.group(0)


def run_guard(guard, voltages):
    """bias_ok of a guard on ideal sources at the given node voltages"""
    sources = "\n".join(f"v{node} {node} 0 {value}" for node, value in voltages.items())
    analysis = "tran 1n 2n" if "[0]" in guard else "op"
    deck = f"* guard\n{sources}\n.control\n{analysis}\n{guard}\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "guard.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "guard.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    found = re.findall(r"^bias_ok = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise AssertionError(f"guard run failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return float(found[0])


def nominal(guard):
    """Node voltages of a true operating point for every node a guard reads"""
    voltages = {}
    for supply, pairs in SUPPLIES.items():
        if f"v({supply})" in guard:
            voltages[supply] = 1.2
            for iref, vbp in pairs:
                if f"v({vbp})" in guard:
                    voltages[iref] = 0.55
                    voltages[vbp] = 0.45
    return voltages


class Guard(unittest.TestCase):
    def test_every_bench_has_a_guard(self):
        say(f"{len(BENCHES)} benches bias from csl_bias")
        self.assertGreaterEqual(len(BENCHES), 12)
        for path in BENCHES:
            with self.subTest(bench=path.name):
                guard_of(path)

    def test_every_bias_has_a_start(self):
        for path in BENCHES:
            text = path.read_text()
            for iref, vbp in re.findall(r"^x\w+ (\w+) \w+ 0 0 (\w+) csl_bias$", text, re.M):
                if (path.name, vbp) in NO_START:
                    continue
                with self.subTest(bench=path.name, node=vbp):
                    say(f"{path.name}: start on {iref} and {vbp}")
                    self.assertIn(f".nodeset v({iref})={{vdd/2}} v({vbp})={{vdd/2}}", text)

    def test_true_point_passes(self):
        for path in BENCHES:
            guard = guard_of(path)
            with self.subTest(bench=path.name):
                say(f"{path.name}: a true operating point gives 1")
                self.assertEqual(run_guard(guard, nominal(guard)), 1)

    def test_limits(self):
        for path in BENCHES:
            guard = guard_of(path)
            for supply, pairs in SUPPLIES.items():
                if f"v({supply})" not in guard:
                    continue
                for iref, vbp in pairs:
                    if f"v({vbp})" not in guard:
                        continue
                    for node, value, expected in ((vbp, 1.201, 0), (vbp, 1.199, 1), (vbp, -0.001, 0),
                                                  (vbp, 0.001, 1), (iref, 1.201, 0), (iref, 1.199, 1)):
                        voltages = nominal(guard)
                        voltages[node] = value
                        with self.subTest(bench=path.name, node=node, value=value):
                            say(f"{path.name}: {node} at {value} V gives {expected}")
                            self.assertEqual(run_guard(guard, voltages), expected)

    def test_false_root(self):
        say("the false root that the levels bench met (IREF 7.5e11 V, VBP 1.92 V) gives 0")
        guard = guard_of(ROOT / "benches/levels.sp")
        self.assertEqual(run_guard(guard, {"vdd": 1.08, "iref": 7.5e11, "vbp": 1.92}), 0)


class Case(unittest.TestCase):
    def test_hold_second_capacitor(self):
        say("hold bench with a second VBP capacitor: 200 mismatch samples at ss_cold")
        command = ["signoff", "sim", str(CASE.relative_to(ROOT)), "hold_second_cap_op",
                   "--corner", "ss_cold", "--samples", "200"]
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        print(result.stdout, file=sys.stderr)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"row hold_second_cap_bias_ok, met: .*200 values from 1 to 1")


if __name__ == "__main__":
    unittest.main()
