# Sizing study tests

import re
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import study

CASES = ROOT / "tests/cases/study"
RUNS = ROOT / "build/study/tests"
ROWS = study.load_rows()
CHOSEN = next(point for point in study.POINTS if point["name"] == study.LIBRARY_POINT)

# Figures of a point that meets every row with room to spare
GOOD = {
    "levels.voh": 0.62,
    "levels.vol": 0.02,
    "levels.swing": 0.45,
    "levels.nm_h": 0.06,
    "levels.nm_l": 0.25,
    "headroom.ratio_pct": 96.5,
    "delay.tphl_ns": 0.5,
    "delay.tplh_ns": 0.4,
    "fanout.tphl_ns": 0.9,
    "fanout.tplh_ns": 0.4,
    "levels.nm_h:3sigma": 0.04,
}
WIDTHS = {"csl_inv_1": (6, None), "csl_dffr_1": (54, None)}


def say(text):
    print(f"study: {text}", file=sys.stderr, flush=True)


def figures(changes=()):
    """Good figures at every corner, with (corner, figure, value) changes"""
    result = {corner: dict(GOOD) for corner in study.CORNERS}
    for corner, figure, value in changes:
        result[corner][figure] = value
    return result


def verdict(changes=(), problems=(), widths=WIDTHS, point=CHOSEN):
    return study.summarise(point, figures(changes), list(problems), widths, ROWS)


def um(text):
    """CDL size in um"""
    scale = {"u": 1.0, "n": 1e-3}[text[-1]]
    return round(float(text[:-1]) * scale, 3)


DEVICE = re.compile(r"^(M\w+) (\S+) (\S+) (\S+) (\S+) (\S+) m=(\d+) w=(\S+) l=(\S+) ng=(\d+)$")


def devices(text, skip=None):
    """Name, connections and sizes of every device of a CDL text, W and L in
    nm; devices named with the prefix skip are left out"""
    found = []
    for line in text.splitlines():
        if not line.startswith("M") or (skip and line.startswith(skip)):
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"device line not read: {line}")
        name, d, g, s, b, model, m, w, l, ng = match.groups()
        found.append((name, d, g, s, b, model, int(m), round(um(w) * 1000), round(um(l) * 1000), int(ng)))
    return found


def cdl_sizes(path):
    """Device name to (W, L, fingers) of a CDL file, W and L in um"""
    return {device[0]: (device[7] / 1000, device[8] / 1000, device[9]) for device in devices(path.read_text())}


