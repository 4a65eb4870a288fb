# Constraints of a flip-flop by bisection

from . import decks, run
from .cells import flop_async
from .decks import RAMP, instance, levels, preamble

# Constraint tables: two points of each slew
SLEWS_NS = (decks.SLEWS_NS[1], decks.SLEWS_NS[3])

# The edge under test has its half swing at EDGE_NS. Before it, RESET_B
# rises at 1 ns, D can rise at 1.2 ns, and a CLK pulse from 4.5 to 9 ns
# loads Q where a case needs it, more than a setup time after D.
RESET_NS = 1.0
DATA_NS = 1.2
LOAD_NS = (4.5, 9.0)
EDGE_NS = 15.0
STOP_NS = EDGE_NS + 9.0
QUICK_NS = 0.1

# Removal runs twice, with CLK low until the tested edge and with a CLK
# pulse (LOAD_NS) while the asynchronous pin is active. Released early, the
# pin leaves the master's M to resolve late, on a side that the clock's
# history decides, so Q can stay cleared in one run and not in the other.
# A release passes only when, in both runs, M also stays within
# MASTER_SHARE of the swing from its cleared level, under the 20 % at which
# the library's slew measure starts an edge.
MASTER_SHARE = 0.2

# Bisection: the first brackets, the half width of a bracket seeded from a
# neighbour, and the width at which a search stops
FIRST = (-2.0, 4.0)
FIRST_PULSE = (0.0, 4.0)
SEEDED_NS = 0.4
WIDTH_PS = 2.0
WIDTH_SHARE = 0.05
STEPS = 24
RETRY_STEP_PS = 19

# Each case: (kind, edge, Q before the edge under test, Q after it). The
# edge is that of the constrained pin for setup, hold, recovery and
# removal, and that of Q for a pulse width. The pulse of the asynchronous
# pin is run with CLK low and with CLK high, where the master's D & M legs
# can restore M. An enable's cases keep Q or load a D of the other level,
# once with Q low and D high, and once (the _high kinds) with Q high and D
# low; the Liberty takes the larger of the two at each point, as it takes
# the wider of a pulse's two Q edges.
CLOCK_CASES = (("clk_high", "rise", 0, 1), ("clk_high", "fall", 1, 0),
               ("clk_low", "rise", 0, 1), ("clk_low", "fall", 1, 0))
DATA_CASES = (("setup", "rise", 0, 1), ("setup", "fall", 1, 0), ("hold", "rise", 1, 0), ("hold", "fall", 0, 1))
ENABLE_CASES = (("enable_setup", "rise", 0, 1), ("enable_setup", "fall", 0, 0),
                ("enable_hold", "rise", 0, 0), ("enable_hold", "fall", 0, 1),
                ("enable_setup_high", "rise", 1, 0), ("enable_setup_high", "fall", 1, 1),
                ("enable_hold_high", "rise", 1, 1), ("enable_hold_high", "fall", 1, 0))
CLEAR_CASES = (("recovery", "rise", 0, 1), ("removal", "rise", 0, 0),
               ("reset_low", "fall", 1, 0), ("reset_low", "clock_high", 1, 0))
PRESET_CASES = (("recovery", "rise", 1, 0), ("removal", "rise", 1, 1),
                ("set_low", "rise", 0, 1), ("set_low", "clock_high", 0, 1))
PULSES = ("clk_high", "clk_low", "reset_low", "set_low")


def cases(cell):
    """Every constraint case of a flip-flop"""
    _, kind = flop_async(cell)
    found = list(DATA_CASES)
    if "enable" in cell["ff"]:
        found += ENABLE_CASES
    asynchronous = {"clear": CLEAR_CASES, "preset": PRESET_CASES}.get(kind, ())
    return tuple(found + list(asynchronous[:2]) + list(CLOCK_CASES) + list(asynchronous[2:]))


class ConstraintError(Exception):
    pass


def is_pulse(case):
    return case[0] in PULSES


def variants(case):
    """Runs of a case, each False or True for a CLK pulse during the asynchronous pin's active phase"""
    return (False, True) if case[0] == "removal" else (False,)


def probes(case):
    """Nodes that a case's run writes: Q, and the master's M for removal"""
    return ("v(q)", "v(xdut.m)") if case[0] == "removal" else ("v(q)",)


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
    if case[0] == "set_low":
        return "preset_delay"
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
    if len(pairs) == 1:
        return f"{name} {node} 0 {pairs[0][1]:.6g}\n"
    return f"{name} {node} 0 pwl({' '.join(f'{moment:.6f}n {level:.6g}' for moment, level in pairs)})\n"


