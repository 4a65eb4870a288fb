# Counter start-up: the wait after power-up before RESET_B's release

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from block_ripple import wrong_counts  # noqa: E402
from char import corners, run  # noqa: E402
from ripple import RippleError, read_trace, rising_edges, value_at  # noqa: E402

DECK = ROOT / "benches/block_ripple.sp"
NETLISTS = ("csl_bias", "csl_inv_1", "csl_inv_2", "csl_buf_1", "csl_nand2_1", "csl_dffr_1", "csl_dffs_1",
            "csl_edff_1", "csl_tie", "csl_tap", "csl_fill")
COLUMNS = ("time", "v(vbp)", "v(c_clk)", "v(c_reset_b)", "v(c_q_0)", "v(c_q_1)", "v(c_q_2)", "v(c_q_3)")

# VDD and IREF rise together from 0 over RAMP_NS, and the counter is
# judged over COUNTS clock cycles after the release
RAMP_NS = 100.0
COUNTS = 20
SETTLE_MV = 1.0


class PowerUpError(Exception):
    pass


def say(text):
    print(f"powerup: {text}", flush=True)


def csl_part(text):
    """The ripple deck's lines up to the kit's drivers, without its own control section"""
    lines = text.splitlines()
    try:
        stop = lines.index("* Kit drivers and loads on their own supply")
    except ValueError:
        raise PowerUpError(f"{DECK}: no kit driver section") from None
    return lines[:stop]


def replace(lines, pattern, new):
    """Lines with the one line that matches pattern replaced, or dropped when new is None"""
    hits = [number for number, line in enumerate(lines) if re.fullmatch(pattern, line)]
    if len(hits) != 1:
        raise PowerUpError(f"{DECK}: {len(hits)} lines match '{pattern}'")
    return lines[:hits[0]] + ([] if new is None else [new]) + lines[hits[0] + 1:]


