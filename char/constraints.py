# Setup and hold of a flip-flop's D by bisection

from . import decks, run
from .decks import RAMP, instance, levels, preamble

# Constraint tables: CLK slew by D slew, two points each
SLEWS_NS = (decks.SLEWS_NS[1], decks.SLEWS_NS[3])

# The CLK edge under test has its half swing at EDGE_NS; a first CLK pulse
# at 10 ns loads Q = 1 where the case needs it
EDGE_NS = 30.0
STOP_NS = EDGE_NS + 10.0

# Bisection: the first bracket, the half width of a bracket seeded from a
# neighbour, and the width at which a search stops
FIRST = (-2.0, 4.0)
SEEDED_NS = 0.4
WIDTH_PS = 10.0
WIDTH_SHARE = 0.04
STEPS = 24

# Each case: (kind, D edge, Q before the edge, Q after it)
CASES = (("setup", "rise", 0, 1), ("setup", "fall", 1, 0), ("hold", "rise", 1, 0), ("hold", "fall", 0, 1))


class ConstraintError(Exception):
    pass


def case_deck(cell, corner, netlists, case, clk_slew, d_slew, value):
    """One run of a case with D's half swing value ns before (setup) or after (hold) CLK's"""
    kind, edge, before, after = case
    level = levels(corner)
    vol, voh = level["vol"], level["voh"]
    clk_ramp = clk_slew * RAMP
    d_ramp = d_slew * RAMP
    clk_start = EDGE_NS - clk_ramp / 2
    text = preamble(f"{cell['name']} {kind} of D {edge} at {corner['name']}", corner, netlists)
    text += decks.BIAS
    clock = [f"0 {vol}"]
    if before:
        clock += [f"10n {vol}", f"10.1n {voh}", f"20n {voh}", f"20.1n {vol}"]
    clock += [f"{clk_start:.6f}n {vol}", f"{clk_start + clk_ramp:.6f}n {voh}"]
    text += f"vclk clk 0 pwl({' '.join(clock)})\n"

    # D starts at Q's level, and a hold case first moves it to the value
    # that the edge loads; then D makes the edge under test
    moment = EDGE_NS - value if kind == "setup" else EDGE_NS + value
    start, end = (vol, voh) if edge == "rise" else (voh, vol)
    current = voh if before else vol
    data = [f"0 {vol}"] + ([f"4n {vol}", f"4.1n {voh}"] if before else [])
    if current != start:
        if kind != "hold":
            raise ConstraintError(f"case {case}: D does not start at Q's level")
        data += [f"25n {current}", f"25.1n {start}"]
    d_start = moment - d_ramp / 2
    data += [f"{d_start:.6f}n {start}", f"{d_start + d_ramp:.6f}n {end}"]
    text += f"vd d 0 pwl({' '.join(data)})\n"
    text += f"vreset_b reset_b 0 pwl(0 {vol} 2n {vol} 2.1n {voh})\n"
    text += instance(cell)
    text += f"cload q 0 {decks.LOADS_FF[0]}f\n"
    text += f"""
.control
set noaskquit
tran 5p {STOP_NS}n 0 20p
linearize v(q)
set wr_singlescale
wrdata q.txt v(q)
.endc
.end
"""
    return text


def judge(path, case, reference, corner, clk_slew):
    """Whether a run stored the value that the case loads, in time

    Q must start on the level before the edge, end on the level after it,
    and cross its half swing no later than the clock to Q table's value
    plus 10% after CLK's half swing.
    """
    kind, edge, before, after = case
    mid = levels(corner)["mid"]
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ConstraintError(f"{path}: unreadable '{line}'") from None
    if len(rows) < 100:
        raise ConstraintError(f"{path}: {len(rows)} samples")
    start = (EDGE_NS - clk_slew * RAMP / 2 - 0.05) * 1e-9
    window = [(moment, value) for moment, value in rows if moment >= start]
    if (window[0][1] > mid) != bool(before) or (window[-1][1] > mid) != bool(after):
        return False
    for moment, value in window:
        if (value > mid) == bool(after):
            return moment - EDGE_NS * 1e-9 <= 1.1 * reference
    return False


def bisect(evaluate, bracket=FIRST):
    """The least passing value of a case, with its count of runs

    The passing side is the larger value. A bracket whose upper end fails
    or whose lower end passes is widened outward, up to STEPS runs.
    """
    low, high = bracket
    runs = 0
    while not evaluate(high):
        runs += 1
        low, high = high, high + 2 * (high - low)
        if runs > STEPS:
            raise ConstraintError(f"no passing value up to {high:g} ns")
    runs += 1
    while evaluate(low):
        runs += 1
        low, high = low - 2 * (high - low), low
        if runs > STEPS:
            raise ConstraintError(f"no failing value down to {low:g} ns")
    runs += 1
    while high - low > max(WIDTH_PS * 1e-3, WIDTH_SHARE * abs(high)):
        middle = (low + high) / 2
        runs += 1
        if runs > STEPS + 20:
            raise ConstraintError("bisection did not close")
        if evaluate(middle):
            high = middle
        else:
            low = middle
    return high, runs


def table(cell, corner, netlists, case, references, folder):
    """One constraint table in ns at each (CLK slew, D slew) point, each bracket seeded from its neighbour

    references gives the clock to Q delay, in seconds, of the Q edge that the
    case makes at each CLK slew of the table.
    """
    values, seconds, count = {}, 0.0, 0
    seed = None
    for i, clk_slew in enumerate(SLEWS_NS):
        for j, d_slew in enumerate(SLEWS_NS):

            def evaluate(value, i=i, j=j, clk_slew=clk_slew, d_slew=d_slew):
                nonlocal seconds, count
                count += 1
                place = folder / f"{case[0]}_{case[1]}_{i}{j}_{count}"
                _, used = run.simulate(place, case_deck(cell, corner, netlists, case, clk_slew, d_slew, value))
                seconds += used
                return judge(place / "q.txt", case, references[i], corner, clk_slew)

            bracket = FIRST if seed is None else (seed - SEEDED_NS, seed + SEEDED_NS)
            values[(i, j)], _ = bisect(evaluate, bracket)
            seed = values[(i, j)]
    return values, seconds, count
