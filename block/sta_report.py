# Timing table of make sta

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import period  # noqa: E402

CORNERS = ("tt", "ss", "ss_cold", "ff_hot", "ff_cold")
REGISTER_CORNER = "ss_cold"
KINDS = ("setup", "hold", "recovery", "removal", "pulse_width")
REQUIRED_KINDS = ("setup", "hold")
TOLERANCE = 0.15
PERIOD_ROW = "plan:block:sta_routed"
BENCH_STEP_NS = (period.HIGH_NS - period.LOW_NS) / 2 ** period.STEPS

# Least period of the register bench with csl_buf_1 at ss_cold, from
# `make period` at the commit named
BENCH_PERIOD_NS = 4.69
BENCH_COMMIT = "61f47b2"

NUMBER = r"-?\d+\.\d{3}"
ALLOWED_WARNING = re.compile(r"^Warning 201: \S+ line \d+, instance \S+ port VBP not found\.$")
INFO_LINES = (
    re.compile(r"^liberty \S+$"),
    re.compile(r"^parasitics from \S+, unannotated drivers [^ ]+( [^ ]+)*$"),
)


class StaReportError(Exception):
    pass


def read_log(text, design, corner):
    """Checks and least period of one design at one corner from its OpenSTA log"""
    result = {}
    constraints = {}
    seen = set()
    dropped = 0
    link = None
    arcs = None
    done = False
    started = False
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")) or "black box" in line:
            if ALLOWED_WARNING.match(line):
                dropped += 1
                continue
            raise StaReportError(f"{design} at {corner}: message not understood: {line}")
        if not line.startswith("sta: "):
            continue
        body = line[len("sta: "):]
        if done:
            raise StaReportError(f"{design} at {corner}: line after the end: {line}")
        if body == f"design {design} at {corner}":
            if started:
                raise StaReportError(f"{design} at {corner}: two runs in one log")
            started = True
            continue
        if not started:
            raise StaReportError(f"{design} at {corner}: line before the design line: {line}")
        if body.startswith("unlinked "):
            raise StaReportError(f"{design} at {corner}: {body}")
        if body.startswith("missing arc "):
            raise StaReportError(f"{design} at {corner}: {body}")
        match = re.fullmatch(r"link (\d+) instances, (\d+) on Liberty cells, (\d+) VBP pins dropped", body)
        if match:
            link = tuple(int(value) for value in match.groups())
            continue
        match = re.fullmatch(r"arcs (\d+) of (\d+) present", body)
        if match:
            arcs = tuple(int(value) for value in match.groups())
            continue
        match = re.fullmatch(rf"result {corner} (\w+) (?:({NUMBER}) (\S+) (\S+)|none)", body)
        if match and match.group(1) in KINDS:
            kind = match.group(1)
            if kind in seen:
                raise StaReportError(f"{design} at {corner}: two {kind} lines")
            seen.add(kind)
            if match.group(2) is not None:
                result[kind] = (float(match.group(2)), match.group(3), match.group(4))
            continue
        match = re.fullmatch(r"constraint (\w+) (-?\d+\.\d+) (ns|pF)", body)
        if match:
            if match.group(1) in constraints:
                raise StaReportError(f"{design} at {corner}: two {match.group(1)} constraint lines")
            constraints[match.group(1)] = float(match.group(2))
            continue
        match = re.fullmatch(rf"result {corner} period ({NUMBER})", body)
        if match:
            if "period" in seen:
                raise StaReportError(f"{design} at {corner}: two period lines")
            seen.add("period")
            result["period"] = float(match.group(1))
            continue
        if body == f"done {design} {corner}":
            done = True
            continue
        if any(pattern.match(body) for pattern in INFO_LINES):
            continue
        raise StaReportError(f"{design} at {corner}: unparsed line: {line}")
    if not started:
        raise StaReportError(f"{design} at {corner}: no design line, so the log is not of this run")
    if not done:
        raise StaReportError(f"{design} at {corner}: the run did not reach its end")
    if link is None or link[0] != link[1]:
        raise StaReportError(f"{design} at {corner}: link line {link}, every instance must be on a Liberty cell")
    if link[2] != dropped:
        raise StaReportError(f"{design} at {corner}: {dropped} VBP warnings where the link line gives {link[2]}")
    if arcs is None or arcs[0] != arcs[1]:
        raise StaReportError(f"{design} at {corner}: arcs line {arcs}, every listed arc must be present")
    missing = [kind for kind in KINDS + ("period",) if kind not in seen]
    if missing:
        raise StaReportError(f"{design} at {corner}: no {', '.join(missing)} line")
    for kind in REQUIRED_KINDS:
        if kind not in result:
            raise StaReportError(f"{design} at {corner}: no {kind} check was found")
    if "period" not in constraints:
        raise StaReportError(f"{design} at {corner}: no constraint line of the clock period")
    result["constraints"] = constraints
    return result