class Limits(unittest.TestCase):
    # Row, figure, corner, value just past the limit, value just inside
    EDGES = (
        ("vol", "levels.vol", "ff_hot", 0.1201, 0.1199),
        ("swing", "levels.swing", "ff_hot", 0.3499, 0.3501),
        ("nm_h", "levels.nm_h", "ff_cold", -0.0001, 0.0001),
        ("nm_l", "levels.nm_l", "ff_hot", -0.0001, 0.0001),
        ("headroom", "headroom.ratio_pct", "ss_cold", 94.99, 95.01),
        ("stage_delay_hl", "delay.tphl_ns", "ss_cold", 1.001, 0.999),
        ("stage_delay_lh", "delay.tplh_ns", "ss_cold", 1.001, 0.999),
        ("nm_h_mismatch", "levels.nm_h:3sigma", "ff_cold", 0.0299, 0.0301),
        ("nm_h_mismatch", "levels.nm_h:3sigma", "tt", 0.0299, 0.0301),
    )

    def test_good_point(self):
        say("good figures meet every row")
        result = verdict()
        self.assertTrue(result["passed"], result["failures"])

    def test_edges(self):
        for row, figure, corner, past, inside in self.EDGES:
            with self.subTest(row=row):
                say(f"{row}: {past} fails and {inside} passes at {corner}")
                result = verdict([(corner, figure, past)])
                self.assertFalse(result["passed"])
                self.assertEqual(result["failures"], [row])
                self.assertEqual(result["values"][row], (past, corner))
                result = verdict([(corner, figure, inside)])
                self.assertTrue(result["passed"], result["failures"])

    def test_delay_outside_ss_cold(self):
        say("a slow delay away from ss_cold is not judged")
        result = verdict([("tt", "delay.tphl_ns", 1.5), ("ff_hot", "delay.tplh_ns", 1.5)])
        self.assertTrue(result["passed"], result["failures"])

    def test_stretch(self):
        say("a missed noise margin target is reported, not failed")
        result = verdict([("tt", "levels.nm_h", 0.01)])
        self.assertTrue(result["passed"], result["failures"])
        self.assertEqual(result["missed"], ["nm_h_target"])

    def test_synthesiser_and_abutment(self):
        say("a synthesiser error and a wide PMOS band fail the point")
        widths = dict(WIDTHS, csl_dffr_1=(None, "csl_dffr_1: skelvo: error: no contact fits"))
        result = verdict(widths=widths)
        self.assertEqual(result["failures"], ["csl_dffr_1: skelvo: error: no contact fits"])
        self.assertIsNone(result["csl_dffr_1_area"])
        band = {"pmos_finger_max": 990, "nmos_finger_max": 1680}
        result = verdict(point=dict(CHOSEN, src_w=0.99, src_ng=1, template=band))
        self.assertEqual(result["failures"], ["abutment: MP_SRC finger of 990 nm is over 800 nm and breaks pSD.b"])
        result = verdict(point=dict(CHOSEN, template=band))
        self.assertEqual(result["failures"], ["abutment: PMOS band of 990 nm is not checked, only 800 nm is"])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        # tt comes before ss in every row's corners, so each pair is seen in both orders
        for row in ROWS:
            low, high = sorted((GOOD[row["figure"]] * 0.9, GOOD[row["figure"]] * 1.1))
            first, second = row["corners"][:2] if len(row["corners"]) > 1 else ("tt", "ss_cold")
            corners = (first, second)
            for order in ((low, high), (high, low)):
                with self.subTest(row=row["name"], order=order):
                    say(f"{row['name']}: {order[0]:.4g} then {order[1]:.4g}")
                    values = figures([(first, row["figure"], order[0]), (second, row["figure"], order[1])])
                    pick = max if row["bound"] == "max" else min
                    expected = pick(order)
                    found = study.extreme(values, row["figure"], corners, row["bound"])
                    self.assertEqual(found, (expected, corners[order.index(expected)]))
                    if len(row["corners"]) > 1:
                        self.assertEqual(study.worst(values, [row])[row["name"]], found)

    def test_mismatch_row_corners(self):
        say("the mismatch row reads tt and ff_cold alone")
        values = figures([("ss", "levels.nm_h:3sigma", -0.05), ("ff_cold", "levels.nm_h:3sigma", 0.031)])
        row = next(row for row in ROWS if row["name"] == "nm_h_mismatch")
        self.assertEqual(study.worst(values, [row])["nm_h_mismatch"], (0.031, "ff_cold"))

    def test_single_corner_rows(self):
        say("delay rows read ss_cold alone")
        values = figures([("tt", "delay.tphl_ns", 2.0), ("ss_cold", "delay.tphl_ns", 0.7)])
        delay = next(row for row in ROWS if row["name"] == "stage_delay_hl")
        self.assertEqual(study.worst(values, [delay])["stage_delay_hl"], (0.7, "ss_cold"))


class Samples(unittest.TestCase):
    def test_statistics(self):
        # Mean 0.06 V; deviations -0.01, 0.01, 0 give sigma sqrt(0.0002 / 2) = 0.01 V,
        # so a min row reads 0.06 - 0.03 = 0.03 V and a max row 0.06 + 0.03 = 0.09 V
        say("mean, sigma and 3sigma of three samples against a hand calculation")
        for values in ([0.05, 0.07, 0.06], [0.07, 0.06, 0.05]):
            mean, sigma, edge = study.sample_statistics(values, "min")
            self.assertAlmostEqual(mean, 0.06)
            self.assertAlmostEqual(sigma, 0.01)
            self.assertAlmostEqual(edge, 0.03)
            self.assertAlmostEqual(study.sample_statistics(values, "max")[2], 0.09)

    def test_too_few(self):
        say("one sample or none fails")
        for values in ([], [0.05]):
            with self.assertRaisesRegex(study.StudyError, "at least 2"):
                study.sample_statistics(values, "min")

    def test_sampled_figures(self):
        say("sampled figures of the mismatch row at ff_cold, none at ss")
        found = study.sampled_figures({"levels.nm_h": [0.05, 0.07, 0.06]}, ROWS, "ff_cold")
        self.assertAlmostEqual(found["levels.nm_h:3sigma"], 0.03)
        self.assertAlmostEqual(found["levels.nm_h:sigma"], 0.01)
        self.assertEqual(found["levels.nm_h:count"], 3)
        self.assertEqual(study.sampled_figures({"levels.nm_h": [0.05, 0.07]}, ROWS, "ss"), {})
        with self.assertRaisesRegex(study.StudyError, "0 mismatch samples"):
            study.sampled_figures({}, ROWS, "tt")

    def test_rows(self):
        say("the limits give the mismatch row with 200 samples; an unread statistic fails")
        row = next(row for row in ROWS if row["name"] == "nm_h_mismatch")
        self.assertEqual((row["figure"], row["samples"], row["corners"]), ("levels.nm_h:3sigma", 200, ("tt", "ff_cold")))
        with self.assertRaisesRegex(study.StudyError, "no statistic the study reads"):
            study.load_rows(CASES / "sigma_statistic.toml")


