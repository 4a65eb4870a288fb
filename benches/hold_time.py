# Hold time of csl_dffr_1 in the bench against the Liberty

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from char import corners, run
from ripple import RippleError, read_trace

DECK = ROOT / "benches/hold_time.sp"
CELL = "csl_dffr_1"
NETLISTS = ("csl_bias", "csl_inv_1", "csl_dffr_1")
COLUMNS = ("time", "v(clk)", "v(d)", "v(q)")

# Edge cases: D's edge after CLK, the deck's d_rise, Q before and after the edge
EDGES = {"rise": (1, 1, 0), "fall": (0, 0, 1)}

# The deck's timing: CLK's edge under test at EDGE, D's move to the level
# that the edge loads at MOVE. D's edge in the run that gives clock to Q
# and the two stages' delays is FAR after CLK's.
EDGE_NS = 30.0
MOVE_NS = 25.0
FAR_NS = 6.0

# Every CLK and D edge that a run must show at its pins
CLK_EDGES = (1, -1, 1)
D_EDGES = {"rise": (1, -1, 1), "fall": (1, -1)}

# Pass criterion, as the characteriser's: Q on its old level from the start
# of CLK's equivalent straight ramp, on the new one at the end, and across
# its half swing no later than clock to Q plus 10 %
RAMP = 1 / 0.6
EARLY_NS = 0.05
LATE_SHARE = 1.1

# Bisection on the hold in ns: the first bracket, the width that closes
# it, the runs allowed, and the span that the deck's timing allows
FIRST = (-2.0, 2.0)
WIDTH_NS = 0.010
STEPS = 24
LOWEST_NS = MOVE_NS + 2.0 - EDGE_NS
HIGHEST_NS = FAR_NS

# Agreement bar against the Liberty
BAR_NS = 0.050
BAR_SHARE = 0.15


class HoldError(Exception):
    pass


class LibertyError(HoldError):
    pass


def say(text):
    print(f"hold_time: {text}", flush=True)


# Liberty reading

class Group:
    def __init__(self, kind, name):
        self.kind = kind
        self.name = name
        self.statements = []
        self.children = []

    def attribute(self, name):
        """The value of a simple attribute, or None"""
        found = []
        for statement in self.statements:
            match = re.fullmatch(rf"{name}\s*:\s*(.*)", statement, re.S)
            if match:
                found.append(match.group(1).strip().strip('"'))
        if len(found) > 1:
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} {name} attributes")
        return found[0] if found else None

    def complex(self, name):
        """The quoted strings of a complex attribute, or None"""
        found = [statement for statement in self.statements if re.match(rf"{name}\s*\(", statement)]
        if len(found) > 1:
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} {name} attributes")
        if not found:
            return None
        if not re.fullmatch(rf'{name}\s*\(\s*"[^"]*"(\s*,\s*"[^"]*")*\s*\)', found[0], re.S):
            raise LibertyError(f"{self.kind} ({self.name}): unreadable {name}")
        return re.findall(r'"([^"]*)"', found[0])

    def only(self, kind, name=None, what=None):
        found = [child for child in self.children if child.kind == kind and (name is None or child.name == name)]
        if len(found) != 1:
            label = what or (f"{kind} ({name})" if name else kind)
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {label}")
        return found[0]


def parse(text):
    """The group tree of a Liberty text"""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    root = Group("file", "")
    stack = [root]
    start = 0
    for match in re.finditer(r'"[^"\n]*"|[{};]', text):
        mark = match.group()
        if mark.startswith('"'):
            continue
        piece = " ".join(text[start:match.start()].split())
        start = match.end()
        if mark == ";":
            if not piece:
                raise LibertyError("empty statement")
            stack[-1].statements.append(piece)
        elif mark == "{":
            head = re.fullmatch(r"(\w+)\s*\(\s*\"?([^()\"]*?)\"?\s*\)", piece)
            if not head:
                raise LibertyError(f"unreadable group head '{piece[:60]}'")
            group = Group(head.group(1), head.group(2))
            stack[-1].children.append(group)
            stack.append(group)
        else:
            if piece:
                raise LibertyError(f"'{piece[:60]}' has no ';'")
            if len(stack) == 1:
                raise LibertyError("a '}' closes no group")
            stack.pop()
    if len(stack) != 1:
        raise LibertyError(f"group {stack[-1].kind} ({stack[-1].name}) is not closed")
    if text[start:].strip():
        raise LibertyError(f"'{text[start:].strip()[:60]}' after the last group")
    return root


