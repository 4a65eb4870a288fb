# Characteriser tests

import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import cells, constraints, corners, decks, kit, liberty, run, verilog  # noqa: E402

CASES = ROOT / "tests/cases/char"
SCRATCH = ROOT / "build/tests/char"
CORNERS = ("tt", "ss", "ss_cold", "ff_hot", "ff_cold")


def say(text):
    print(f"char: {text}", file=sys.stderr, flush=True)


def point_line(i, j, slew1=1e-10, delay1=1e-10):
    values = [i, j, delay1, slew1, 2e-10, 3e-10, 1e-16, -1e-16, -8e-6, -8e-6, -8e-6, -2e-15, 2e-15]
    return "point " + " ".join(f"{value:g}" for value in values)


def arc_output():
    return "\n".join(point_line(i, j) for i in range(5) for j in range(5)) + "\n"


class Parse(unittest.TestCase):
    def test_good_arc(self):
        say("25 points are read")
        points = run.parse_arc(arc_output(), "case")
        self.assertEqual(len(points), 25)
        self.assertAlmostEqual(points[(4, 4)]["slew2"], 3e-10)

    def test_short_and_doubled(self):
        say("24 points, or one point twice, fail")
        lines = arc_output().splitlines()
        with self.assertRaisesRegex(run.RunError, "24 of 25 points"):
            run.parse_arc("\n".join(lines[:-1]), "case")
        with self.assertRaisesRegex(run.RunError, "twice"):
            run.parse_arc("\n".join(lines[:-1] + [lines[0]]), "case")

    def test_garbled(self):
        say("a garbled number or a short line fails")
        lines = arc_output().splitlines()
        lines[0] = lines[0].replace(" 1e-10", " 1e-1x", 1)
        with self.assertRaisesRegex(run.RunError, "unreadable number"):
            run.parse_arc("\n".join(lines), "case")
        with self.assertRaisesRegex(run.RunError, "expected 13 words"):
            run.parse_arc("point 0 0 1e-10\n", "case")

    def test_limits(self):
        half = decks.HALF_NS * 1e-9
        cases = (("slew1", 0.0, False), ("slew1", 1e-15, True), ("slew1", half * 0.999, True),
                 ("slew1", half * 1.001, False), ("delay1", -half * 0.999, True), ("delay1", -half * 1.001, False),
                 ("delay1", half * 1.001, False))
        for figure, value, good in cases:
            with self.subTest(figure=figure, value=value):
                say(f"{figure} of {value:g} s {'passes' if good else 'fails'}")
                lines = arc_output().splitlines()
                lines[7] = point_line(1, 2, **{figure: value})
                if good:
                    run.parse_arc("\n".join(lines), "case")
                else:
                    with self.assertRaisesRegex(run.RunError, f"{figure} of point"):
                        run.parse_arc("\n".join(lines), "case")

    def test_flop(self):
        say("flip-flop points: Q must rise, fall, rise and clear, and every delay must be read")
        values = [1e-9, 5e-10, 2e-9, 6e-10, 1.5e-9, 5e-10, 0.02, 0.57, 0.02, 0.57, 0.01]
        good = "\n".join(f"point {i} {j} " + " ".join(f"{value:g}" for value in values)
                         for i in range(5) for j in range(5))
        points = run.parse_flop(good, "case")
        self.assertAlmostEqual(points[(2, 3)]["clear_delay"], 1.5e-9)
        stuck = good.replace("0.02 0.57 0.02 0.57 0.01", "0.02 0.57 0.57 0.57 0.01", 1)
        with self.assertRaisesRegex(run.RunError, "did not rise, fall, rise and clear"):
            run.parse_flop(stuck, "case")
        late = good.replace("point 4 4 1e-09", f"point 4 4 {decks.SEQUENCE_STEP_NS * 1.001e-9:g}", 1)
        with self.assertRaisesRegex(run.RunError, "rise_delay of point"):
            run.parse_flop(late, "case")
        early = good.replace("point 4 4 1e-09 5e-10 2e-09 6e-10 1.5e-09", "point 4 4 1e-09 5e-10 2e-09 6e-10 -1e-12", 1)
        self.assertAlmostEqual(run.parse_flop(early, "case")[(4, 4)]["clear_delay"], -1e-12)
        flat = good.replace("point 4 4 1e-09 5e-10", "point 4 4 1e-09 0", 1)
        with self.assertRaisesRegex(run.RunError, "rise_slew of point"):
            run.parse_flop(flat, "case")
        with self.assertRaisesRegex(run.RunError, "24 of 25 points"):
            run.parse_flop("\n".join(good.splitlines()[1:]), "case")

    def test_static(self):
        say("static states: all four read, a missing or garbled one fails")
        good = "state 00 -9e-6\nstate 01 -9e-6\nstate 10 -9e-6\nstate 11 -9.1e-6\n"
        states, pins = run.parse_static(good, ["A", "B"], "case")
        self.assertAlmostEqual(states["11"], 9.1e-6)
        self.assertEqual(pins, {})
        with self.assertRaisesRegex(run.RunError, "3 of 4 states"):
            run.parse_static(good.replace("state 11 -9.1e-6\n", ""), ["A", "B"], "case")
        with self.assertRaisesRegex(run.RunError, "unreadable number"):
            run.parse_static(good.replace("-9.1e-6", "nan?"), ["A", "B"], "case")

    def test_charge(self):
        say("a pin deck prints one charge line")
        self.assertEqual(run.parse_charge("charge -2e-15 2e-15\n", "case"), [-2e-15, 2e-15])
        with self.assertRaisesRegex(run.RunError, "0 charge lines"):
            run.parse_charge("nothing\n", "case")


