# Constraints of a flip-flop by bisection

from . import decks, run
from .decks import RAMP, instance, levels, preamble

# Constraint tables: two points of each slew
SLEWS_NS = (decks.SLEWS_NS[1], decks.SLEWS_NS[3])

# The edge under test has its half swing at EDGE_NS. Before it, RESET_B
# rises at 1 ns, D can rise at 1.5 ns, and a CLK pulse from 3 to 8.5 ns
# loads Q = 1 where a case needs it.
RESET_NS = 1.0
DATA_NS = 1.5
LOAD_NS = (3.0, 8.5)
EDGE_NS = 15.0
STOP_NS = EDGE_NS + 9.0
QUICK_NS = 0.1

# Bisection: the first brackets, the half width of a bracket seeded from a
# neighbour, and the width at which a search stops
FIRST = (-2.0, 4.0)
FIRST_PULSE = (0.0, 4.0)
SEEDED_NS = 0.4
WIDTH_PS = 2.0
WIDTH_SHARE = 0.05
STEPS = 24

# Each case: (kind, edge, Q before the edge under test, Q after it). The
# edge is that of the constrained pin for setup, hold, recovery and
# removal, and that of Q for a pulse width. The RESET_B pulse is run with
# CLK low and with CLK high, where the master's D & M legs can restore M.
CASES = (("setup", "rise", 0, 1), ("setup", "fall", 1, 0), ("hold", "rise", 1, 0), ("hold", "fall", 0, 1),
         ("recovery", "rise", 0, 1), ("removal", "rise", 0, 0),
         ("clk_high", "rise", 0, 1), ("clk_high", "fall", 1, 0),
         ("clk_low", "rise", 0, 1), ("clk_low", "fall", 1, 0),
         ("reset_low", "fall", 1, 0), ("reset_low", "clock_high", 1, 0))
PULSES = ("clk_high", "clk_low", "reset_low")


class ConstraintError(Exception):
    pass


def is_pulse(case):
    return case[0] in PULSES


def load_index(case):
    """Every constraint is taken with Q at the smallest load of the tables

    A Liberty pulse width has no load index. At the largest load a CLK high
    pulse needs about twice as long.
    """
    return 0


def reference_figure(case):
    """The flip-flop table whose delay bounds the case's Q edge"""
    if case[0] == "reset_low":
        return "clear_delay"
    return "rise_delay" if case[3] else "fall_delay"


def points(start, events):
    """PWL pairs from a start level and (half-swing time, level, ramp) events

    Two ramps that overlap, as in a pulse shorter than its ramp, meet where
    the straight ramps cross, so the pulse peaks short of the far level.
    """
    pairs = [(0.0, start)]
    level = start
    for moment, target, ramp in events:
        begin, end = moment - ramp / 2, moment + ramp / 2
        if begin < pairs[-1][0] + 1e-6:
            last_time, last_level = pairs.pop()
            previous_time, previous_level = pairs[-1]
            slope_in = (last_level - previous_level) / (last_time - previous_time)
            slope_out = (target - level) / ramp
            if slope_in == 0 or slope_out == 0 or (slope_in > 0) == (slope_out > 0):
                raise ConstraintError(f"edges at {previous_time:g} and {moment:g} ns overlap")
            meet = (level - last_level + slope_in * last_time - slope_out * begin) / (slope_in - slope_out)
            peak = last_level + slope_in * (meet - last_time)
            if meet <= previous_time + 1e-6:
                # The second edge undoes the first before it starts: no pulse
                if previous_level != target:
                    raise ConstraintError(f"edges at {previous_time:g} and {moment:g} ns cancel unevenly")
                level = target
                continue
            pairs.append((meet, peak))
            pairs.append((end, target))
        else:
            pairs.append((begin, level))
            pairs.append((end, target))
        level = target
    for (first, _), (second, _) in zip(pairs, pairs[1:]):
        if second <= first:
            raise ConstraintError(f"PWL time {second:g} ns does not follow {first:g} ns")
    if pairs[-1][0] >= STOP_NS:
        raise ConstraintError(f"an edge at {pairs[-1][0]:g} ns lies past the run's end")
    return pairs


def source(name, node, pairs):
    return f"{name} {node} 0 pwl({' '.join(f'{moment:.6f}n {level:.6g}' for moment, level in pairs)})\n"


