# Hold time comparison tests

import io
import re
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import hold_time
from hold_time import HoldError, LibertyError

CASES = ROOT / "tests/cases/hold_time"
STEP = 5e-12
STOP = 40e-9
VOL, VOH = 0.02, 0.58
LEVELS = {"mid": VOL + 0.5 * (VOH - VOL), "low": VOL + 0.2 * (VOH - VOL), "high": VOL + 0.8 * (VOH - VOL)}
RISE = [[-0.25, -0.85], [0.30, -0.30]]
FALL = [[-0.80, -0.50], [-0.17, 0.13]]


def say(text):
    print(f"hold_time: {text}", file=sys.stderr, flush=True)


def ramp(moment, edges, slew):
    """Level of a pin whose half swing crosses at each (time, sense), as straight ramps of a 20-80 % slew"""
    level = VOL
    width = slew / 0.6
    for when, sense in edges:
        share = min(1.0, max(0.0, (moment - when) / width + 0.5))
        start, stop = (VOL, VOH) if sense > 0 else (VOH, VOL)
        if moment >= when - width / 2:
            level = start + share * (stop - start)
    return level


def columns(edge, hold, delay, moves=True, q_start=None, clk_slew=0.8e-9, d_slew=0.3e-9):
    """Pins of one run: CLK's edge under test at 30 ns, D's hold after it, and Q moving delay after CLK

    moves=False leaves Q on its old level. q_start puts Q on a level of its
    own before the edge.
    """
    d_edges = [(4.5e-9, 1), (25.5e-9, -1), (30e-9 + hold, 1)] if edge == "rise" else [(25.5e-9, 1), (30e-9 + hold, -1)]
    before = hold_time.EDGES[edge][1]
    old = q_start if q_start is not None else (VOH if before else VOL)
    times, clock, data, output = [], [], [], []
    for index in range(round(STOP / STEP) + 1):
        moment = index * STEP
        times.append(moment)
        clock.append(ramp(moment, [(10.5e-9, 1), (20.5e-9, -1), (30e-9, 1)], clk_slew))
        data.append(ramp(moment, d_edges, d_slew))
        if moves and moment >= 30e-9 + delay:
            output.append(VOL if before else VOH)
        else:
            output.append(old)
    return {"time": times, "v(clk)": clock, "v(d)": data, "v(q)": output}


def found_at(rise, fall):
    """Bench figures of both edges: (CLK slew, D slew, hold) in ns"""
    return {edge: {"pass": {"clk_slew": clk * 1e-9, "d_slew": d * 1e-9, "gap": value * 1e-9}}
            for edge, (clk, d, value) in (("rise", rise), ("fall", fall))}


class Interpolation(unittest.TestCase):
    def setUp(self):
        self.tables, _ = hold_time.hold_tables(CASES / "two_edges.lib")

    def test_hand(self):
        # At CLK 0.6 ns and D 1.05 ns the weights are 1/3 and 2/3 of the
        # index span: (2/9)(-0.25) + (1/9)(0.30) + (4/9)(-0.85) + (2/9)(-0.30)
        # = -4.2 / 9 ns
        say("bilinear hold at CLK 0.6 ns, D 1.05 ns against the hand value")
        self.assertAlmostEqual(hold_time.interpolate(self.tables["rise"], 0.6, 1.05), -4.2 / 9, places=12)

    def test_index_points(self):
        say("the four index points give the table's own values")
        for i, clk in enumerate((0.15, 1.5)):
            for j, d in enumerate((0.15, 1.5)):
                self.assertAlmostEqual(hold_time.interpolate(self.tables["fall"], clk, d), FALL[i][j], places=12)

    def test_past_index(self):
        for clk, d in ((1.5001, 0.5), (0.1499, 0.5), (0.5, 1.5001), (0.5, 0.1499)):
            say(f"a point just past the index is refused: CLK {clk} ns, D {d} ns")
            with self.assertRaisesRegex(LibertyError, "outside the Liberty's index"):
                hold_time.interpolate(self.tables["rise"], clk, d)


class Bar(unittest.TestCase):
    def test_share(self):
        # 15 % of 0.80 ns is 0.12 ns, over the 50 ps floor
        say("a Liberty hold of -0.80 ns: 0.1199 ns either side agrees, 0.1201 ns misses")
        for sign in (1, -1):
            self.assertTrue(hold_time.agrees(-0.80 + sign * 0.1199, -0.80))
            self.assertFalse(hold_time.agrees(-0.80 + sign * 0.1201, -0.80))

    def test_floor(self):
        # 15 % of 0.25 ns is 37.5 ps, under the 50 ps floor
        say("a Liberty hold of -0.25 ns: 49.9 ps either side agrees, 50.1 ps misses")
        for sign in (1, -1):
            self.assertTrue(hold_time.agrees(-0.25 + sign * 0.0499, -0.25))
            self.assertFalse(hold_time.agrees(-0.25 + sign * 0.0501, -0.25))

    def test_factor_two(self):
        say("a bench hold twice or half the Liberty's misses")
        for liberty in (-0.25, -0.80, 0.30):
            self.assertFalse(hold_time.agrees(2 * liberty, liberty))
            self.assertFalse(hold_time.agrees(liberty / 2, liberty))