class Inputs(unittest.TestCase):
    def test_corners(self):
        say("corners take the unit current from the limits and the levels from the levels file")
        known = corners.corners()
        self.assertEqual(list(known), list(CORNERS))
        self.assertEqual(known["tt"]["iunit"], 8e-06)
        self.assertLess(known["ss_cold"]["vol"], known["ss_cold"]["voh"])

    def test_corner_cases(self):
        for levels, message in (("levels_no_voh.toml", "no csl_voh"), ("levels_other.toml", "is not in"),
                                ("levels_garbled.toml", "garbled"), ("nothing.toml", "cannot read")):
            with self.subTest(levels=levels):
                say(f"{levels} fails")
                with self.assertRaisesRegex(corners.CornerError, message):
                    corners.corners(CASES / "limits.toml", CASES / levels)

    def test_units(self):
        say("unit currents of each cell from its CDL")
        expected = {"csl_inv_1": 1, "csl_inv_2": 2, "csl_buf_1": 3, "csl_nand2_1": 1, "csl_tie": 2,
                    "csl_dffr_1": 8, "csl_bias": 1, "csl_tap": 0, "csl_fill": 0}
        for cell, units in expected.items():
            with self.subTest(cell=cell):
                self.assertEqual(cells.describe(cell)["units"], units)

    def test_cdl_cases(self):
        say("a source of half a unit, pins that differ and an unknown cell fail")
        with self.assertRaisesRegex(cells.CellError, "no whole number"):
            cells.unit_currents([{"model": "sg13_lv_pmos", "nets": ["Y", "VBP", "VDD", "VDD"], "w": 0.8e-6, "m": 1}],
                                1.6e-6)
        with self.assertRaisesRegex(cells.CellError, "different pins"):
            cells.read_cdl("csl_pins", CASES)
        with self.assertRaisesRegex(cells.CellError, "not a cell"):
            cells.describe("nokit_inv")


class Writer(unittest.TestCase):
    def test_energy_convention(self):
        say("internal energy: the edge's supply energy less half of C VDD squared")
        points = {(i, j): {"energy1": 1e-16} for i in range(5) for j in range(5)}
        values = liberty.energy_grid(points, "energy1", 1.2)
        load = decks.LOADS_FF[3] * 1e-15
        self.assertAlmostEqual(values[1][3], (1e-16 - 0.5 * load * 1.44) * 1e12, places=9)

    def test_middle(self):
        say("the Verilog delay is the middle of its table")
        rows = ", \\\n".join('"' + ", ".join(str(10 * i + j) for j in range(5)) + '"' for i in range(5))
        group = f"cell_rise (csl_delay) {{ values ( {rows} ); }}"
        self.assertEqual(verilog.middle(group, "cell_rise"), 22.0)
        with self.assertRaisesRegex(verilog.VerilogError, "no cell_fall"):
            verilog.middle(group, "cell_fall")
        short = group.replace('"40, 41, 42, 43, 44"', "")
        with self.assertRaisesRegex(verilog.VerilogError, "not 5 by 5"):
            verilog.middle(short, "cell_rise")

    def test_rewrite_flop(self):
        say("the flip-flop's clock and clear paths take the Liberty's delays, a clear arc its fall alone")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / "csl_dffr_1.v"
        shutil.copy(ROOT / "verilog/csl_dffr_1.v", path)
        verilog.rewrite(path, {("CLK", "Q"): (1.5, 2.3), ("RESET_B", "Q"): (1.6, 1.6)})
        text = path.read_text()
        self.assertIn("(posedge CLK => (Q : D)) = (1.5000, 2.3000);", text)
        self.assertIn("(negedge RESET_B => (Q : 1'b0)) = (1.6000, 1.6000);", text)
        with self.assertRaisesRegex(verilog.VerilogError, "no path for"):
            verilog.rewrite(path, {("CLK", "Q"): (1.5, 2.3), ("RESET_B", "Q"): (1.6, 1.6), ("D", "Q"): (1, 1)})

    def test_rewrite_counts(self):
        say("a model whose paths do not match the Liberty arcs fails")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / "csl_nand2_1.v"
        shutil.copy(ROOT / "verilog/csl_nand2_1.v", path)
        with self.assertRaisesRegex(verilog.VerilogError, "no Liberty arc for B"):
            verilog.rewrite(path, {("A", "Y"): (0.5, 0.2)})
        verilog.rewrite(path, {("A", "Y"): (0.5, 0.2), ("B", "Y"): (0.6, 0.3)})
        self.assertIn("(negedge B => (Y : B)) = (0.6000, 0.3000);", path.read_text())