def release_ns(wait, period):
    """The first falling rail clock edge at least wait ns after the ramp

    The rail clock rises at one period and every period after, so it falls
    at an odd number of half periods.
    """
    half = period / 2
    count = -(-(RAMP_NS + wait) // half)
    if count % 2 == 0:
        count += 1
    return count * half


def deck_text(text, corner, netlists, release, stop, powered):
    """The counter alone with VDD and IREF ramped from zero, or at its levels for the operating point"""
    lines = csl_part(text)
    lines = replace(lines, r"vrst rst 0 pwl\(.*\)", f"vrst rst 0 pwl(0 0 {release:.4f}n 0 {release + 0.05:.4f}n {{vdd}})")
    if not powered:
        lines = replace(lines, r"vcsl vcsl 0 \{vdd\}", f"vcsl vcsl 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})")
        lines = replace(lines, r"iref vcsl c_iref \{iunit\}", f"iref vcsl c_iref pwl(0 0 {RAMP_NS:g}n {{iunit}})")
        lines = replace(lines, r"\.nodeset v\(c_iref\)=\{vdd/2\} v\(vbp\)=\{vdd/2\}", None)
    includes = "".join(f".include {netlists[name]}\n" for name in NETLISTS)
    if powered:
        control = "op\nprint v(vbp)\n"
    else:
        written = " ".join(COLUMNS[1:])
        control = (f"tran 10p {stop:.4f}n\nlinearize {written}\nset wr_singlescale\nset wr_vecnames\n"
                   f"wrdata powerup.txt {written}\n")
    body = "\n".join(lines[1:])
    return (f"* Counter power-up, RESET_B released at {release:g} ns\n{corners.header(corner)}{includes}{body}\n"
            f".control\nset noaskquit\n{control}.endc\n.end\n")


def settle_ns(times, vbp, level, limit=SETTLE_MV * 1e-3):
    """Time after the ramp from which VBP stays within limit of its operating point, or None"""
    outside = [moment for moment, value in zip(times, vbp) if abs(value - level) > limit]
    if not outside:
        return 0.0
    if outside[-1] >= times[-1]:
        return None
    return max(0.0, outside[-1] * 1e9 - RAMP_NS)


def figures(columns, corner, release, period, level):
    """Wrong counts after the release, VBP over its operating point at the release, and VBP's settling"""
    times = columns["time"]
    vol, voh = corner["vol"], corner["voh"]
    vil, vih = corner["params"]["csl_vil"], corner["params"]["csl_vih"]

    # Check the deck's own period against the one that placed the release
    edges = rising_edges(times, columns["v(c_clk)"], (vol + voh) / 2)
    if len(edges) < 3:
        raise PowerUpError(f"{len(edges)} rising clock edges in the run")
    spacing = (edges[-1] - edges[0]) / (len(edges) - 1) * 1e9
    if abs(spacing - period) > 0.01 * period:
        raise PowerUpError(f"the deck's clock period is {spacing:.3f} ns, not {period:g} ns")
    start = (release + period / 4) * 1e-9
    kept = [index for index, moment in enumerate(times) if moment >= start]
    if len(kept) < 100:
        raise PowerUpError("the trace ends before the release")
    picked = {name: [values[index] for index in kept] for name, values in columns.items()}
    bits = [picked[f"v(c_q_{index})"] for index in range(4)]
    wrong, cycles = wrong_counts(picked["time"], picked["v(c_clk)"], bits, (vol + voh) / 2, vil, vih)
    if cycles != COUNTS:
        raise PowerUpError(f"{cycles} clock cycles after the release, not {COUNTS}")
    settled = settle_ns(times, columns["v(vbp)"], level)
    marks = [step for step in range(100, int(release - RAMP_NS) + 1, 100)]
    trail = [(value_at(times, columns["v(vbp)"], (RAMP_NS + step) * 1e-9) - level) * 1e3 for step in marks]
    return {"wait_ns": release - RAMP_NS, "wrong_counts": wrong, "cycles": cycles,
            "vbp_over_mv": (value_at(times, columns["v(vbp)"], release * 1e-9) - level) * 1e3,
            "settle_ns": settled, "trail": list(zip(marks, trail))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the counter's counts after a release of RESET_B soon after power-up")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--waits", default="20,100,200,300,400,500", help="ns after the ramp, comma-separated")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/powerup")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    begin = time.time()
    try:
        known = corners.corners()
        if options.corner not in known:
            raise PowerUpError(f"no corner {options.corner}")
        corner = known[options.corner]
        netlists = {name: ROOT / options.netlists / f"{name}.spice" for name in NETLISTS}
        for path in netlists.values():
            if not path.is_file():
                raise PowerUpError(f"{path}: no netlist; run signoff extract first")
        text = DECK.read_text()
        period = 20.0 if corner["vdd"] < 1.1 else 10.0
        folder = ROOT / options.out / options.corner

        # VBP's operating point with every supply at its level
        output, _ = run.simulate(folder / "op", deck_text(text, corner, netlists, 2 * period, 0, True))
        found = re.findall(r"^v\(vbp\) = (\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise PowerUpError(f"{folder / 'op'}: {len(found)} lines of v(vbp)")
        level = float(found[0])
        say(f"{options.corner}: VBP {level:.4f} V at its operating point, clock period {period:g} ns")

        # One run a wait
        def one(wait):
            release = release_ns(wait, period)
            stop = release + (COUNTS + 0.5) * period
            place = folder / f"wait_{wait:g}"
            _, seconds = run.simulate(place, deck_text(text, corner, netlists, release, stop, False))
            columns = read_trace(place / "powerup.txt", COLUMNS)
            return figures(columns, corner, release, period, level), seconds

        waits = [float(word) for word in options.waits.split(",")]
        with ThreadPoolExecutor(max_workers=options.workers) as pool:
            results = list(pool.map(one, waits))
    except (PowerUpError, RippleError, run.RunError, corners.CornerError, OSError, ValueError) as error:
        print(f"powerup: error: {error}", flush=True)
        return 1
    print(f"{'wait (ns)':>10} {'wrong counts':>13} {'VBP over (mV)':>14} {'VBP within 1 mV after (ns)':>27}")
    for result, _ in results:
        settled = "not in the run" if result["settle_ns"] is None else f"{result['settle_ns']:.1f}"
        print(f"{result['wait_ns']:10.1f} {result['wrong_counts']:>7d} of {result['cycles']:<3d} "
              f"{result['vbp_over_mv']:14.2f} {settled:>27}")
        if result["trail"]:
            say("VBP over its operating point, mV, by ns after the ramp: "
                + ", ".join(f"{step} {value:.2f}" for step, value in result["trail"]))
    say(f"{sum(seconds for _, seconds in results) / 60:.1f} core-minutes, "
        f"{(time.time() - begin) / 60:.1f} minutes of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