class Liberty(unittest.TestCase):
    def test_both_orders(self):
        for name in ("two_edges.lib", "fall_first.lib"):
            say(f"{name}: rise_constraint is D rising and fall_constraint D falling")
            tables, printed = hold_time.hold_tables(CASES / name)
            self.assertEqual(tables["rise"], ([0.15, 1.5], [0.15, 1.5], RISE))
            self.assertEqual(tables["fall"], ([0.15, 1.5], [0.15, 1.5], FALL))
            self.assertEqual(printed, "0" * 64)

    def test_committed(self):
        say("the typical Liberty gives both hold tables of csl_dffr_1")
        tables, printed = hold_time.hold_tables(ROOT / "lib/skelvo_csl_tt.lib")
        self.assertEqual(set(tables), {"rise", "fall"})
        self.assertEqual(len(printed), 64)

    def test_refused(self):
        cases = {"missing.lib": "cannot read", "garbled_number.lib": "unreadable number",
                 "unclosed.lib": "is not closed", "no_hold.lib": "0 hold_rising groups",
                 "no_fall.lib": "0 groups fall_constraint", "short_row.lib": "not 2 by 2",
                 "swapped_template.lib": "not CLK slew by D slew", "ps_unit.lib": "not 1ns",
                 "no_netlist.lib": "no netlist sha256"}
        for name, message in cases.items():
            say(f"{name} fails: {message}")
            with self.assertRaisesRegex(LibertyError, message):
                hold_time.hold_tables(CASES / name)


class Compare(unittest.TestCase):
    def test_edges_kept_apart(self):
        # At the index's first point the Liberty gives -0.25 ns for D rising
        # and -0.80 ns for D falling
        for name in ("two_edges.lib", "fall_first.lib"):
            tables, _ = hold_time.hold_tables(CASES / name)
            say(f"{name}: bench holds on their own edges agree")
            rows = hold_time.compare(found_at((0.15, 0.15, -0.26), (0.15, 0.15, -0.79)), tables)
            self.assertEqual([(row["edge"], row["agrees"]) for row in rows], [("rise", True), ("fall", True)])
            self.assertAlmostEqual(rows[0]["liberty"], -0.25)
            self.assertAlmostEqual(rows[1]["liberty"], -0.80)
            say(f"{name}: the same holds on swapped edges miss")
            rows = hold_time.compare(found_at((0.15, 0.15, -0.79), (0.15, 0.15, -0.26)), tables)
            self.assertEqual([row["agrees"] for row in rows], [False, False])

    def test_outside_index(self):
        say("a bench slew past the index is refused, not compared")
        tables, _ = hold_time.hold_tables(CASES / "two_edges.lib")
        with self.assertRaises(LibertyError):
            hold_time.compare(found_at((1.6, 0.15, -0.26), (0.15, 0.15, -0.79)), tables)


class Judge(unittest.TestCase):
    def test_slews(self):
        say("CLK and D times and 20-80 % slews of straight ramps")
        for edge in hold_time.EDGES:
            figures = hold_time.measure(columns(edge, -0.3e-9, 2e-9), edge, LEVELS)
            self.assertAlmostEqual(figures["clk_time"], 30e-9, delta=1e-13)
            self.assertAlmostEqual(figures["gap"], -0.3e-9, delta=1e-13)
            self.assertAlmostEqual(figures["clk_slew"], 0.8e-9, delta=1e-13)
            self.assertAlmostEqual(figures["d_slew"], 0.3e-9, delta=1e-13)

    def test_late_share(self):
        reference = 2e-9
        for edge in hold_time.EDGES:
            for delay, verdict in ((1.0 * reference, True), (1.1 * reference - 10e-12, True),
                                   (1.1 * reference + 10e-12, False)):
                say(f"D {edge}: Q {delay * 1e9:.3f} ns after CLK with clock to Q 2 ns: {verdict}")
                trace = columns(edge, -0.3e-9, delay)
                self.assertEqual(hold_time.passes(trace, edge, LEVELS, reference, 30e-9, 0.8e-9), verdict)

    def test_levels(self):
        for edge in hold_time.EDGES:
            say(f"D {edge}: Q that keeps its old level fails")
            self.assertFalse(hold_time.passes(columns(edge, -0.3e-9, 2e-9, moves=False), edge, LEVELS,
                                              2e-9, 30e-9, 0.8e-9))
            say(f"D {edge}: Q that starts on the new level fails")
            start = VOL if hold_time.EDGES[edge][1] else VOH
            self.assertFalse(hold_time.passes(columns(edge, -0.3e-9, 2e-9, q_start=start), edge, LEVELS,
                                              2e-9, 30e-9, 0.8e-9))

    def test_wrong_edges(self):
        say("D with the edges of the other case is refused")
        with self.assertRaisesRegex(HoldError, "made the edges"):
            hold_time.measure(columns("fall", -0.3e-9, 2e-9), "rise", LEVELS)