class Constraints(unittest.TestCase):
    def test_bisect_either_side(self):
        for threshold in (1.234, -0.567, 3.9):
            with self.subTest(threshold=threshold):
                say(f"bisection finds a threshold at {threshold} ns within its width")
                value, runs = constraints.bisect(lambda value: value >= threshold)
                self.assertGreaterEqual(value, threshold)
                self.assertLessEqual(value - threshold, max(constraints.WIDTH_PS * 1e-3,
                                                            constraints.WIDTH_SHARE * abs(value)))
                self.assertLess(runs, constraints.STEPS)

    def test_bisect_widens(self):
        for threshold in (9.0, -7.0):
            with self.subTest(threshold=threshold):
                say(f"a threshold at {threshold} ns outside the first bracket widens it")
                value, _ = constraints.bisect(lambda value: value >= threshold)
                self.assertAlmostEqual(value, threshold, delta=0.4)

    def test_bisect_never_passes(self):
        say("a case that never passes fails")
        with self.assertRaisesRegex(constraints.ConstraintError, "no passing value"):
            constraints.bisect(lambda value: False)
        with self.assertRaisesRegex(constraints.ConstraintError, "no failing value"):
            constraints.bisect(lambda value: True)

    def write_q(self, name, rows):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / name
        path.write_text("".join(f" {moment:.6e} {value:.6e}\n" for moment, value in rows))
        return path

    def q_trace(self, cross_ns, start=0.02, end=0.57):
        """Q at start, then at end from cross_ns after the edge, 10 ps apart"""
        rows = []
        for index in range(round(constraints.STOP_NS * 100)):
            moment = index * 1e-11
            rows.append((moment, end if moment >= (constraints.EDGE_NS + cross_ns) * 1e-9 else start))
        return rows

    def test_judge(self):
        corner = corners.corners()["tt"]
        case = ("setup", "rise", 0, 1)
        for cross, reference, good in ((2.0, 2.0e-9, True), (2.19, 2.0e-9, True), (2.21, 2.0e-9, False)):
            with self.subTest(cross=cross):
                say(f"Q crossing {cross} ns after CLK against a 2 ns clock to Q {'passes' if good else 'fails'}")
                path = self.write_q("q.txt", self.q_trace(cross))
                self.assertEqual(constraints.judge(path, case, reference, corner, 0.15), good)

    def test_judge_wrong_value(self):
        say("a Q that ends at the old value, or starts at the new one, fails")
        corner = corners.corners()["tt"]
        path = self.write_q("stuck.txt", self.q_trace(2.0, end=0.02))
        self.assertFalse(constraints.judge(path, ("setup", "rise", 0, 1), 2e-9, corner, 0.15))
        path = self.write_q("high.txt", self.q_trace(2.0, start=0.57))
        self.assertFalse(constraints.judge(path, ("setup", "rise", 0, 1), 2e-9, corner, 0.15))

    def test_judge_garbled(self):
        say("a garbled or short trace fails")
        corner = corners.corners()["tt"]
        path = self.write_q("garbled.txt", self.q_trace(2.0))
        path.write_text(path.read_text().replace("e-01", "e-0x", 1) + "1 2 3\n")
        with self.assertRaisesRegex(constraints.ConstraintError, "unreadable"):
            constraints.judge(path, ("setup", "rise", 0, 1), 2e-9, corner, 0.15)
        path = self.write_q("short.txt", self.q_trace(2.0)[:50])
        with self.assertRaisesRegex(constraints.ConstraintError, "50 samples"):
            constraints.judge(path, ("setup", "rise", 0, 1), 2e-9, corner, 0.15)

    def test_decks(self):
        say("setup moves D before the edge, hold after it, from the level Q holds")
        corner = corners.corners()["tt"]
        cell = cells.describe("csl_dffr_1")
        setup = constraints.case_deck(cell, corner, [], ("setup", "fall", 1, 0), 0.15, 0.15, 1.0)
        hold = constraints.case_deck(cell, corner, [], ("hold", "rise", 1, 0), 0.15, 0.15, 1.0)
        ramp = 0.15 * decks.RAMP
        edge = constraints.EDGE_NS
        self.assertIn(f"{edge - 1.0 - ramp / 2:.6f}n 0.568", setup)
        self.assertIn(f"{edge + 1.0 - ramp / 2:.6f}n 0.022", hold)
        self.assertIn(f"{edge - 5.05:.6f}n 0.568 {edge - 4.95:.6f}n 0.022", hold)
        load = constraints.LOAD_NS[0]
        self.assertIn(f"{load - 0.05:.6f}n 0.022 {load + 0.05:.6f}n 0.568", setup)

    def test_reset_decks(self):
        say("recovery and removal move RESET_B's rise before and after CLK's, a reset pulse leaves CLK low")
        low, high = 0.02, 0.57
        recovery = constraints.stimuli(("recovery", "rise", 0, 1), 0.15, 1.5, 0.7, low, high)
        removal = constraints.stimuli(("removal", "rise", 0, 0), 0.15, 1.5, 0.7, low, high)
        ramp = 1.5 * decks.RAMP
        edge = constraints.EDGE_NS
        self.assertAlmostEqual(recovery["reset_b"][1][0], edge - 0.7 - ramp / 2)
        self.assertAlmostEqual(removal["reset_b"][1][0], edge + 0.7 - ramp / 2)
        self.assertEqual(recovery["reset_b"][-1][1], high)
        pulse = constraints.stimuli(("reset_low", "fall", 1, 0), 0.15, 0.15, 1.0, low, high)
        self.assertEqual(pulse["clk"][-1], (constraints.LOAD_NS[1] + constraints.QUICK_NS / 2, low))
        self.assertEqual([level for _, level in pulse["reset_b"][-4:]], [high, low, low, high])
        held = constraints.stimuli(("reset_low", "clock_high", 1, 0), 0.15, 0.15, 1.0, low, high)
        self.assertEqual(held["clk"][-1], (constraints.LOAD_NS[0] + constraints.QUICK_NS / 2, high))
        self.assertEqual(held["reset_b"], pulse["reset_b"])

    def test_enable_decks(self):
        say("an enable case loads Q low with D rising while CLK is high, its _high twin Q high with D falling")
        low, high = 0.02, 0.57
        after = constraints.LOAD_NS[0] + 1.5
        ramp = 0.15 * decks.RAMP
        edge = constraints.EDGE_NS
        keep_low = constraints.stimuli(("enable_setup", "rise", 0, 1), 0.15, 0.15, 0.7, low, high, None, "DE")
        keep_high = constraints.stimuli(("enable_setup_high", "rise", 1, 0), 0.15, 0.15, 0.7, low, high, None, "DE")
        self.assertEqual([level for _, level in keep_low["d"]], [low, low, high])
        self.assertEqual([level for _, level in keep_high["d"]], [low, low, high, high, low])
        self.assertAlmostEqual(keep_high["d"][-1][0], after + constraints.QUICK_NS / 2)
        self.assertLess(after, constraints.LOAD_NS[1])
        self.assertLess(keep_low["de"][2][0], constraints.LOAD_NS[1])
        self.assertEqual(keep_high["de"], keep_low["de"])
        self.assertAlmostEqual(keep_high["de"][-2][0], edge - 0.7 - ramp / 2)
        hold = constraints.stimuli(("enable_hold_high", "fall", 1, 0), 0.15, 0.15, 0.7, low, high, None, "DE")
        self.assertAlmostEqual(hold["de"][-2][0], edge + 0.7 - ramp / 2)
        self.assertEqual(hold["de"][-1][1], low)
        with self.assertRaisesRegex(constraints.ConstraintError, "does not start at the level"):
            constraints.stimuli(("enable_setup_high", "rise", 0, 1), 0.15, 0.15, 0.7, low, high, None, "DE")
        with self.assertRaisesRegex(constraints.ConstraintError, "has no enable"):
            constraints.stimuli(("enable_setup_high", "rise", 1, 0), 0.15, 0.15, 0.7, low, high)
        names = [case[0] for case in constraints.cases(cells.describe("csl_edff_1"))]
        self.assertEqual([names.count(kind) for kind in ("enable_setup", "enable_setup_high", "enable_hold",
                                                         "enable_hold_high")], [2, 2, 2, 2])

    def test_short_pulse(self):
        say("a pulse shorter than its ramp peaks where the ramps cross: 0.4 ns on a 1 ns ramp reaches 0.7")
        pairs = constraints.points(0.0, [(20.0, 1.0, 1.0), (20.4, 0.0, 1.0)])
        self.assertAlmostEqual(pairs[2][0], 20.2)
        self.assertAlmostEqual(pairs[2][1], 0.7)
        flat = constraints.points(0.0, [(20.0, 1.0, 1.0), (18.9, 0.0, 1.0)])
        self.assertTrue(all(level == 0.0 for _, level in flat))
        with self.assertRaisesRegex(constraints.ConstraintError, "overlap"):
            constraints.points(0.0, [(20.0, 1.0, 1.0), (20.4, 1.0, 1.0)])
        with self.assertRaisesRegex(constraints.ConstraintError, "past the run's end"):
            constraints.points(0.0, [(constraints.STOP_NS, 1.0, 0.1)])

    def test_clock_low_bound(self):
        say("a CLK low pulse that would start before D has moved fails")
        case = ("clk_low", "rise", 0, 1)
        limit = constraints.EDGE_NS - constraints.LOAD_NS[1] - constraints.QUICK_NS - 0.15 * decks.RAMP / 2
        constraints.stimuli(case, 0.15, 0.15, limit - 0.01, 0.02, 0.57)
        with self.assertRaisesRegex(constraints.ConstraintError, "before D has moved"):
            constraints.stimuli(case, 0.15, 0.15, limit + 0.01, 0.02, 0.57)

    def write_qm(self, name, rows):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / name
        path.write_text("".join(f" {moment:.6e} {q:.6e} {m:.6e}\n" for moment, q, m in rows))
        return path

    def removal_trace(self, q_level, m_level, q_glitch=None, m_glitch=None, q_end=None):
        """Q and M at their levels, each with an optional glitch level at 23 ns, 10 ps apart"""
        rows = []
        for index in range(round(constraints.STOP_NS * 100)):
            moment = index * 1e-11
            near = abs(moment - 23e-9) < 0.1e-9
            q = q_glitch if near and q_glitch is not None else q_level
            if q_end is not None and moment >= 22e-9:
                q = q_end
            rows.append((moment, q, m_glitch if near and m_glitch is not None else m_level))
        return rows

    def test_judge_removal(self):
        say("removal passes while Q stays on its cleared half and M within 20 % of the swing, and fails past either")
        corner = corners.corners()["tt"]
        level = decks.levels(corner)
        mid, swing = level["mid"], level["voh"] - level["vol"]
        low = level["vol"] + constraints.MASTER_SHARE * swing
        high = level["voh"] - constraints.MASTER_SHARE * swing
        clear, preset = ("removal", "rise", 0, 0), ("removal", "rise", 1, 1)
        cases = (("quiet", clear, self.removal_trace(0.02, 0.02), True),
                 ("q past the half swing", clear, self.removal_trace(0.02, 0.02, q_glitch=mid + 0.001), False),
                 ("q under the half swing", clear, self.removal_trace(0.02, 0.02, q_glitch=mid - 0.001), True),
                 ("m past 20 %", clear, self.removal_trace(0.02, 0.02, m_glitch=low + 0.001), False),
                 ("m under 20 %", clear, self.removal_trace(0.02, 0.02, m_glitch=low - 0.001), True),
                 ("q ends high", clear, self.removal_trace(0.02, 0.02, q_end=0.57), False),
                 ("set, quiet", preset, self.removal_trace(0.57, 0.57), True),
                 ("set, m past 20 %", preset, self.removal_trace(0.57, 0.57, m_glitch=high - 0.001), False),
                 ("set, m under 20 %", preset, self.removal_trace(0.57, 0.57, m_glitch=high + 0.001), True),
                 ("set, q past the half swing", preset, self.removal_trace(0.57, 0.57, q_glitch=mid - 0.001), False))
        for label, case, rows, good in cases:
            with self.subTest(label=label):
                path = self.write_qm("removal.txt", rows)
                self.assertEqual(constraints.judge(path, case, 2e-9, corner, 0.15), good)

    def test_judge_removal_without_master(self):
        say("a removal trace without M's column fails")
        corner = corners.corners()["tt"]
        path = self.write_q("no_master.txt", self.q_trace(2.0, end=0.02))
        with self.assertRaisesRegex(constraints.ConstraintError, "unreadable"):
            constraints.judge(path, ("removal", "rise", 0, 0), 2e-9, corner, 0.15)

    def test_removal_runs(self):
        say("removal runs without and with a CLK pulse while RESET_B is low, and writes M; other cases run once")
        low, high = 0.02, 0.57
        case = ("removal", "rise", 0, 0)
        self.assertEqual(constraints.variants(case), (False, True))
        self.assertEqual(constraints.variants(("setup", "rise", 0, 1)), (False,))
        plain = constraints.stimuli(case, 0.15, 0.15, 0.7, low, high)
        pulsed = constraints.stimuli(case, 0.15, 0.15, 0.7, low, high, pulsed=True)
        quick = constraints.QUICK_NS / 2
        self.assertEqual([level for _, level in plain["clk"]], [low, low, high])
        self.assertEqual(pulsed["clk"][1:5], [(constraints.LOAD_NS[0] - quick, low), (constraints.LOAD_NS[0] + quick, high),
                                             (constraints.LOAD_NS[1] - quick, high), (constraints.LOAD_NS[1] + quick, low)])
        self.assertEqual(pulsed["clk"][-1], plain["clk"][-1])
        self.assertEqual(pulsed["reset_b"], plain["reset_b"])
        self.assertGreater(pulsed["reset_b"][1][0], constraints.LOAD_NS[1])
        preset = constraints.stimuli(("removal", "rise", 1, 1), 0.15, 0.15, -0.7, low, high, "preset", pulsed=True)
        self.assertEqual(preset["set_b"][1][1], low)
        self.assertEqual(len(preset["clk"]), len(pulsed["clk"]))
        with self.assertRaisesRegex(constraints.ConstraintError, "no run with a CLK pulse"):
            constraints.stimuli(("recovery", "rise", 0, 1), 0.15, 0.15, 0.7, low, high, pulsed=True)
        corner = corners.corners()["tt"]
        cell = cells.describe("csl_dffr_1")
        self.assertIn("wrdata q.txt v(q) v(xdut.m)", constraints.case_deck(cell, corner, [], case, 0.15, 0.15, 0.7))
        self.assertIn("wrdata q.txt v(q)\n", constraints.case_deck(cell, corner, [], ("setup", "rise", 0, 1),
                                                                   0.15, 0.15, 0.7))

    def test_removal_both_runs(self):
        say("a removal passes only where both runs pass, whichever of the two passes later")
        corner = corners.corners()["tt"]
        cell = cells.describe("csl_dffr_1")
        case = ("removal", "rise", 0, 0)
        decks_run = {}
        saved = run.simulate, constraints.case_deck, constraints.judge
        try:
            # Each run's value and variant travel from the deck to the judge by its folder
            constraints.case_deck = lambda *arguments, pulsed=False, **rest: (arguments[6], pulsed)
            run.simulate = lambda place, text: (decks_run.__setitem__(place, text), 1.0)
            for plain, pulsed in ((0.5, 1.0), (1.0, 0.5)):
                with self.subTest(plain=plain, pulsed=pulsed):
                    def judge(path, case, reference, corner, slew, plain=plain, pulsed=pulsed):
                        value, with_pulse = decks_run[path.parent]
                        return value >= (pulsed if with_pulse else plain)
                    constraints.judge = judge
                    values, _, count = constraints.table(cell, corner, [], case, [2e-9, 2e-9], SCRATCH / "both")
                    self.assertEqual(len(values), 4)
                    for value in values.values():
                        self.assertGreaterEqual(value, 1.0)
                        self.assertLessEqual(value - 1.0, constraints.WIDTH_SHARE * value)
        finally:
            run.simulate, constraints.case_deck, constraints.judge = saved

    def test_references(self):
        say("every constraint is judged at the smallest load, a reset pulse on the clear delay")
        self.assertEqual(constraints.load_index(("clk_high", "rise", 0, 1)), 0)
        self.assertEqual(constraints.load_index(("recovery", "rise", 0, 1)), 0)
        self.assertEqual(constraints.reference_figure(("reset_low", "fall", 1, 0)), "clear_delay")
        self.assertEqual(constraints.reference_figure(("clk_low", "fall", 1, 0)), "fall_delay")
        self.assertEqual(constraints.reference_figure(("recovery", "rise", 0, 1)), "rise_delay")


