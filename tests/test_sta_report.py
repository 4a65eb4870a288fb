# OpenSTA table and script tests

import io
import os
import re
import shutil
import subprocess
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import sta_report  # noqa: E402
from sta_report import StaReportError  # noqa: E402

CASES = ROOT / "tests/cases/sta_report"
GOOD = CASES / "good"
SCRATCH = ROOT / "build/tests/sta_report"


def say(text):
    print(f"sta report: {text}", file=sys.stderr, flush=True)


def counter_log(corner="ss_cold"):
    return (GOOD / f"counter_{corner}.log").read_text()


def with_result(text, corner, kind, value):
    """The log with one result line's slack or period set to value"""
    pattern = rf"^sta: result {corner} {kind} \S+"
    changed, count = re.subn(pattern, f"sta: result {corner} {kind} {value}", text, flags=re.MULTILINE)
    assert count == 1, f"no {kind} line at {corner} in the case"
    return changed


def copy_case(name, change=None):
    """A copy of the good logs in the scratch folder, with one log changed"""
    folder = SCRATCH / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(GOOD, folder)
    if change:
        log_name, edit = change
        path = folder / log_name
        if edit is None:
            path.unlink()
        else:
            path.write_text(edit(path.read_text()))
    return folder


def run_main(arguments):
    output = io.StringIO()
    with redirect_stdout(output):
        status = sta_report.main(arguments)
    return status, output.getvalue()


class ReadLog(unittest.TestCase):
    def test_good(self):
        say("every check and the least period of the counter at ss_cold")
        result = sta_report.read_log(counter_log(), "csl_counter", "ss_cold")
        self.assertEqual(result["setup"], (4.044, "count0/Q", "count3/D"))
        self.assertEqual(result["hold"], (3.688, "count2/Q", "Q[2]"))
        self.assertEqual(result["period"], 15.956)
        self.assertEqual(result["constraints"]["output_load"], 0.00419)
        for kind in ("recovery", "removal", "pulse_width"):
            self.assertNotIn(kind, result)

    def test_new_arcs(self):
        say("recovery, removal and pulse width lines are read when the Liberty has them")
        text = counter_log()
        text = text.replace("sta: result ss_cold recovery none", "sta: result ss_cold recovery 19.996 RESET_B count2/RESET_B")
        text = text.replace("sta: result ss_cold removal none", "sta: result ss_cold removal -1.388 RESET_B count0/RESET_B")
        text = text.replace("sta: result ss_cold pulse_width none", "sta: result ss_cold pulse_width 7.976 count0/CLK high")
        result = sta_report.read_log(text, "csl_counter", "ss_cold")
        self.assertEqual(result["recovery"], (19.996, "RESET_B", "count2/RESET_B"))
        self.assertEqual(result["removal"], (-1.388, "RESET_B", "count0/RESET_B"))
        self.assertEqual(result["pulse_width"], (7.976, "count0/CLK", "high"))

    def test_garbled_or_missing(self):
        text = counter_log()
        cases = {
            "a missing hold line": text.replace("sta: result ss_cold hold 3.688 count2/Q Q[2]\n", ""),
            "a twice printed setup line": text.replace("sta: result ss_cold setup", "sta: result ss_cold setup 1.000 a b\n"
                                                       "sta: result ss_cold setup", 1),
            "a slack without three decimals": text.replace("setup 4.044", "setup 4.04"),
            "a slack that is not a number": text.replace("setup 4.044", "setup nan"),
            "no hold check": text.replace("hold 3.688 count2/Q Q[2]", "hold none"),
            "a missing period line": re.sub(r"^sta: result ss_cold period .*\n", "", text, flags=re.MULTILINE),
            "a run that stopped early": text.replace("sta: done csl_counter ss_cold\n", ""),
            "another corner's log": text.replace("sta: design csl_counter at ss_cold", "sta: design csl_counter at tt"),
            "an unparsed line": text.replace("sta: arcs 9 of 9 present", "sta: arcs 9 of 9 present\nsta: something else"),
            "an unlinked cell": text.replace("27 on Liberty cells", "26 on Liberty cells"),
            "an unlinked line": text.replace("sta: arcs", "sta: unlinked c1_inv csl_inv_2\nsta: arcs"),
            "a black box": "Warning 198: csl_counter.v line 35, module csl_inv_2 not found. Creating black box for c1_inv.\n" + text,
            "a warning about another pin": "Warning 201: csl_counter.v line 36, instance x0_and port B not found.\n" + text,
            "a VBP warning too few": text.replace("Warning 201", "Note 201", 1),
            "a missing arc": text.replace("sta: arcs 9 of 9 present", "sta: missing arc csl_dffr_1 CLK to D (hold, 2 edges)\n"
                                          "sta: arcs 8 of 9 present"),
            "an error": text + "Error: sta_counter.tcl, 40 boom\n",
            "no clock period": text.replace("sta: constraint period 20.000 ns\n", ""),
            "a twice printed constraint": text.replace("sta: constraint input_slew", "sta: constraint period 10.000 ns\n"
                                                       "sta: constraint input_slew"),
            "an empty log": "",
        }
        for name, case in cases.items():
            say(f"a log with {name} fails")
            with self.assertRaises(StaReportError):
                sta_report.read_log(case, "csl_counter", "ss_cold")