class Choice(unittest.TestCase):
    @staticmethod
    def result(name, dffr, inv, passed=True, missed=(), iunit=4e-6, headroom=96.0):
        return dict(name=name, passed=passed, csl_dffr_1_area=dffr, csl_inv_1_area=inv,
                    missed=list(missed), iunit=iunit, values={"headroom": (headroom, "ss_cold")})

    def test_unequal_areas(self):
        small, large = self.result("small", 120.0, 14.5), self.result("large", 130.6, 14.5)
        for order in ([small, large], [large, small]):
            say(f"areas in order {[result['name'] for result in order]}")
            self.assertEqual(study.choose(order)["name"], "small")

    def test_ties(self):
        narrow, wide = self.result("wide_inv", 130.6, 12.1), self.result("zz", 130.6, 14.5)
        for order in ([narrow, wide], [wide, narrow]):
            say("equal csl_dffr_1 areas, unequal csl_inv_1 areas")
            self.assertEqual(study.choose(order)["name"], "wide_inv")
        met, missed = self.result("met", 130.6, 14.5), self.result("a_missed", 130.6, 14.5, missed=["nm_h_target"])
        for order in ([met, missed], [missed, met]):
            say("equal areas, one point misses a stretch target")
            self.assertEqual(study.choose(order)["name"], "met")
        low, high = self.result("z_low", 130.6, 14.5, iunit=3e-6), self.result("high", 130.6, 14.5, iunit=5e-6)
        for order in ([low, high], [high, low]):
            say("equal areas and targets, unequal I_unit")
            self.assertEqual(study.choose(order)["name"], "z_low")
        roomy, tight = self.result("z_roomy", 130.6, 14.5, headroom=96.4), self.result("tight", 130.6, 14.5, headroom=95.5)
        for order in ([roomy, tight], [tight, roomy]):
            say("equal areas, targets and I_unit, unequal headroom")
            self.assertEqual(study.choose(order)["name"], "z_roomy")
        first, second = self.result("alpha", 130.6, 14.5), self.result("beta", 130.6, 14.5)
        for order in ([first, second], [second, first]):
            say("equal areas, ties broken by name")
            self.assertEqual(study.choose(order)["name"], "alpha")

    def test_failing_point_not_chosen(self):
        failing = self.result("failing", 100.0, 10.0, passed=False)
        passing = self.result("passing", 130.6, 14.5)
        for order in ([failing, passing], [passing, failing]):
            say("a failing point with the least area")
            self.assertEqual(study.choose(order)["name"], "passing")
        self.assertIsNone(study.choose([failing]))


class Logs(unittest.TestCase):
    def test_good_logs(self):
        say("good levels and delay logs")
        levels = study.read_log((CASES / "levels.log").read_text(), "levels")
        self.assertAlmostEqual(levels["vol"], 1.334512e-02)
        self.assertAlmostEqual(levels["nm_h"], 6.852240e-02)
        delay = study.read_log((CASES / "delay.log").read_text(), "delay")
        self.assertAlmostEqual(delay["tphl_ns"], 0.520476)

    def test_bad_logs(self):
        for name, bench, message in (("missing.log", "levels", "missing figure levels.nm_h"),
                                     ("garbled.log", "levels", "garbled line 'vol = abc'"),
                                     ("error.log", "levels", "ngspice error 'Error: no such vector vil'"),
                                     ("negative_delay.log", "delay", "delay.tplh_ns of -0.2386 ns is not positive")):
            with self.subTest(log=name):
                say(f"{name} fails with: {message}")
                with self.assertRaises(study.StudyError) as caught:
                    study.read_log((CASES / name).read_text(), bench)
                self.assertIn(message, str(caught.exception))

    def test_exit_status(self):
        say("a good log with a failed exit status")
        with self.assertRaisesRegex(study.StudyError, "ngspice exited with status 1"):
            study.read_log((CASES / "levels.log").read_text(), "levels", status=1)

    def test_missing_figure_in_verdict(self):
        say("a figure missing from the collected figures")
        values = figures()
        del values["ss"]["levels.vol"]
        with self.assertRaisesRegex(study.StudyError, "missing figure levels.vol at ss"):
            study.worst(values, ROWS)
        result = study.summarise(CHOSEN, values, [], WIDTHS, ROWS)
        self.assertFalse(result["passed"])
        self.assertEqual(result["failures"], ["missing figure levels.vol at ss"])

    def test_bench_problem_in_verdict(self):
        say("a bench problem fails the point and names it")
        result = verdict(problems=["ss delay: missing figure delay.tplh_ns"])
        self.assertFalse(result["passed"])
        self.assertIn("ss delay: missing figure delay.tplh_ns", result["failures"])

    def test_synthesiser_logs(self):
        say("synthesiser width and error lines")
        self.assertEqual(study.read_synth("skelvo: csl_inv_1 is 6 sites wide\n", 0, "csl_inv_1"), 6)
        error = "skelvo: error: cell csl_inv_1: no placement routes; first reason: no contact fits"
        with self.assertRaisesRegex(study.StudyError, "no contact fits"):
            study.read_synth(f"{error}\n", 1, "csl_inv_1")
        with self.assertRaisesRegex(study.StudyError, "no width line"):
            study.read_synth("Loading synth/skelvo.tcl\n", 0, "csl_inv_1")