class TimingChecks(unittest.TestCase):
    GROUPS = """cell (csl_dffr_1) {
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (csl_pulse) { values ( "2.5, 3.3" ); }
        fall_constraint (csl_pulse) { values ( "2.5, 1.25" ); }
      }
    }
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (csl_constraint) { values ( "2.1, 2.6", "1.5, 1.9" ); }
        fall_constraint (csl_constraint) { values ( "1.6, 1.3", "0.8, 0.5" ); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (csl_constraint) { values ( "-0.2, -0.8", "0.3, -0.3" ); }
        fall_constraint (csl_constraint) { values ( "-0.8, -0.5", "-0.1, 0.1" ); }
      }
    }
    pin (RESET_B) {
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (csl_constraint) { values ( "1.8, 2.4", "1.2, 1.8" ); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (csl_constraint) { values ( "-0.07, -0.57", "0.6, 0.03" ); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (csl_pulse) { values ( "2.06, 1.21" ); }
      }
    }
  }
"""

    def write(self, text):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / "checks.lib"
        path.write_text(text)
        return path

    def test_checks(self):
        say("each timing check is the largest value of its table, whichever entry holds it")
        lines = verilog.checks(self.write(self.GROUPS))["csl_dffr_1"]
        self.assertIn("$setuphold(posedge CLK, posedge D, 2.6000, 0.3000);", lines)
        self.assertIn("$setuphold(posedge CLK, negedge D, 1.6000, 0.1000);", lines)
        self.assertIn("$recrem(posedge RESET_B, posedge CLK, 2.4000, 0.6000);", lines)
        self.assertIn("$width(posedge CLK, 3.3000);", lines)
        self.assertIn("$width(negedge CLK, 2.5000);", lines)
        self.assertIn("$width(negedge RESET_B, 2.0600);", lines)
        self.assertEqual(len(lines), 6)

    def test_unpaired(self):
        say("a setup with no hold, or a recovery with no removal, fails")
        no_hold = self.GROUPS.replace("timing_type : hold_rising", "timing_type : hold_falling")
        with self.assertRaisesRegex(verilog.VerilogError, "has no hold"):
            verilog.checks(self.write(no_hold))
        no_removal = self.GROUPS.replace("timing_type : removal_rising", "timing_type : removal_falling")
        with self.assertRaisesRegex(verilog.VerilogError, "has no removal"):
            verilog.checks(self.write(no_removal))

    def test_garbled(self):
        say("a constraint table with a garbled number or no values fails")
        with self.assertRaises(ValueError):
            verilog.checks(self.write(self.GROUPS.replace('"2.06, 1.21"', '"2.06, 1.2x"')))
        with self.assertRaisesRegex(verilog.VerilogError, "no values"):
            verilog.checks(self.write(self.GROUPS.replace('( "2.06, 1.21" )', "( )")))

    def test_rewrite(self):
        say("the checks go into the specify block once, and a second run replaces them")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / "csl_dffr_1.v"
        shutil.copy(ROOT / "verilog/csl_dffr_1.v", path)
        arcs = {("CLK", "Q"): (1.5, 2.3), ("RESET_B", "Q"): (1.6, 1.6)}
        verilog.rewrite(path, arcs, ["$width(posedge CLK, 3.3000);"])
        verilog.rewrite(path, arcs, ["$width(posedge CLK, 3.4000);"])
        text = path.read_text()
        self.assertEqual(text.count("$width("), 1)
        self.assertIn("\t\t$width(posedge CLK, 3.4000);\n\tendspecify", text)

    def test_flop_groups(self):
        say("each flip-flop's group has its own asynchronous arc, constraints and pulse widths, whatever the order")
        corner = corners.corners()["tt"]
        texts = {}
        for names in (("csl_dffr_1", "csl_dffs_1", "csl_edff_1"), ("csl_edff_1", "csl_dffs_1", "csl_dffr_1")):
            for name in names:
                cell = cells.describe(name)
                kind = cells.flop_async(cell)[1]
                points = {(i, j): {figure: 1e-9 for figure in decks.flop_figures(kind)} for i in range(5) for j in range(5)}
                tables = {(case[0], case[1]): {index: 1.0 + position for position, (index, _, _) in
                                               enumerate(constraints.grid(case))} for case in constraints.cases(cell)}
                figures = {"flop": points, "constraints": tables, "static": {"0": 8e-6}, "capacitance": {}, "arcs": {}}
                text = liberty.cell_group(cell, figures, corner, "x", ROOT / "lef")
                self.assertEqual(texts.setdefault(name, text), text)
        self.assertIn("timing_type : clear;", texts["csl_dffr_1"])
        self.assertIn("timing_type : preset;", texts["csl_dffs_1"])
        self.assertNotIn("recovery_rising", texts["csl_edff_1"])
        self.assertEqual(texts["csl_edff_1"].count("setup_rising"), 2)
        self.assertEqual(texts["csl_dffs_1"].count("min_pulse_width"), 2)

    def test_pulse_widths(self):
        say("a pulse width is the wider of its two Q edges at each slew, in either order")
        rise = {(0,): 2.5, (1,): 1.0}
        fall = {(0,): 1.5, (1,): 2.6}
        for tables in ({("clk_high", "rise"): rise, ("clk_high", "fall"): fall},
                       {("clk_high", "fall"): fall, ("clk_high", "rise"): rise}):
            self.assertEqual(liberty.pulse_widths(tables, "clk_high"), [[2.5, 2.6]])
        with self.assertRaisesRegex(ValueError, "no clk_low table"):
            liberty.pulse_widths({("clk_high", "rise"): rise}, "clk_low")


    def test_worst_enable_table(self):
        say("an enable's table is the larger of its Q low and Q high runs at each point, in either order")
        low = {(0, 0): 1.0, (0, 1): 2.0}
        high = {(0, 0): 1.5, (0, 1): 1.9}
        for tables in ({("enable_setup", "fall"): low, ("enable_setup_high", "fall"): high},
                       {("enable_setup_high", "fall"): high, ("enable_setup", "fall"): low}):
            self.assertEqual(liberty.worst_table(tables, ["enable_setup", "enable_setup_high"], "fall"),
                             {(0, 0): 1.5, (0, 1): 2.0})
        with self.assertRaisesRegex(ValueError, "no enable_setup_high table for the pin falling"):
            liberty.worst_table({("enable_setup", "fall"): low}, ["enable_setup", "enable_setup_high"], "fall")