def numbers(text, where):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: unreadable number in '{text}'") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: a value that is not finite in '{text}'")
    return values


def read_table(group, templates, where):
    """(CLK slew index, D slew index, rows by CLK slew) of one constraint table, in ns"""
    template = templates.get(group.name)
    if template is None:
        raise LibertyError(f"{where}: no lu_table_template ({group.name})")
    if template.attribute("variable_1") != "related_pin_transition" or \
            template.attribute("variable_2") != "constrained_pin_transition":
        raise LibertyError(f"{where}: template {group.name} is not CLK slew by D slew")
    indices = []
    for name in ("index_1", "index_2"):
        strings = template.complex(name)
        if strings is None or len(strings) != 1:
            raise LibertyError(f"{where}: template {group.name} has no single {name}")
        index = numbers(strings[0], f"{where}: {name}")
        if len(index) < 2 or any(second <= first for first, second in zip(index, index[1:])):
            raise LibertyError(f"{where}: {name} of {group.name} is not rising")
        indices.append(index)
    rows = group.complex("values")
    if rows is None:
        raise LibertyError(f"{where}: no values")
    values = [numbers(row, f"{where}: values") for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise LibertyError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")
    return indices[0], indices[1], values


def timing_group(path, cell, pin, timing_type):
    """A pin's one timing group of a type against CLK, the library's templates, and the file's text"""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    library = parse(text).only("library", what="library")
    if library.attribute("time_unit") != "1ns":
        raise LibertyError(f"{path}: time_unit is {library.attribute('time_unit')}, not 1ns")
    templates = {group.name: group for group in library.children if group.kind == "lu_table_template"}
    found = [group for group in library.only("cell", cell).only("pin", pin).children
             if group.kind == "timing" and group.attribute("timing_type") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"{path}: {len(found)} {timing_type} groups on {cell} pin {pin}")
    if found[0].attribute("related_pin") != "CLK":
        raise LibertyError(f"{path}: the {timing_type} group of {cell} pin {pin} is not related to CLK")
    return found[0], templates, text


def hold_tables(path):
    """The hold_rising tables of the flip-flop's D by D edge, and its netlist's SHA-256"""
    hold, templates, text = timing_group(path, CELL, "D", "hold_rising")
    tables = {}
    for edge in EDGES:
        group = hold.only(f"{edge}_constraint")
        tables[edge] = read_table(group, templates, f"{path}: {CELL} D hold {edge}_constraint")
    found = re.findall(rf"cell\s*\(\s*\"?{CELL}\"?\s*\)\s*\{{\s*/\*\s*netlist sha256 ([0-9a-f]{{64}})\s*\*/", text)
    if len(found) != 1:
        raise LibertyError(f"{path}: no netlist sha256 at the head of cell ({CELL})")
    return tables, found[0]


def segment(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{name} {value:.4g} ns is outside the Liberty's index, {index[0]:g} to {index[-1]:g} ns")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position
    raise LibertyError(f"{name} {value:.4g} ns is not in the index")


def interpolate(table, clk_slew, d_slew):
    """Bilinear value of a constraint table at a CLK and a D slew in ns"""
    clk_index, d_index, values = table
    i = segment(clk_index, clk_slew, "CLK slew")
    j = segment(d_index, d_slew, "D slew")
    x = (clk_slew - clk_index[i]) / (clk_index[i + 1] - clk_index[i])
    y = (d_slew - d_index[j]) / (d_index[j + 1] - d_index[j])
    return (values[i][j] * (1 - x) * (1 - y) + values[i + 1][j] * x * (1 - y)
            + values[i][j + 1] * (1 - x) * y + values[i + 1][j + 1] * x * y)


def bar(liberty):
    return max(BAR_NS, BAR_SHARE * abs(liberty))


def agrees(bench, liberty):
    return abs(bench - liberty) <= bar(liberty)


# Trace measures

def crossings(times, values, threshold):
    """Every crossing of a threshold, as (time, 1 rising or -1 falling)"""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before < 0) != (after < 0):
            moment = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
            found.append((moment, 1 if after >= 0 else -1))
    return found


def last_edge(times, values, levels, senses, pin):
    """Half-swing time and 20-80 % slew of a pin's last edge, its edges checked against senses"""
    edges = crossings(times, values, levels["mid"])
    if tuple(sense for _, sense in edges) != tuple(senses):
        shown = " ".join("rise" if sense > 0 else "fall" for _, sense in edges) or "none"
        raise HoldError(f"{pin} made the edges {shown} at its half swing, "
                        f"not {' '.join('rise' if sense > 0 else 'fall' for sense in senses)}")
    moment, sense = edges[-1]
    marks = []
    for name in ("low", "high"):
        near = [when for when, way in crossings(times, values, levels[name]) if way == sense]
        if not near:
            raise HoldError(f"{pin} never crosses its {name} level on its last edge")
        marks.append(min(near, key=lambda when: abs(when - moment)))
    return moment, abs(marks[1] - marks[0])


def measure(columns, edge, levels):
    """CLK and D times and slews at the pins, in seconds"""
    times = columns["time"]
    clk_time, clk_slew = last_edge(times, columns["v(clk)"], levels, CLK_EDGES, "CLK")
    d_time, d_slew = last_edge(times, columns["v(d)"], levels, D_EDGES[edge], "D")
    return {"clk_time": clk_time, "clk_slew": clk_slew, "d_time": d_time, "d_slew": d_slew,
            "gap": d_time - clk_time}


def clock_to_q(columns, edge, levels, clk_time, clk_slew):
    """Q's half-swing crossing after CLK's, or None when Q misses its old or new level"""
    _, before, after = EDGES[edge]
    mid = levels["mid"]
    start = clk_time - clk_slew * RAMP / 2 - EARLY_NS * 1e-9
    window = [(moment, value) for moment, value in zip(columns["time"], columns["v(q)"]) if moment >= start]
    if len(window) < 2:
        raise HoldError("the trace ends before CLK's edge")
    if (window[0][1] > mid) != bool(before) or (window[-1][1] > mid) != bool(after):
        return None
    for (first, earlier), (second, later) in zip(window, window[1:]):
        if (later > mid) == bool(after):
            moment = first + (mid - earlier) / (later - earlier) * (second - first)
            return moment - clk_time
    return None


def passes(columns, edge, levels, reference, clk_time, clk_slew):
    delay = clock_to_q(columns, edge, levels, clk_time, clk_slew)
    return delay is not None and delay <= LATE_SHARE * reference


# Runs

def read_bias(output, where):
    found = re.findall(r"^bias_ok = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise HoldError(f"{where}: {len(found)} bias_ok lines")
    try:
        value = float(found[0])
    except ValueError:
        raise HoldError(f"{where}: unreadable bias_ok '{found[0]}'") from None
    if value != 1:
        raise HoldError(f"{where}: bias_ok is {found[0]}, so the bias is not at its true operating point")


def read_run(output, log, trace):
    """The pin traces of a run whose log shows a true bias"""
    read_bias(output, log)
    try:
        columns = read_trace(trace, COLUMNS)
    except RippleError as error:
        raise HoldError(str(error)) from None
    if len(columns["time"]) < 100:
        raise HoldError(f"{trace}: {len(columns['time'])} samples")
    return columns


def title_and_body(template, values, deck=DECK, error=HoldError):
    """A deck's title line, and its other lines with each '.param NAME = ...' set to its value"""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise error(f"{deck}: no title line")
    body = lines[1:]
    for name, value in values.items():
        hits = [number for number, line in enumerate(body) if re.fullmatch(rf"\.param {name} = \S+", line)]
        if len(hits) != 1:
            raise error(f"{deck}: {len(hits)} lines '.param {name} = ...'")
        body[hits[0]] = f".param {name} = {value}"
    return lines[0], body


def deck_text(template, corner, netlists, values):
    """The bench with the corner's models, the netlists and the run's params"""
    title, body = title_and_body(template, values)
    includes = "".join(f".include {netlists[name]}\n" for name in NETLISTS)
    return title + "\n" + corners.header(corner) + includes + "\n".join(body) + "\n"


class Bench:
    def __init__(self, corner, netlists, folder):
        self.corner = corner
        self.netlists = netlists
        self.folder = Path(folder)
        self.template = DECK.read_text()
        swing = corner["voh"] - corner["vol"]
        self.levels = {"mid": corner["vol"] + 0.5 * swing, "low": corner["vol"] + 0.2 * swing,
                       "high": corner["vol"] + 0.8 * swing}
        self.seconds = 0.0
        self.runs = 0
        self.lock = threading.Lock()

    def simulate(self, edge, hold_ns, lags, name):
        """One run: its pin figures and its trace"""
        values = {"d_rise": EDGES[edge][0], "hold": f"{hold_ns:.6f}n",
                  "clk_lag": f"{lags[0]:.6f}n", "d_lag": f"{lags[1]:.6f}n"}
        place = self.folder / name
        try:
            output, used = run.simulate(place, deck_text(self.template, self.corner, self.netlists, values))
        except run.RunError as error:
            raise HoldError(str(error)) from None
        with self.lock:
            self.seconds += used
            self.runs += 1
        columns = read_run(output, place / "deck.log", place / "hold_time.txt")
        try:
            figures = measure(columns, edge, self.levels)
        except HoldError as error:
            raise HoldError(f"{place}: {error}") from None
        return figures, columns

    def far(self, edge):
        """Clock to Q and the stages' delays with D's edge FAR ns after CLK's"""
        figures, columns = self.simulate(edge, FAR_NS, (0.0, 0.0), f"{edge}_far")
        delay = clock_to_q(columns, edge, self.levels, figures["clk_time"], figures["clk_slew"])
        if delay is None:
            _, before, after = EDGES[edge]
            raise HoldError(f"D {edge}: with D {FAR_NS:g} ns after CLK, Q did not go from {before} to {after}")
        clk_lag = figures["clk_time"] * 1e9 - EDGE_NS
        d_lag = figures["d_time"] * 1e9 - EDGE_NS - FAR_NS
        return delay, (clk_lag, d_lag)

    def hold(self, edge):
        """The least passing hold of one D edge, with what it was found on"""
        reference, lags = self.far(edge)
        say(f"D {edge}: clock to Q {reference * 1e9:.4f} ns with D far from the edge, "
            f"stages {lags[0]:.4f} ns (CLK) and {lags[1]:.4f} ns (D)")
        trials = {}

        def evaluate(hold_ns):
            figures, columns = self.simulate(edge, hold_ns, lags, f"{edge}_{len(trials) + 1:02d}")
            verdict = passes(columns, edge, self.levels, reference, figures["clk_time"], figures["clk_slew"])
            trials[hold_ns] = (verdict, figures)
            say(f"D {edge}: hold {hold_ns:+.4f} ns asked, {figures['gap'] * 1e9:+.4f} ns at the pins, "
                f"{'pass' if verdict else 'fail'}")
            return verdict

        high, low = bisect(evaluate)
        return {"reference": reference, "lags": lags, "asked": high, "pass": trials[high][1],
                "fail": trials[low][1], "runs": len(trials)}


def bisect(evaluate, bracket=FIRST, width=WIDTH_NS, steps=STEPS, lowest=LOWEST_NS, highest=HIGHEST_NS):
    """Least passing and greatest failing value, the larger side passing

    A bracket whose upper end fails or whose lower end passes is moved
    outward by its width, up to lowest and highest. More than steps runs
    fail the search.
    """
    low, high = bracket
    count = 0

    def check(value):
        nonlocal count
        count += 1
        if count > steps:
            raise HoldError(f"the bisection did not close to {width * 1e3:g} ps in {steps} runs")
        return evaluate(value)

    while not check(high):
        if high >= highest:
            raise HoldError(f"no passing hold up to {highest:g} ns")
        low, high = high, min(highest, high + (high - low))
    while check(low):
        if low <= lowest:
            raise HoldError(f"no failing hold down to {lowest:g} ns")
        low, high = max(lowest, low - (high - low)), low
    while high - low > width:
        middle = (low + high) / 2
        if check(middle):
            high = middle
        else:
            low = middle
    return high, low


def compare(found, tables):
    """Rows of edge, slews, Liberty and bench hold in ns, and whether each agrees"""
    rows = []
    for edge in EDGES:
        figures = found[edge]["pass"]
        clk_slew, d_slew = figures["clk_slew"] * 1e9, figures["d_slew"] * 1e9
        liberty = interpolate(tables[edge], clk_slew, d_slew)
        bench = figures["gap"] * 1e9
        rows.append({"edge": edge, "clk_slew": clk_slew, "d_slew": d_slew, "liberty": liberty, "bench": bench,
                     "bar": bar(liberty), "agrees": agrees(bench, liberty)})
    return rows


PENDING_ROW = "plan:liberty:hold_time"


def listed_row(path, key):
    """Whether the pending list holds a row of this key"""
    keys = [line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not keys:
        raise HoldError(f"{path}: no rows")
    return key in keys


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold of csl_dffr_1's D in a bench against the Liberty")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lib", help="Liberty file (default lib/skelvo_csl_CORNER.lib)")
    parser.add_argument("--netlists", default="build/holdtime/extracted")
    parser.add_argument("--out", default="build/holdtime/runs")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(argv)
    begin = time.time()
    try:
        # Read the Liberty and the netlists before any run
        lib = ROOT / (options.lib or f"lib/skelvo_csl_{options.corner}.lib")
        tables, printed = hold_tables(lib)
        for edge in EDGES:
            clk_index, d_index, values = tables[edge]
            say(f"{lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib}: hold of D {edge}, "
                f"CLK slew {clk_index} by D slew {d_index} ns: {values}")
        known = corners.corners()
        if options.corner not in known:
            raise HoldError(f"no corner {options.corner}")
        netlists = {name: ROOT / options.netlists / f"{name}.spice" for name in NETLISTS}
        for name, path in netlists.items():
            if not path.is_file():
                raise HoldError(f"{path}: no netlist; run signoff extract first (make holdtime)")
        if run.fingerprint(netlists[CELL]) != printed:
            raise HoldError(f"{netlists[CELL]} is not the netlist that {lib.name} was characterised on")

        # Bisect both D edges, one worker each
        bench = Bench(known[options.corner], netlists, ROOT / options.out)
        with ThreadPoolExecutor(max_workers=options.workers) as pool:
            futures = {edge: pool.submit(bench.hold, edge) for edge in EDGES}
            found = {edge: future.result() for edge, future in futures.items()}
        rows = compare(found, tables)
    except (HoldError, corners.CornerError, run.RunError, OSError) as error:
        print(f"hold_time: error: {error}", flush=True)
        return 2

    print(f"{'D edge':<7} {'CLK slew':>9} {'D slew':>8} {'clock to Q':>11} {'Liberty':>9} {'bench':>9} "
          f"{'bench fails':>12} {'bar':>7}  verdict")
    for row in rows:
        edge = row["edge"]
        print(f"{edge:<7} {row['clk_slew']:9.4f} {row['d_slew']:8.4f} {found[edge]['reference'] * 1e9:11.4f} "
              f"{row['liberty']:9.4f} {row['bench']:9.4f} {found[edge]['fail']['gap'] * 1e9:12.4f} "
              f"{row['bar']:7.4f}  {'agrees' if row['agrees'] else 'MISS'}")
    print("(ns; slews 20-80 % of the CSL swing at the pins, holds from CLK's half swing to D's, "
          "bench fails: the greatest failing hold)")
    say(f"{bench.runs} ngspice runs, {bench.seconds / 60:.2f} core-minutes, "
        f"{(time.time() - begin) / 60:.2f} minutes of wall time")
    missed = [row["edge"] for row in rows if not row["agrees"]]
    try:
        listed = listed_row(ROOT / options.pending, PENDING_ROW)
    except (HoldError, OSError) as error:
        print(f"hold_time: error: {error}", flush=True)
        return 2
    if missed:
        say(f"MISS: the bench's hold of D {' and '.join(missed)} is outside the bar of the Liberty's")
        if listed:
            say(f"a listed miss: {PENDING_ROW} stands in {options.pending}")
            return 0
        return 1
    say("both D edges agree with the Liberty")
    if listed:
        say(f"{PENDING_ROW} still stands in {options.pending}, though nothing misses: remove it")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