def stimuli(case, clk_slew, pin_slew, value, vol, voh, kind="clear", enable=None, pulsed=False):
    """CLK, D, asynchronous pin and enable events of one run, by node

    Setup and hold move D (or the enable) value ns before or after CLK's
    rising half swing, recovery and removal move the asynchronous pin's
    rising half swing so, and a pulse width is value ns between the half
    swings of its two edges. The asynchronous pin, RESET_B by default
    (clear) or SET_B (preset), is active until 1 ns and gives Q its first
    level. Without one, or where Q must start at the other level, a CLK
    pulse at LOAD_NS loads it. pulsed gives a removal run the same CLK
    pulse while the pin is still active.
    """
    name, edge, before, after = case
    if pulsed not in variants(case):
        raise ConstraintError(f"case {case} has no run with a CLK pulse")
    clk_ramp, pin_ramp = clk_slew * RAMP, pin_slew * RAMP
    initial = {"clear": 0, "preset": 1, None: None}[kind]
    loads = initial is None or bool(before) != bool(initial)
    load = [(LOAD_NS[0], voh, QUICK_NS), (LOAD_NS[1], vol, QUICK_NS)] if loads else []
    clk = load + [(EDGE_NS, voh, clk_ramp)]
    data = [(DATA_NS, voh, QUICK_NS)] if before else []
    held = [(RESET_NS, voh, QUICK_NS)]
    gate = []
    other = vol if before else voh

    if name in ("setup", "hold"):
        rising = edge == "rise"
        if name == "hold":
            # D first takes the level that the edge loads, then leaves it
            loaded = vol if rising else voh
            if (voh if before else vol) != loaded:
                data.append((EDGE_NS - 5.0, loaded, QUICK_NS))
            data.append((EDGE_NS + value, voh if rising else vol, pin_ramp))
        else:
            if bool(before) == rising:
                raise ConstraintError(f"case {case}: D does not start at Q's level")
            data.append((EDGE_NS - value, voh if rising else vol, pin_ramp))
    elif name in ("enable_setup", "enable_hold", "enable_setup_high", "enable_hold_high"):
        # Q is loaded low (high), D then goes high (low), and the enable
        # decides whether the edge takes it. D and an enable that starts low
        # move while the loading CLK pulse is high and the master is shut,
        # so that the master has settled on the muxed level long before the
        # enable's edge under test, as in a block where D changed cycles ago
        if not enable:
            raise ConstraintError(f"case {case}: the cell has no enable")
        high = name.endswith("_high")
        if bool(before) != high:
            raise ConstraintError(f"case {case}: Q does not start at the level that the case loads")
        data = [(DATA_NS, voh, QUICK_NS), (LOAD_NS[0] + 1.5, vol, QUICK_NS)] if high \
            else [(LOAD_NS[0] + 1.5, voh, QUICK_NS)]
        setup = name.startswith("enable_setup")
        if edge == "rise":
            gate = [(LOAD_NS[0] + 1.0, vol, QUICK_NS)]
            gate.append((EDGE_NS - value if setup else EDGE_NS + value, voh, pin_ramp))
        else:
            gate = [(EDGE_NS - value if setup else EDGE_NS + value, vol, pin_ramp)]
    elif name in ("recovery", "removal"):
        # D is the level that the inactive pin lets the edge load
        data = [] if kind == "preset" else [(DATA_NS, voh, QUICK_NS)]
        moment = EDGE_NS - value if name == "recovery" else EDGE_NS + value
        held = [(moment, voh, pin_ramp)]
        if pulsed:
            clk = [(LOAD_NS[0], voh, QUICK_NS), (LOAD_NS[1], vol, QUICK_NS), (EDGE_NS, voh, clk_ramp)]
    elif name == "clk_high":
        # Q goes to the other level at the edge, and CLK falls value ns later
        if loads:
            data.append((LOAD_NS[1] + 2.0, other, QUICK_NS))
        else:
            data = [(DATA_NS, voh, QUICK_NS)] if other == voh else []
        clk = load + [(EDGE_NS, voh, clk_ramp), (EDGE_NS + value, vol, clk_ramp)]
    elif name == "clk_low":
        # CLK rises at LOAD_NS[0], D then moves while the master is shut,
        # and CLK falls value ns before the edge
        clk = [(LOAD_NS[0], voh, QUICK_NS), (EDGE_NS - value, vol, clk_ramp), (EDGE_NS, voh, clk_ramp)]
        data.append((LOAD_NS[1], other, QUICK_NS))
        if EDGE_NS - value - clk_ramp / 2 <= LOAD_NS[1] + QUICK_NS:
            raise ConstraintError(f"a CLK low pulse of {value:g} ns starts before D has moved")
    elif name in ("reset_low", "set_low"):
        # D stays at Q's level, so the master drives M back once the pin rises
        clk = load if edge != "clock_high" else load[:1]
        held += [(EDGE_NS, vol, pin_ramp), (EDGE_NS + value, voh, pin_ramp)]
    else:
        raise ConstraintError(f"unknown case {case}")
    waves = {"clk": points(vol, clk), "d": points(vol, data)}
    if kind:
        waves[{"clear": "reset_b", "preset": "set_b"}[kind]] = points(vol, held)
    if enable:
        waves[enable.lower()] = points(voh, gate)
    return waves