class Points(unittest.TestCase):
    def test_names(self):
        say("point names are unique")
        names = [point["name"] for point in study.POINTS]
        self.assertEqual(len(names), len(set(names)))

    def test_chosen_sizes_match_cells(self):
        say("the chosen point holds the sizes of cells/csl_inv_1.cdl and cells/csl_bias.cdl")
        inv = cdl_sizes(ROOT / "cells/csl_inv_1.cdl")
        bias = cdl_sizes(ROOT / "cells/csl_bias.cdl")
        self.assertEqual(inv["MP_SRC"], (CHOSEN["src_w"], CHOSEN["src_l"], CHOSEN["src_ng"]))
        self.assertEqual(inv["MN_DIODE"], (CHOSEN["diode_w"], CHOSEN["diode_l"], 1))
        self.assertEqual(inv["MN_IN"], (CHOSEN["input_w"], CHOSEN["input_l"], study.input_fingers(CHOSEN)))
        self.assertEqual(bias["MP_BIAS"], inv["MP_SRC"])
        self.assertEqual(bias["MN_MIR"], (CHOSEN["bias_w"], 2.0, 1))
        self.assertEqual(study.cdl_sizes(CHOSEN)[4], 2)

    def test_chosen_dffr_matches_cell(self):
        say("the study's csl_dffr_1 at the chosen point has the devices of cells/csl_dffr_1.cdl but its capacitor")
        drawn = [device[1:] for device in devices((ROOT / "cells/csl_dffr_1.cdl").read_text(), skip="MP_DCAP")]
        generated = [device[1:] for device in devices(study.dffr_cdl(CHOSEN))]
        self.assertEqual(sorted(generated), sorted(drawn))
        self.assertIn(("CKB", "CLK", "GND", "SUB", "sg13_lv_nmos", 1, 3120, 260, 2), drawn)

    def test_devices_refuses_garbled(self):
        say("a device line without its sizes is refused")
        with self.assertRaises(ValueError):
            devices("MN_A Y A GND SUB sg13_lv_nmos m=1 w=1.56u\n")

    def test_chosen_current_matches_limits(self):
        say("the chosen point's unit current is the iunit param of every corner")
        with open(study.LIMITS, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        self.assertEqual(sorted(corner["name"] for corner in corners), sorted(study.CORNERS))
        for corner in corners:
            self.assertEqual(corner["params"]["iunit"], CHOSEN["iunit"], corner["name"])


class Simulation(unittest.TestCase):
    def test_levels_at_tt(self):
        # Second simulation of the chosen point: the study's own schematic of
        # csl_bias and csl_inv_1 must give the tt levels that signoff reports
        # for the extracted cells on the same bench (VOH 0.568 V and VOL
        # 0.022 V), within 20 mV, so the study's netlists agree with the cells
        say(f"levels of the chosen point at tt in {RUNS}")
        levels = study.run_bench("levels", CHOSEN, "tt", RUNS / "levels_tt")
        say(f"VOH {levels['voh']:.4f} V, VOL {levels['vol']:.4f} V")
        self.assertTrue(0.548 <= levels["voh"] <= 0.588, levels)
        self.assertTrue(0.002 <= levels["vol"] <= 0.042, levels)

    def test_mismatch_sample(self):
        # A sample on the kit's mismatch models moves NM_H off its nominal
        # value, and the same seed gives the same sample again
        say(f"one mismatch sample of the chosen point at ff_cold in {RUNS}")
        nominal = study.run_bench("levels", CHOSEN, "ff_cold", RUNS / "levels_ff_cold")
        first = study.run_bench("levels", CHOSEN, "ff_cold", RUNS / "levels_ff_cold_seed_3", seed=3)
        again = study.run_bench("levels", CHOSEN, "ff_cold", RUNS / "levels_ff_cold_seed_3_again", seed=3)
        say(f"NM_H {nominal['nm_h']:.4f} V nominal, {first['nm_h']:.4f} V with seed 3")
        self.assertGreater(abs(first["nm_h"] - nominal["nm_h"]), 1e-4)
        self.assertEqual(first["nm_h"], again["nm_h"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
