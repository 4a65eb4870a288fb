# Two-flop register figures

import os
import sys
from pathlib import Path

from ripple import RippleError, environment_number, level, read_trace, rising_edges, value_at

# Each register runs EDGES rising edges from START on. Q2 after edge k holds
# the bit that D1 carried at edge k - 1, read SAMPLE_BEFORE ahead of edge k + 1.
EDGES = 42
CHECKED = 40
START = 15e-9
SAMPLE_BEFORE = 0.5e-9
REGISTERS = ("inv", "buf", "dffs", "edff")
REGISTERS_PERIODS = (("inv", "period_inv"), ("buf", "period_buf"))
LFSR_SEED = 0b1011001


class RegisterError(Exception):
    pass


def pattern(count=EDGES, seed=LFSR_SEED):
    """Bits of D1 at each edge: a 7-bit LFSR, x^7 + x^6 + 1"""
    state = seed
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pwl(name, node, period, low, high, bits=None):
    """PWL source line whose level before edge k is the complement of bit k,
    changing half a period ahead of each edge, for a deck period param"""
    bits = pattern() if bits is None else bits
    points = [f"0 {{{high if not bits[0] else low}}}"]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        before, after = (low, high) if bits[index - 1] else (high, low)
        moment = f"{{20n + {index - 0.5:g} * {period}}}"
        points.append(f"{moment} {{{before}}} {{20n + {index - 0.5:g} * {period} + 50p}} {{{after}}}")
    body = "\n+ ".join(" ".join(points[start:start + 4]) for start in range(0, len(points), 4))
    return f"{name} {node} 0 pwl(\n+ {body})"


def crossing_after(times, values, threshold, start, stop):
    """First time in (start, stop) where a trace crosses a threshold, or None"""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if times[index - 1] >= stop:
            break
        before, after = values[index - 1], values[index]
        if (before - threshold) * (after - threshold) <= 0 and before != after:
            moment = times[index - 1] + (threshold - before) / (after - before) * (times[index] - times[index - 1])
            if start < moment < stop:
                return moment
    return None


def clock_edges(times, clock, middle):
    """The first EDGES rising edges of a CLK pin after START"""
    edges = [edge for edge in rising_edges(times, clock, middle) if edge > START]
    if len(edges) < EDGES:
        raise RegisterError(f"{len(edges)} rising CLK edges after {START * 1e9:g} ns, {EDGES} are needed")
    return edges[:EDGES]


def wrong_bits(times, clock, output, bits, middle, low, high):
    """Count of the CHECKED bits of Q2 that are not the pattern's bit one edge back.
    A Q2 between VIL and VIH counts as wrong."""
    edges = clock_edges(times, clock, middle)
    wrong = 0
    for index in range(1, CHECKED + 1):
        found = level(value_at(times, output, edges[index + 1] - SAMPLE_BEFORE), low, high)
        wrong += found != bits[index - 1]
    return wrong


def clock_to_q(times, clock, output, bits, middle):
    """Greatest CLK-to-Q1 delay of rising and of falling Q1, between half-swing crossings"""
    edges = clock_edges(times, clock, middle)
    worst = {1: None, 0: None}
    for index in range(1, EDGES - 1):
        if bits[index] == bits[index - 1]:
            continue
        moment = crossing_after(times, output, middle, edges[index], edges[index + 1])
        if moment is None:
            raise RegisterError(f"Q1 does not cross {middle:.3f} V between edges {index} and {index + 1}")
        delay = moment - edges[index]
        if worst[bits[index]] is None or delay > worst[bits[index]]:
            worst[bits[index]] = delay
    if None in worst.values():
        raise RegisterError("the pattern has no rising or no falling Q1")
    return worst[1], worst[0]


def figures(columns, csl_levels, bits=None):
    """Every printed figure of one run"""
    bits = pattern() if bits is None else bits
    low_level, high_level, vil, vih = csl_levels
    middle = (low_level + high_level) / 2
    times = columns["time"]
    result = {}
    for name in REGISTERS:
        result[f"{name}_wrong_bits"] = wrong_bits(times, columns[f"v(clk_{name})"], columns[f"v(q2_{name})"],
                                                  bits, middle, vil, vih)
    # A first flip-flop that misses an edge leaves clock to Q unmeasured, so
    # its rows fail for want of a figure while the wrong bits still print
    try:
        rise, fall = clock_to_q(times, columns["v(clk_inv)"], columns["v(q1_inv)"], bits, middle)
    except RegisterError as error:
        result["notes"] = [f"clock to Q not measured: {error}"]
        return result
    result["clk_to_q_rise_ns"] = rise * 1e9
    result["clk_to_q_fall_ns"] = fall * 1e9
    return result


def main(arguments):
    if arguments == ["pwl"]:
        for name, period in REGISTERS_PERIODS:
            print(pwl(f"vpat_{name}", f"pat_{name}", period, "csl_vol", "csl_voh"))
        return 0
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        levels = tuple(environment_number(f"SIGNOFF_CSL_{name}") for name in ("VOL", "VOH", "VIL", "VIH"))
        names = ["time"] + [f"v({kind}_{name})" for name in REGISTERS for kind in ("clk", "q1", "q2")]
        result = figures(read_trace(folder / "register.txt", names), levels)
    except (RegisterError, RippleError) as error:
        print(f"register: error: {error}")
        return 1
    for note in result.pop("notes", []):
        print(f"register: note: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