def read_bench_period(text, corner=REGISTER_CORNER):
    """Least period of the register with csl_buf_1 from the table of benches/period.py"""
    found = re.findall(rf"^\| {corner} \| csl_buf_1 \| (.*) \|$", text, re.MULTILINE)
    if len(found) != 1:
        raise StaReportError(f"{len(found)} rows of {corner} csl_buf_1 in the period log")
    if not re.fullmatch(r"\d+\.\d\d", found[0]):
        raise StaReportError(f"the period log gives no least period at {corner}: {found[0]}")
    return float(found[0])


def read_logs(folder):
    """Every corner of the counter and the register's corner, or an error naming the missing log"""
    counter = {}
    for corner in CORNERS:
        path = Path(folder) / f"counter_{corner}.log"
        if not path.is_file():
            raise StaReportError(f"no log of the counter at {corner} ({path})")
        counter[corner] = read_log(path.read_text(errors="replace"), "csl_counter", corner)
    path = Path(folder) / f"register_{REGISTER_CORNER}.log"
    if not path.is_file():
        raise StaReportError(f"no log of the register at {REGISTER_CORNER} ({path})")
    register = read_log(path.read_text(errors="replace"), "register_buf", REGISTER_CORNER)
    return counter, register


def summary(counter):
    """Worst setup and hold over the corners, and the greatest least period, each with its corner"""
    worst_setup = min(counter, key=lambda corner: counter[corner]["setup"][0])
    worst_hold = min(counter, key=lambda corner: counter[corner]["hold"][0])
    slowest = max(counter, key=lambda corner: counter[corner]["period"])
    return {"setup": worst_setup, "hold": worst_hold, "period": slowest}


def compare(least, bench):
    """Ratio of an OpenSTA least period to the bench's, and whether it is within the tolerance"""
    if bench <= 0:
        raise StaReportError(f"bench period {bench} ns is not positive")
    ratio = least / bench
    return ratio, abs(ratio - 1) <= TOLERANCE + 1e-9


def failures(counter, register):
    """Reasons that fail the run: a negative slack of any check anywhere"""
    reasons = []
    for name, results in [(f"counter at {corner}", counter[corner]) for corner in counter] + \
            [(f"register at {REGISTER_CORNER}", register)]:
        for kind in KINDS:
            if kind in results and results[kind][0] < 0:
                slack, start, end = results[kind]
                reasons.append(f"{name}: {kind} slack {slack:.3f} ns from {start} to {end}")
    return reasons