class Bisect(unittest.TestCase):
    def test_closes(self):
        for least in (-0.8, -0.25, 0.3, 2.5, -2.7):
            say(f"a boundary at {least} ns is closed to {hold_time.WIDTH_NS * 1e3:g} ps")
            high, low = hold_time.bisect(lambda value: value >= least)
            self.assertGreaterEqual(high, least)
            self.assertLess(low, least)
            self.assertLessEqual(high - low, hold_time.WIDTH_NS)

    def test_no_boundary(self):
        say("a case that always passes or never passes fails the search")
        with self.assertRaisesRegex(HoldError, "no failing hold"):
            hold_time.bisect(lambda value: True)
        with self.assertRaisesRegex(HoldError, "no passing hold"):
            hold_time.bisect(lambda value: False)

    def test_steps(self):
        say("a search that needs more runs than its steps fails")
        calls = []
        with self.assertRaisesRegex(HoldError, "did not close"):
            hold_time.bisect(lambda value: calls.append(value) or value >= 0.1, steps=5)
        self.assertEqual(len(calls), 5)


class Logs(unittest.TestCase):
    def test_bias(self):
        say("bias_ok = 1 reads")
        hold_time.read_bias((CASES / "log_bias_ok.txt").read_text(), "log_bias_ok.txt")
        cases = {"log_bias_missing.txt": "0 bias_ok lines", "log_bias_twice.txt": "2 bias_ok lines",
                 "log_bias_zero.txt": "not at its true operating point", "log_bias_garbled.txt": "unreadable bias_ok"}
        for name, message in cases.items():
            say(f"{name} fails: {message}")
            with self.assertRaisesRegex(HoldError, message):
                hold_time.read_bias((CASES / name).read_text(), name)

    def test_traces(self):
        log = (CASES / "log_bias_ok.txt").read_text()
        cases = {"garbled_trace.txt": "unreadable row", "no_q.txt": "no column v(q)",
                 "empty.txt": "empty trace", "missing.txt": "no trace"}
        for name, message in cases.items():
            say(f"{name} fails: {message}")
            with self.assertRaisesRegex(HoldError, re.escape(message)):
                hold_time.read_run(log, "log_bias_ok.txt", CASES / name)


class Deck(unittest.TestCase):
    def test_params(self):
        say("the bench takes the run's params, with its title line first")
        corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "iunit": 8e-6}
        netlists = {name: Path(f"/none/{name}.spice") for name in hold_time.NETLISTS}
        values = {"d_rise": 0, "hold": "-0.250000n", "clk_lag": "0.580000n", "d_lag": "0.810000n"}
        text = hold_time.deck_text(hold_time.DECK.read_text(), corner, netlists, values)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("* Hold time of csl_dffr_1"))
        for name, value in values.items():
            self.assertEqual(lines.count(f".param {name} = {value}"), 1)
        self.assertIn(".include /none/csl_dffr_1.spice", lines)

    def test_missing_param(self):
        say("a deck without the hold param is refused")
        template = hold_time.DECK.read_text().replace(".param hold = 6n\n", "")
        with self.assertRaisesRegex(HoldError, "0 lines '.param hold"):
            hold_time.deck_text(template, {}, {}, {"hold": "0n"})


class Main(unittest.TestCase):
    def run_main(self, *arguments):
        with redirect_stdout(io.StringIO()) as printed:
            status = hold_time.main(list(arguments))
        return status, printed.getvalue()

    def test_refusals(self):
        for name in ("missing.lib", "garbled_number.lib", "no_hold.lib"):
            say(f"{name}: the script stops with status 2 before any run")
            status, printed = self.run_main("--lib", str(CASES / name), "--out", "build/holdtime/test")
            self.assertEqual(status, 2)
            self.assertIn("hold_time: error:", printed)

    def test_other_netlist(self):
        say("a Liberty characterised on another netlist stops the script")
        status, printed = self.run_main("--lib", str(CASES / "two_edges.lib"), "--netlists",
                                        str(CASES / "netlists"), "--out", "build/holdtime/test")
        self.assertEqual(status, 2)
        self.assertIn("is not the netlist", printed)

    def test_listed_row(self):
        say("the pending list is read by key; an empty or missing list fails")
        folder = ROOT / "build/holdtime/test"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "pending"
        path.write_text("# open items\nplan:liberty:hold_time  a miss\nplan:other  another\n")
        self.assertTrue(hold_time.listed_row(path, "plan:liberty:hold_time"))
        self.assertFalse(hold_time.listed_row(path, "plan:liberty:hold"))
        path.write_text("# open items\n\n")
        with self.assertRaisesRegex(HoldError, "no rows"):
            hold_time.listed_row(path, "plan:liberty:hold_time")
        with self.assertRaises(OSError):
            hold_time.listed_row(folder / "absent", "plan:liberty:hold_time")


if __name__ == "__main__":
    unittest.main()