class Kit(unittest.TestCase):
    def test_interpolate(self):
        say("bilinear value at a quarter and a half of the cell, by hand 12.5")
        rows = [[0.0, 10.0], [20.0, 30.0]]
        self.assertAlmostEqual(kit.interpolate([0.0, 1.0], [0.0, 2.0], rows, 0.25, 1.0), 0.25 * 20 + 0.5 * 10)
        self.assertAlmostEqual(kit.interpolate([0.0, 1.0], [0.0, 2.0], rows, 1.0, 0.0), 20.0)

    def test_outside(self):
        say("a point just past the index fails")
        with self.assertRaisesRegex(kit.KitError, "outside the index"):
            kit.interpolate([0.0, 1.0], [0.0, 2.0], [[0, 1], [2, 3]], 1.001, 1.0)

    def test_units(self):
        say("static power in pW and nW, and an unknown unit, which fails")
        text = 'leakage_power_unit : "1pW";\ncell (x) { cell_leakage_power : 63; }\n'
        self.assertAlmostEqual(kit.static_nw(text, "x"), 0.063)
        self.assertAlmostEqual(kit.static_nw(text.replace("pW", "nW"), "x"), 63)
        with self.assertRaisesRegex(kit.KitError, "no leakage_power_unit"):
            kit.static_nw(text.replace("pW", "kW"), "x")

    def test_kit_setup(self):
        say("the kit flip-flop's setup at its own grid point gives the table's value, and CLK has none")
        text = (kit.KIT_LIBS / kit.CORNERS["tt"]).read_text()
        body = kit.cell_text(text, "sg13g2_dfrbp_1")
        pin = kit.block(body, body.index("pin (D)"))
        group = kit.block(pin, pin.rfind("timing ()", 0, pin.index("timing_type : setup_rising")))
        first, second, rows = kit.indices(group, text, "rise_constraint")
        self.assertEqual(first, second)
        found = {name: ours for name, ours, _ in kit.flop_rows(text, text, csl="sg13g2_dfrbp_1", slew=first[1])}
        self.assertAlmostEqual(found["setup of D"][0], rows[1][1])
        with self.assertRaisesRegex(kit.KitError, "no setup_rising group on CLK"):
            kit.group_of(text, "sg13g2_dfrbp_1", "CLK", "setup_rising")

    def test_line_value(self):
        say("a one-index table a quarter of the way between its points, by hand 1.25, and a point past it")
        group = 'rise_constraint (pulse) { index_1 ("0.1, 0.5"); values ( "1.0, 2.0" ); }'
        self.assertAlmostEqual(kit.line_value(group, "", "rise_constraint", 0.2), 1.25)
        with self.assertRaisesRegex(kit.KitError, "outside the index"):
            kit.line_value(group, "", "rise_constraint", 0.51)
        with self.assertRaisesRegex(kit.KitError, "do not fit"):
            kit.line_value(group.replace('"1.0, 2.0"', '"1.0, 2.0, 3.0"'), "", "rise_constraint", 0.2)

    def test_kit_flop_rows(self):
        say("the kit flip-flop beside itself gives equal figures, and its CLK high pulse at an index point")
        text = (kit.KIT_LIBS / kit.CORNERS["tt"]).read_text()
        found = kit.flop_rows(text, text, csl="sg13g2_dfrbp_1", slew=0.51636)
        self.assertEqual(len(found), 7)
        for name, ours, theirs in found:
            self.assertEqual(ours, theirs, name)
        group = kit.group_of(text, "sg13g2_dfrbp_1", "CLK", "min_pulse_width")
        values = re.search(r"rise_constraint.*?values\s*\(\s*\\?\s*\"([^\"]*)\"", group, re.S).group(1)
        rows = {name: ours for name, ours, _ in found}
        self.assertAlmostEqual(rows["least CLK high and low"][0], float(values.split(",")[1]))

    def test_kit_inverter(self):
        say("the kit's inverter at its own grid point gives the table's value")
        text = (kit.KIT_LIBS / kit.CORNERS["tt"]).read_text()
        first, second, rows = kit.indices(kit.cell_text(text, "sg13g2_inv_1"), text, "cell_rise")
        self.assertAlmostEqual(kit.interpolate(first, second, rows, first[2], second[3]), rows[2][3])