def stimuli(case, clk_slew, pin_slew, value, vol, voh):
    """CLK, D and RESET_B events of one run

    Setup and hold move D value ns before or after CLK's rising half swing,
    recovery and removal move RESET_B's rising half swing so, and a pulse
    width is value ns between the half swings of its two edges.
    """
    kind, edge, before, after = case
    clk_ramp, pin_ramp = clk_slew * RAMP, pin_slew * RAMP
    load = [(LOAD_NS[0], voh, QUICK_NS), (LOAD_NS[1], vol, QUICK_NS)] if before else []
    clk = load + [(EDGE_NS, voh, clk_ramp)]
    data = [(DATA_NS, voh, QUICK_NS)] if before else []
    reset = [(RESET_NS, voh, QUICK_NS)]

    if kind in ("setup", "hold"):
        rising = edge == "rise"
        if kind == "hold":
            # D first takes the level that the edge loads, then leaves it
            loaded = vol if rising else voh
            if (voh if before else vol) != loaded:
                data.append((EDGE_NS - 5.0, loaded, QUICK_NS))
            data.append((EDGE_NS + value, voh if rising else vol, pin_ramp))
        else:
            if bool(before) == rising:
                raise ConstraintError(f"case {case}: D does not start at Q's level")
            data.append((EDGE_NS - value, voh if rising else vol, pin_ramp))
    elif kind in ("recovery", "removal"):
        data = [(DATA_NS, voh, QUICK_NS)]
        moment = EDGE_NS - value if kind == "recovery" else EDGE_NS + value
        reset = [(moment, voh, pin_ramp)]
    elif kind == "clk_high":
        # Q = 1 goes to 0 with D low, Q = 0 to 1 with D high
        if before:
            data.append((LOAD_NS[1] + 2.0, vol, QUICK_NS))
        else:
            data = [(DATA_NS, voh, QUICK_NS)]
        clk = load + [(EDGE_NS, voh, clk_ramp), (EDGE_NS + value, vol, clk_ramp)]
    elif kind == "clk_low":
        # CLK rises at LOAD_NS[0], D then moves while the master is shut,
        # and CLK falls value ns before the edge
        clk = [(LOAD_NS[0], voh, QUICK_NS), (EDGE_NS - value, vol, clk_ramp), (EDGE_NS, voh, clk_ramp)]
        data.append((LOAD_NS[1], vol if before else voh, QUICK_NS))
        if EDGE_NS - value - clk_ramp / 2 <= LOAD_NS[1] + QUICK_NS:
            raise ConstraintError(f"a CLK low pulse of {value:g} ns starts before D has moved")
    elif kind == "reset_low":
        # D stays high, so the master drives M back to 1 once RESET_B rises
        clk = load if edge == "fall" else load[:1]
        reset += [(EDGE_NS, vol, pin_ramp), (EDGE_NS + value, voh, pin_ramp)]
    else:
        raise ConstraintError(f"unknown case {case}")
    return {"clk": points(vol, clk), "d": points(vol, data), "reset_b": points(vol, reset)}


def case_deck(cell, corner, netlists, case, clk_slew, pin_slew, value):
    """One run of a case at a value in ns"""
    level = levels(corner)
    waves = stimuli(case, clk_slew, pin_slew, value, level["vol"], level["voh"])
    text = preamble(f"{cell['name']} {case[0]} {case[1]} at {corner['name']}", corner, netlists)
    text += decks.BIAS
    text += source("vclk", "clk", waves["clk"])
    text += source("vd", "d", waves["d"])
    text += source("vreset_b", "reset_b", waves["reset_b"])
    text += instance(cell)
    text += f"cload q 0 {decks.LOADS_FF[load_index(case)]}f\n"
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


def read_trace(path):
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
    return rows


def judge(path, case, reference, corner, slew):
    """Whether a run kept Q right, and in time

    The window opens as the edge under test (CLK rising, or RESET_B falling
    for its pulse) starts its ramp of the given slew. Q must start on its
    old level and end on the level that the case expects. Where Q changes,
    it must cross its half swing no later than the reference delay plus
    10% after that edge's half swing; where it must not (removal), it must
    stay on the near side of its half swing throughout.
    """
    kind, edge, before, after = case
    mid = levels(corner)["mid"]
    rows = read_trace(path)
    start = (EDGE_NS - slew * RAMP / 2 - 0.05) * 1e-9
    window = [(moment, value) for moment, value in rows if moment >= start]
    if not window:
        raise ConstraintError(f"{path}: the trace ends before {start:g} s")
    if (window[0][1] > mid) != bool(before) or (window[-1][1] > mid) != bool(after):
        return False
    if before == after:
        return all((value > mid) == bool(after) for _, value in window)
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


def grid(case):
    """Table points of a case: (CLK slew, pin slew) pairs, or the pin slew alone for a pulse"""
    if is_pulse(case):
        return [((i,), SLEWS_NS[i], SLEWS_NS[i]) for i in range(len(SLEWS_NS))]
    return [((i, j), SLEWS_NS[i], SLEWS_NS[j]) for i in range(len(SLEWS_NS)) for j in range(len(SLEWS_NS))]


def table(cell, corner, netlists, case, references, folder):
    """One constraint table in ns at each point, each bracket seeded from its neighbour

    references gives the delay in seconds that bounds the case's Q edge at
    each slew of the edge under test: clock to Q at the case's load, or the
    clear delay for the RESET_B pulse.
    """
    values, seconds, count = {}, 0.0, 0
    seed = None
    for index, clk_slew, pin_slew in grid(case):
        edge_slew = pin_slew if case[0] == "reset_low" else clk_slew
        reference = references[index[0]]

        def evaluate(value, index=index, clk_slew=clk_slew, pin_slew=pin_slew, edge_slew=edge_slew,
                     reference=reference):
            nonlocal seconds, count
            count += 1
            place = folder / f"{case[0]}_{case[1]}_{''.join(map(str, index))}_{count}"
            _, used = run.simulate(place, case_deck(cell, corner, netlists, case, clk_slew, pin_slew, value))
            seconds += used
            return judge(place / "q.txt", case, reference, corner, edge_slew)

        first = FIRST_PULSE if is_pulse(case) else FIRST
        bracket = first if seed is None else (seed - SEEDED_NS, seed + SEEDED_NS)
        values[index], _ = bisect(evaluate, bracket)
        seed = values[index]
    return values, seconds, count
