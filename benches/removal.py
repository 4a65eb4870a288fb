# Removal of the flip-flops with a running clock, against the Liberty

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from char import run
from hold_time import HoldError, LibertyError, read_bias, read_table, timing_group, title_and_body
from ripple import RippleError, environment_number, read_trace

DECK = ROOT / "benches/removal.sp"
TRACE = "removal.txt"
COLUMNS = ("time", "v(clk)", "v(reset_b)", "v(set_b)", "v(q_r)", "v(q_s)", "v(xr.m)", "v(xs.m)")

# Each flip-flop: figure prefix, cell, pin, the deck's param, its columns,
# and the level of Q and M while the pin is active
FLOPS = (("dffr", "csl_dffr_1", "RESET_B", "removal_r", "v(reset_b)", "v(q_r)", "v(xr.m)", 0),
         ("dffs", "csl_dffs_1", "SET_B", "removal_s", "v(set_b)", "v(q_s)", "v(xs.m)", 1))

# The table point, and the deck's timing: the CLK pulse during the reset
# starts at PULSE_NS and the tested edge has its half swing at EDGE_NS
SLEW_NS = 0.15
PULSE_NS = 10.0
EDGE_NS = 30.0
RAMP = 1 / 0.6

# The deck's transient, and the finer step of a second run where ngspice
# stops on a too small timestep at the run's very end
TRAN = "tran 5p 50n 0 5p"
RETRY = "tran 5p 50n 0 4p"


class RemovalError(Exception):
    pass


def say(text):
    print(f"removal: {text}", file=sys.stderr, flush=True)


def removal(path, cell, pin, slew=SLEW_NS):
    """The Liberty's removal of a pin against CLK with both slews at slew, in ns"""
    where = f"{path}: {cell} {pin} removal"
    try:
        group, templates, _ = timing_group(path, cell, pin, "removal_rising")
        clk_index, pin_index, values = read_table(group.only("rise_constraint"), templates, where)
    except LibertyError as error:
        raise RemovalError(str(error)) from None
    if slew not in clk_index or slew not in pin_index:
        raise RemovalError(f"{where}: no table point at {slew:g} ns on CLK and on {pin}")
    return values[clk_index.index(slew)][pin_index.index(slew)]


def deck_text(template, header, netlist, values):
    """The bench with signoff's header and netlist and the run's params"""
    title, body = title_and_body(template, values, DECK, RemovalError)
    if body.count(TRAN) != 1:
        raise RemovalError(f"{DECK}: {body.count(TRAN)} lines '{TRAN}'")
    return f"{title}\n.include {header}\n.include {netlist}\n" + "\n".join(body) + "\n"


def simulate(place, text):
    """ngspice's output of the deck, run again with the finer step after a too small timestep"""
    try:
        output, _ = run.simulate(place, text)
    except run.RunError:
        if "Timestep too small" not in (place / "deck.log").read_text(errors="replace"):
            raise
        say(f"{place}: too small a timestep, run again with '{RETRY}'")
        output, _ = run.simulate(place, text.replace(TRAN, RETRY))
    return output


def crossings(times, values, threshold):
    """Senses of every crossing of a threshold, 1 rising and -1 falling"""
    found = []
    for before, after in zip(values, values[1:]):
        if (before < threshold) != (after < threshold):
            found.append(1 if after >= threshold else -1)
    return found


def judge(columns, levels, pin_column, q_column, m_column, active):
    """Whether Q held its active level from the CLK pulse to the end, and M's excursion

    Returns (held, Q's value farthest toward the other level, M's farthest
    excursion from its active level after the tested edge as a share of
    the swing). The pins must show the CLK pulse, the tested edge and one
    release, or the run did not test the case.
    """
    times = columns["time"]
    mid, swing = levels["mid"], levels["voh"] - levels["vol"]
    if crossings(times, columns["v(clk)"], mid) != [1, -1, 1]:
        raise RemovalError("CLK did not pulse once and rise again")
    if crossings(times, columns[pin_column], mid) != [1]:
        raise RemovalError(f"{pin_column} was not released once")
    if times[-1] < (EDGE_NS + 10.0) * 1e-9:
        raise RemovalError(f"the trace ends at {times[-1] * 1e9:g} ns")
    start = (PULSE_NS - SLEW_NS * RAMP / 2) * 1e-9
    edge = (EDGE_NS - SLEW_NS * RAMP / 2) * 1e-9
    judged = [value for moment, value in zip(times, columns[q_column]) if moment >= start]
    master = [value for moment, value in zip(times, columns[m_column]) if moment >= edge]
    if active:
        worst = min(judged)
        return worst > mid, worst, (levels["voh"] - min(master)) / swing
    worst = max(judged)
    return worst < mid, worst, (max(master) - levels["vol"]) / swing


def main():
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (corner and folder and header and netlist):
            raise RemovalError("SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vol, voh = environment_number("SIGNOFF_CSL_VOL"), environment_number("SIGNOFF_CSL_VOH")
        levels = {"vol": vol, "voh": voh, "mid": (vol + voh) / 2}

        # Read each flip-flop's removal from the corner's Liberty
        lib = ROOT / f"lib/skelvo_csl_{corner}.lib"
        values = {}
        for prefix, cell, pin, param, *_ in FLOPS:
            values[param] = removal(lib, cell, pin)
            say(f"{lib.relative_to(ROOT)}: {cell} removal of {pin} {values[param]:+.4f} ns")

        # Run the deck and read its trace
        place = Path(folder) / "run"
        output = simulate(place, deck_text(DECK.read_text(), header, netlist, values))
        read_bias(output, place / "deck.log")
        columns = read_trace(place / TRACE, COLUMNS)

        # Judge each flip-flop
        figures = {"bias_ok": 1}
        for prefix, cell, pin, param, pin_column, q_column, m_column, active in FLOPS:
            held, worst, excursion = judge(columns, levels, pin_column, q_column, m_column, active)
            say(f"{cell}: released {values[param]:+.4f} ns after the edge, Q {'held' if held else 'LOST'} "
                f"(farthest {worst:.4f} V), M moved {100 * excursion:.1f} % of the swing")
            figures.update({f"{prefix}_removal_ns": values[param], f"{prefix}_held": int(held),
                            f"{prefix}_q_worst": worst, f"{prefix}_m_excursion_pct": 100 * excursion})
    except (RemovalError, HoldError, RippleError, run.RunError, OSError) as error:
        print(f"removal: error: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