class Picks(unittest.TestCase):
    def counter(self, setups, holds, periods):
        return {corner: {"setup": (setup, "a", "b"), "hold": (hold, "c", "d"), "period": period}
                for corner, setup, hold, period in zip(("tt", "ss_cold"), setups, holds, periods)}

    def test_worst_and_least(self):
        for setups, holds, periods, expected in (
                ((1.0, 2.0), (0.5, 0.4), (19.0, 18.0), ("tt", "ss_cold", "tt")),
                ((2.0, 1.0), (0.4, 0.5), (18.0, 19.0), ("ss_cold", "tt", "ss_cold"))):
            say(f"setups {setups}, holds {holds} and periods {periods} pick {expected}")
            picked = sta_report.summary(self.counter(setups, holds, periods))
            self.assertEqual((picked["setup"], picked["hold"], picked["period"]), expected)

    def test_hold_limit(self):
        register = {"setup": (1.0, "a", "b"), "hold": (0.5, "c", "d"), "period": 5.0}
        say("a hold slack of 0 ps passes and one of -1 ps fails")
        self.assertEqual(sta_report.failures(self.counter((1.0, 1.0), (0.0, 0.2), (5, 5)), register), [])
        self.assertEqual(len(sta_report.failures(self.counter((1.0, 1.0), (0.2, -0.001), (5, 5)), register)), 1)
        say("a negative hold slack of the register fails too")
        register["hold"] = (-0.001, "c", "d")
        self.assertEqual(len(sta_report.failures(self.counter((1.0, 1.0), (0.2, 0.2), (5, 5)), register)), 1)

    def test_other_slacks(self):
        register = {"setup": (1.0, "a", "b"), "hold": (0.5, "c", "d"), "period": 5.0}
        for kind in ("setup", "recovery", "removal", "pulse_width"):
            say(f"a {kind} slack of 0 ps passes and one of -1 ps fails")
            counter = self.counter((1.0, 1.0), (0.2, 0.2), (5, 5))
            counter["tt"][kind] = (0.0, "e", "f")
            self.assertEqual(sta_report.failures(counter, register), [])
            counter["ss_cold"][kind] = (-0.001, "e", "f")
            self.assertEqual(len(sta_report.failures(counter, register)), 1)

    def test_pending_keys(self):
        say("the pending list is read by key, and an empty one fails")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = SCRATCH / "pending"
        path.write_text("# open items\nplan:block:sta_routed  a miss\n")
        self.assertEqual(sta_report.pending_keys(path), ["plan:block:sta_routed"])
        path.write_text("# open items\n")
        with self.assertRaises(StaReportError):
            sta_report.pending_keys(path)

    def test_ratio_limit(self):
        for least, within in ((5.75, True), (5.755, False), (4.25, True), (4.245, False)):
            say(f"{least} ns against a bench of 5.00 ns is {'within' if within else 'outside'} 15%")
            ratio, found = sta_report.compare(least, 5.0)
            self.assertAlmostEqual(ratio, least / 5.0)
            self.assertEqual(found, within)

    def test_bench_not_positive(self):
        say("a bench period of 0 ns is refused")
        with self.assertRaises(StaReportError):
            sta_report.compare(4.0, 0.0)


class BenchPeriod(unittest.TestCase):
    def test_read(self):
        say("the csl_buf_1 row of ss_cold from the table of benches/period.py")
        text = (CASES / "period.log").read_text()
        self.assertEqual(sta_report.read_bench_period(text), 4.69)

    def test_missing_or_garbled(self):
        text = (CASES / "period.log").read_text()
        for name, case in (("no ss_cold row", text.replace("| ss_cold | csl_buf_1 |", "| ss | csl_buf_1 |")),
                           ("a failed search", text.replace("| ss_cold | csl_buf_1 | 4.69 |",
                                                            "| ss_cold | csl_buf_1 | fails at 15 |")),
                           ("two rows", text + "| ss_cold | csl_buf_1 | 4.88 |\n"),
                           ("an empty log", "")):
            say(f"a period log with {name} fails")
            with self.assertRaises(StaReportError):
                sta_report.read_bench_period(case)