def lib_prints(path):
    """Cell to the netlist fingerprint that a Liberty records"""
    text = Path(path).read_text()
    return dict(re.findall(r"cell \((\w+)\) \{\s*/\* netlist sha256 (\w+) \*/", text))


class Fingerprint(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        say("extracting every cell with signoff extract")
        cls.paths = run.extract(cells.LOGIC)

    def test_every_corner(self):
        for corner in CORNERS:
            prints = lib_prints(ROOT / f"lib/skelvo_csl_{corner}.lib")
            self.assertEqual(set(prints), set(cells.LOGIC), corner)
            for cell, recorded in prints.items():
                with self.subTest(corner=corner, cell=cell):
                    say(f"{corner} {cell}: Liberty fingerprint against the netlist of this run")
                    self.assertEqual(recorded, run.fingerprint(self.paths[cell]),
                                     f"lib/skelvo_csl_{corner}.lib was characterised on another {cell} netlist")

    def test_stale(self):
        say("a netlist with one capacitor changed no longer matches")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        text = self.paths["csl_inv_1"].read_text()
        match = re.search(r"^(C\w+ \S+ \S+ )(\S+)$", text, re.M)
        self.assertIsNotNone(match)
        stale = SCRATCH / "csl_inv_1_stale.spice"
        stale.write_text(text[:match.start(2)] + f"{float(match.group(2)) * 1.01:g}" + text[match.end(2):])
        recorded = lib_prints(ROOT / "lib/skelvo_csl_tt.lib")["csl_inv_1"]
        self.assertEqual(recorded, run.fingerprint(self.paths["csl_inv_1"]))
        self.assertNotEqual(recorded, run.fingerprint(stale))


class SecondOpinion(unittest.TestCase):
    """Figures of csl_inv_1 in the typical Liberty beside hand calculations"""

    @classmethod
    def setUpClass(cls):
        cls.text = (ROOT / "lib/skelvo_csl_tt.lib").read_text()
        start = cls.text.index("cell (csl_inv_1)")
        cls.cell = verilog.block(cls.text, start)
        cls.corner = corners.corners()["tt"]

    def value(self, name, i, j):
        match = re.search(rf"\b{name}\s*\(\w+\)\s*\{{\s*values\s*\((.*?)\);", self.cell, re.S)
        rows = re.findall(r'"([^"]*)"', match.group(1))
        return float(rows[i].split(",")[j])

    def test_rising_slew(self):
        say("rising slew into sixteen unit loads against C dV / I")
        swing = self.corner["voh"] - self.corner["vol"]
        load = decks.LOADS_FF[4] * 1e-15

        # The source's current charges the load and the output's own 6 fF
        hand = (load + 6e-15) * 0.6 * swing / self.corner["iunit"] * 1e9
        table = self.value("rise_transition", 0, 4)
        say(f"table {table:.3f} ns, hand {hand:.3f} ns")
        self.assertLess(abs(table - hand) / hand, 0.25)
        falling = self.value("fall_transition", 0, 4)
        self.assertLess(falling, table / 2, "the falling edge, pulled down by MN_IN, is the fast one")

    def test_rising_delay(self):
        say("rising delay into sixteen unit loads against C dV / 2I")
        swing = self.corner["voh"] - self.corner["vol"]
        load = decks.LOADS_FF[4] * 1e-15
        hand = (load + 6e-15) * 0.5 * swing / self.corner["iunit"] * 1e9
        table = self.value("cell_rise", 0, 4)
        say(f"table {table:.3f} ns, hand {hand:.3f} ns")
        self.assertLess(abs(table - hand) / hand, 0.25)

    def test_pin_capacitance(self):
        say("pin A against its gate area at 12 fF per square um")
        match = re.search(r"pin \(A\) \{.*?capacitance : ([0-9.e-]+);", self.cell, re.S)
        table = float(match.group(1)) * 1e3
        hand = 1.56 * 0.26 * 12.0
        say(f"Liberty {table:.2f} fF, gate area {hand:.2f} fF")
        self.assertLess(abs(table - hand) / hand, 0.25)

    def test_energy(self):
        say("a rise and a fall together draw no energy beyond the static power, so the tables give -C VDD^2")
        vdd = self.corner["vdd"]
        load = decks.LOADS_FF[2] * 1e-15
        total = (self.value("rise_power", 2, 2) + self.value("fall_power", 2, 2)) * 1e-12
        hand = -load * vdd ** 2
        say(f"table {total * 1e15:.2f} fJ, hand {hand * 1e15:.2f} fJ")
        self.assertLess(abs(total - hand) / abs(hand), 0.1)

    def test_static_power(self):
        say("static power against one unit current times VDD")
        match = re.search(r"cell_leakage_power : ([0-9.e+-]+);", self.cell)
        hand = self.corner["iunit"] * self.corner["vdd"] * 1e9
        self.assertLess(abs(float(match.group(1)) - hand) / hand, 0.05)


if __name__ == "__main__":
    unittest.main()
