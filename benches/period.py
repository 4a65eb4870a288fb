# Least period of the two-flop register, by bisection

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/csl.toml"
CORNERS = ("tt", "ss_cold")
DRIVERS = ("inv", "buf")
LOW_NS = 3.0
HIGH_NS = 15.0
STEPS = 6


class PeriodError(Exception):
    pass


def read_wrong_bits(text, driver):
    """Wrong bits of one driver's register from a post log"""
    found = re.findall(rf"^{driver}_wrong_bits = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PeriodError(f"{len(found)} lines of {driver}_wrong_bits in the post log")
    return int(found[0])


def simulate(corner, driver, period_ns, out):
    """Wrong bits of the register at one period, both registers clocked at it"""
    period = f"{period_ns:.4f}n"
    command = ["signoff", "sim", CONFIG, "register", "--corner", corner, "-j", "1", "--out", str(out),
               "--at", f"period_inv={period}", "--at", f"period_buf={period}"]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(Path(ROOT / out).glob("spec/register/*/post.log"))
    if len(logs) != 1:
        raise PeriodError(f"{corner} {driver} at {period}: {len(logs)} post logs under {out}")
    return read_wrong_bits(logs[0].read_text(errors="replace"), driver)


def bisect(passes, low=LOW_NS, high=HIGH_NS, steps=STEPS):
    """Least passing period between low (taken to fail) and high, after
    `steps` halvings; None when high itself fails"""
    if not passes(high):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def chain(corner, driver, out_root):
    out = out_root / f"{corner}_{driver}"
    trials = []

    def passes(period_ns):
        wrong = simulate(corner, driver, period_ns, out)
        trials.append((period_ns, wrong))
        print(f"period: {corner} {driver} {period_ns:.3f} ns: {wrong} wrong bits", flush=True)
        return wrong == 0

    return bisect(passes), trials


def main(arguments):
    parser = argparse.ArgumentParser(description="least period of the two-flop register")
    parser.add_argument("--out", default="build/period")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(arguments)
    out_root = Path(options.out)
    jobs = [(corner, driver) for corner in CORNERS for driver in DRIVERS]
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda job: chain(*job, out_root), jobs))
    step = (HIGH_NS - LOW_NS) / 2 ** STEPS
    print(f"| Corner | Driver | Least period (ns), to within {step:.2f} ns |")
    print("|---|---|---|")
    failed = False
    for (corner, driver), (least, _) in zip(jobs, results):
        text = f"{least:.2f}" if least is not None else f"fails at {HIGH_NS:g}"
        failed |= least is None
        print(f"| {corner} | csl_{driver}_1 | {text} |")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except PeriodError as error:
        print(f"period: error: {error}")
        sys.exit(1)