def case_deck(cell, corner, netlists, case, clk_slew, pin_slew, value, max_step_ps=20, pulsed=False):
    """One run of a case at a value in ns"""
    level = levels(corner)
    pin, kind = flop_async(cell)
    waves = stimuli(case, clk_slew, pin_slew, value, level["vol"], level["voh"], kind, cell["ff"].get("enable"),
                    pulsed)
    written = " ".join(probes(case))
    text = preamble(f"{cell['name']} {case[0]} {case[1]} at {corner['name']}", corner, netlists)
    text += decks.BIAS
    for node, pairs in waves.items():
        text += source(f"v{node}", node, pairs)
    text += instance(cell)
    text += f"cload q 0 {decks.LOADS_FF[load_index(case)]}f\n"
    text += f"""
.control
set noaskquit
tran 5p {STOP_NS}n 0 {max_step_ps}p
linearize {written}
set wr_singlescale
wrdata q.txt {written}
.endc
.end
"""
    return text


def read_trace(path, width=1):
    """Rows of time and width node values"""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 1 + width:
                raise ValueError
            rows.append(tuple(float(word) for word in words))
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
    10% after that edge's half swing. Where it must not (removal), it must
    stay on the near side of its half swing throughout, and the master's M
    within MASTER_SHARE of the swing from that same level.
    """
    kind, edge, before, after = case
    level = levels(corner)
    mid = level["mid"]
    rows = read_trace(path, len(probes(case)))
    start = (EDGE_NS - slew * RAMP / 2 - 0.05) * 1e-9
    window = [row for row in rows if row[0] >= start]
    if not window:
        raise ConstraintError(f"{path}: the trace ends before {start:g} s")
    if (window[0][1] > mid) != bool(before) or (window[-1][1] > mid) != bool(after):
        return False
    if before == after:
        if kind == "removal":
            margin = MASTER_SHARE * (level["voh"] - level["vol"])
            bound = level["voh"] - margin if after else level["vol"] + margin
            if not all((row[2] > bound) == bool(after) for row in window):
                return False
        return all((row[1] > mid) == bool(after) for row in window)
    for moment, value, *_ in window:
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
            for pulsed in variants(case):
                count += 1
                place = folder / f"{case[0]}_{case[1]}_{''.join(map(str, index))}_{count}{'_pulsed' * pulsed}"
                try:
                    _, used = run.simulate(place, case_deck(cell, corner, netlists, case, clk_slew, pin_slew, value,
                                                            pulsed=pulsed))
                except run.RunError:
                    # A run can stop on a too small timestep at its very end; run it again with a finer step
                    if "Timestep too small" not in (place / "deck.log").read_text(errors="replace"):
                        raise
                    _, used = run.simulate(place, case_deck(cell, corner, netlists, case, clk_slew, pin_slew, value,
                                                            RETRY_STEP_PS, pulsed))
                seconds += used
                if not judge(place / "q.txt", case, reference, corner, edge_slew):
                    return False
            return True

        first = FIRST_PULSE if is_pulse(case) else FIRST
        bracket = first if seed is None else (seed - SEEDED_NS, seed + SEEDED_NS)
        values[index], _ = bisect(evaluate, bracket)
        seed = values[index]
    return values, seconds, count