class Main(unittest.TestCase):
    def test_pass(self):
        say("the good logs pass, and the counter's miss of 15% is printed without failing")
        status, output = run_main(["--logs", str(GOOD), "--period-log", str(CASES / "period.log")])
        self.assertEqual(status, 0, output)
        self.assertIn("| ss_cold | 4.19 | 4.044 | 3.688 | 15.956 | count0/Q to count3/D | count2/Q to Q[2] |", output)
        self.assertRegex(output, r"sta_report: register_buf least period \S+ ns at ss_cold is within 15%")
        self.assertIn("sta_report: MISS csl_counter least period 15.956 ns at ss_cold is not within 15%", output)
        self.assertTrue(output.endswith("sta_report: STA PASS\n"))

    def test_negative_hold(self):
        say("a negative hold slack at one corner fails the run")
        folder = copy_case("negative_hold", ("counter_ff_hot.log",
                                             lambda text: with_result(text, "ff_hot", "hold", "-0.001")))
        status, output = run_main(["--logs", str(folder), "--period-log", str(CASES / "period.log")])
        self.assertEqual(status, 1, output)
        self.assertIn("sta_report: FAIL counter at ff_hot: hold slack -0.001 ns", output)

    def test_register_miss(self):
        say("a register period outside 15% of the bench's is printed as a miss and does not fail")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        period_log = SCRATCH / "period_miss.log"
        period_log.write_text((CASES / "period.log").read_text().replace("| ss_cold | csl_buf_1 | 4.69 |",
                                                                         "| ss_cold | csl_buf_1 | 4.25 |"))
        status, output = run_main(["--logs", str(GOOD), "--period-log", str(period_log)])
        self.assertEqual(status, 0, output)
        self.assertRegex(output, r"sta_report: MISS register_buf least period \S+ ns at ss_cold is not within 15%")

    def test_negative_removal(self):
        say("a negative removal slack fails")
        folder = copy_case("negative_removal", ("counter_tt.log", lambda text: text.replace(
            "sta: result tt removal none", "sta: result tt removal -1.200 RESET_B count0/RESET_B")))
        status, output = run_main(["--logs", str(folder), "--period-log", str(CASES / "period.log")])
        self.assertEqual(status, 1, output)
        self.assertIn("sta_report: FAIL counter at tt: removal slack -1.200 ns", output)

    def test_period_row(self):
        say("a period miss passes only with its row listed, and the row must go once nothing misses")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        empty = SCRATCH / "pending_other"
        empty.write_text("plan:other  another item\n")
        status, output = run_main(["--logs", str(GOOD), "--period-log", str(CASES / "period.log"),
                                   "--pending", str(empty)])
        self.assertEqual(status, 1, output)
        self.assertIn("has no row plan:block:sta_routed", output)
        folder = copy_case("both_within", ("counter_ss_cold.log", lambda text: text.replace(
            "sta: result ss_cold period 15.956", "sta: result ss_cold period 5.100")))
        status, output = run_main(["--logs", str(folder), "--period-log", str(CASES / "period.log")])
        self.assertEqual(status, 1, output)
        self.assertIn("plan:block:sta_routed still stands", output)

    def test_missing_corner(self):
        for log_name in ("counter_ff_cold.log", "register_ss_cold.log"):
            say(f"a run without {log_name} fails")
            folder = copy_case("missing", (log_name, None))
            status, output = run_main(["--logs", str(folder), "--period-log", str(CASES / "period.log")])
            self.assertEqual(status, 1, output)
            self.assertIn("sta_report: error: no log", output)

    def test_missing_constraint(self):
        say("a counter log without its output load fails")
        folder = copy_case("no_load", ("counter_ss.log", lambda text: re.sub(
            r"^sta: constraint output_load .*\n", "", text, flags=re.MULTILINE)))
        status, output = run_main(["--logs", str(folder), "--period-log", str(CASES / "period.log")])
        self.assertEqual(status, 1, output)
        self.assertIn("no constraint line of output_load", output)

    def test_missing_period_log(self):
        say("a period log that is not there fails")
        status, output = run_main(["--logs", str(GOOD), "--period-log", str(SCRATCH / "absent.log")])
        self.assertEqual(status, 1, output)