def pending_keys(path):
    """Keys of the rows of a pending list; an empty list is refused"""
    keys = [line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not keys:
        raise StaReportError(f"{path}: no rows")
    return keys


def commit():
    """Short commit of the tree, and whether it has uncommitted changes"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StaReportError(f"git cannot name the commit: {error}")
    return f"{head}, on a tree with uncommitted changes" if status else head


def cell(result, kind):
    if kind not in result:
        return "none"
    return f"{result[kind][0]:.3f}"


def setting(result, name, design):
    try:
        return result["constraints"][name]
    except KeyError:
        raise StaReportError(f"the {design} log has no constraint line of {name}")


def report(counter, register, bench, bench_source, tree):
    """The Markdown report"""
    picked = summary(counter)
    first = counter[CORNERS[0]]
    clock = setting(first, "period", "counter")
    lines = [
        "# Timing of the routed counter",
        "",
        f"OpenSTA times the routed csl_counter of `make block` with the parasitics that OpenRCX extracts "
        f"in the same run and with the Liberty of each corner. CLK runs at a period of {clock:g} ns and is "
        f"propagated through the three csl_buf_1. IREF changes {setting(first, 'port_delay', 'counter'):g} ns after "
        f"the rising CLK edge and RESET_B {setting(first, 'reset_delay_after_fall', 'counter'):g} ns after the "
        f"falling one at the block's pins, as a reset synchroniser releases it, both with a slew of "
        f"{setting(first, 'input_slew', 'counter'):g} ns, "
        f"the outputs must be valid {setting(first, 'port_delay', 'counter'):g} ns before the next edge, and each "
        f"output is loaded by one csl_inv_1 input of its corner. Figures are in ns, from `make sta` at {tree}. "
        f"You write this page again with `python3 block/sta_report.py --out doc/sta_counter.md` after `make sta`.",
        "",
        "| Corner | Output load (fF) | Setup slack | Hold slack | Least period | Worst setup path | Worst hold path "
        "| Recovery | Removal | Pulse width |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        result = counter[corner]
        load = setting(result, "output_load", "counter") * 1000
        lines.append(f"| {corner} | {load:.2f} | {cell(result, 'setup')} | {cell(result, 'hold')} "
                     f"| {result['period']:.3f} | {result['setup'][1]} to {result['setup'][2]} "
                     f"| {result['hold'][1]} to {result['hold'][2]} | {cell(result, 'recovery')} "
                     f"| {cell(result, 'removal')} | {cell(result, 'pulse_width')} |")
    lines += [
        "",
        f"The worst setup slack is {counter[picked['setup']]['setup'][0]:.3f} ns at {picked['setup']}, "
        f"the worst hold slack {counter[picked['hold']]['hold'][0]:.3f} ns at {picked['hold']}, "
        f"and the greatest least period {counter[picked['period']]['period']:.3f} ns at {picked['period']}. "
        f"The least period is found by bisection to 1 ps, on every setup, hold and pulse width check.",
        "",
        f"register_buf (block/register_buf.v) is the csl_buf_1 branch of the register bench: a csl_buf_1 that "
        f"shapes the clock source, a csl_buf_1 that drives both CLK pins, D through a csl_inv_1 into the first "
        f"flip-flop, its Q into the second's D, and the second's Q into a csl_inv_1. It has no wiring, as the "
        f"bench has none. D is launched on the falling clock edge, because the bench changes it half a period "
        f"ahead of each rising one, Q is read {setting(register, 'sample_before', 'register'):g} ns ahead of the "
        f"next edge at the CLK pins, and both sources have edges of {setting(register, 'source_slew', 'register'):g} "
        f"ns. Its least period is found in the same way, as the bench finds its own by its wrong bits.",
        "",
    ]
    register_ratio, register_within = compare(register["period"], bench)
    counter_ratio, counter_within = compare(counter[REGISTER_CORNER]["period"], bench)
    lines += [
        f"| Least period at {REGISTER_CORNER} | OpenSTA (ns) | Register bench, csl_buf_1 (ns) | Ratio "
        f"| Within {TOLERANCE:.0%} |",
        "|---|---|---|---|---|",
        f"| register_buf | {register['period']:.3f} | {bench:.2f} | {register_ratio:.3f} "
        f"| {'yes' if register_within else 'no'} |",
        f"| csl_counter, routed | {counter[REGISTER_CORNER]['period']:.3f} | {bench:.2f} | {counter_ratio:.3f} "
        f"| {'yes' if counter_within else 'no'} |",
        "",
        f"The bench's figure is {bench_source}, to within {BENCH_STEP_NS:.2f} ns.",
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="timing table of make sta")
    parser.add_argument("--logs", default="build/sta", help="folder of the OpenSTA logs")
    parser.add_argument("--period-log", help="output of benches/period.py, for the bench's least period")
    parser.add_argument("--out", help="Markdown report to write")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items")
    options = parser.parse_args(arguments)
    try:
        counter, register = read_logs(options.logs)
        if options.period_log:
            bench = read_bench_period(Path(options.period_log).read_text(errors="replace"))
            bench_source = f"that of {options.period_log}"
        else:
            bench = BENCH_PERIOD_NS
            bench_source = f"that of `make period` at {BENCH_COMMIT}"
        text = report(counter, register, bench, bench_source, commit())
    except (StaReportError, OSError) as error:
        print(f"sta_report: error: {error}")
        return 1
    print(text, end="")
    if options.out:
        Path(options.out).write_text(text)
        print(f"sta_report: wrote {options.out}")
    reasons = failures(counter, register)
    try:
        listed = PERIOD_ROW in pending_keys(ROOT / options.pending)
    except (StaReportError, OSError) as error:
        print(f"sta_report: error: {error}")
        return 1
    missed = False
    for name, least in (("register_buf", register["period"]), ("csl_counter", counter[REGISTER_CORNER]["period"])):
        ratio, within = compare(least, bench)
        if within:
            print(f"sta_report: {name} least period {least:.3f} ns at {REGISTER_CORNER} is within {TOLERANCE:.0%} "
                  f"of the register bench's {bench:.2f} ns (ratio {ratio:.3f})")
        else:
            missed = True
            print(f"sta_report: MISS {name} least period {least:.3f} ns at {REGISTER_CORNER} is not within "
                  f"{TOLERANCE:.0%} of the register bench's {bench:.2f} ns (ratio {ratio:.3f})")
    if missed and listed:
        print(f"sta_report: a listed miss, {PERIOD_ROW} stands in {options.pending}")
    elif missed:
        reasons.append(f"a least period misses and {options.pending} has no row {PERIOD_ROW}")
    elif listed:
        reasons.append(f"no least period misses, but {PERIOD_ROW} still stands in {options.pending}")
    for reason in reasons:
        print(f"sta_report: FAIL {reason}")
    print(f"sta_report: {'STA FAIL' if reasons else 'STA PASS'}")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