class Scripts(unittest.TestCase):
    """The OpenSTA scripts on the register netlist, with a copy of the ss_cold Liberty"""

    @classmethod
    def setUpClass(cls):
        if shutil.which("sta") is None:
            raise AssertionError("OpenSTA (sta) is not on PATH, so the scripts cannot be tested")
        cls.liberty = (ROOT / "lib/skelvo_csl_ss_cold.lib").read_text()

    def run_script(self, name, liberty):
        folder = SCRATCH / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "skelvo_csl_ss_cold.lib").write_text(liberty)
        environment = dict(os.environ, STA_CORNER="ss_cold", STA_LIB_DIR=str(folder))
        completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "block/sta_register.tcl"], cwd=ROOT,
                                   env=environment, capture_output=True, text=True, timeout=120)
        return completed.returncode, completed.stdout + completed.stderr

    def test_pass(self):
        say("the register netlist times on the Liberty as it is")
        status, output = self.run_script("as_is", self.liberty)
        self.assertEqual(status, 0, output)
        result = sta_report.read_log(output, "register_buf", "ss_cold")
        self.assertGreater(result["period"], 0)

    def test_missing_arc(self):
        say("a Liberty without csl_dffr_1's hold arc stops the script")
        status, output = self.run_script("no_hold", without_group(self.liberty, "timing_type : hold_rising;"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("sta: missing arc csl_dffr_1 CLK to D (hold, 2 edges)", output)

    def test_missing_cell(self):
        say("a Liberty without csl_inv_1 stops the script at the link")
        status, output = self.run_script("no_cell", self.liberty.replace("cell (csl_inv_1)", "cell (csl_inv_9)"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("not understood", output)

    def test_missing_pin(self):
        say("a Liberty whose csl_inv_1 input is not named A stops the script at the link")
        start = self.liberty.index("cell (csl_inv_1)")
        end = self.liberty.index("cell (csl_inv_2)")
        renamed = self.liberty[:start] + re.sub(r"\bA\b", "IN", self.liberty[start:end]) + self.liberty[end:]
        status, output = self.run_script("no_pin", renamed)
        self.assertNotEqual(status, 0, output)
        self.assertIn("instance data_inverter port A not found", output)

    def test_new_arcs(self):
        say("pulse widths on CLK and recovery and removal on RESET_B keep the script working")
        status, output = self.run_script("new_arcs", with_reset_checks(self.liberty))
        self.assertEqual(status, 0, output)
        result = sta_report.read_log(output, "register_buf", "ss_cold")
        self.assertIn("pulse_width", result)


def without_group(text, marker):
    """The Liberty text without the timing group that holds marker"""
    opening = text.rindex("timing () {", 0, text.index(marker)) + len("timing () ")
    depth = 0
    for index in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:text.rindex("\n", 0, opening) + 1] + text[text.index("\n", index) + 1:]
    raise AssertionError(f"unbalanced group at {marker}")


def with_reset_checks(text):
    """The Liberty text with pulse width groups on CLK and RESET_B and recovery and removal groups
    on RESET_B, of made-up values; a Liberty that has them already is kept"""
    if "recovery_rising" in text and "min_pulse_width" in text:
        return text
    template = "  lu_table_template (csl_constraint) {"
    pulse = '  lu_table_template (csl_pulse) {\n    variable_1 : constrained_pin_transition;\n    index_1 ("0.15, 1.5");\n  }\n'
    text = text.replace(template, pulse + template, 1)

    def group(related, kind, tables):
        body = "".join(f"""        {name} ({table}) {{
          values ( {values} );
        }}
""" for name, table, values in tables)
        return f"""      timing () {{
        related_pin : "{related}";
        timing_type : {kind};
{body}      }}
"""

    flop = text.index("cell (csl_dffr_1)")
    clock = text.index("clock : true;\n", flop) + len("clock : true;\n")
    text = text[:clock] + group("CLK", "min_pulse_width", [("rise_constraint", "csl_pulse", '"1.9, 2.0"'),
                                                          ("fall_constraint", "csl_pulse", '"2.1, 2.2"')]) + text[clock:]
    reset = text.index("pin (RESET_B) {", flop)
    end = text.index("\n", text.index("fall_capacitance", reset)) + 1
    checks = group("CLK", "recovery_rising", [("rise_constraint", "csl_constraint", '"1.1, 1.3", "1.0, 1.2"')])
    checks += group("CLK", "removal_rising", [("rise_constraint", "csl_constraint", '"0.4, 0.6", "0.3, 0.5"')])
    checks += group("RESET_B", "min_pulse_width", [("fall_constraint", "csl_pulse", '"1.5, 1.6"')])
    return text[:end] + checks + text[end:]


if __name__ == "__main__":
    unittest.main()
