# ngspice jobs of the characteriser and what they print

import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
POINTS = len(decks.SLEWS_NS) * len(decks.LOADS_FF)


class RunError(Exception):
    pass


def extract(cells, config="signoff/csl.toml"):
    """The netlists of signoff extract, one per cell, and csl_bias for the fixture"""
    wanted = sorted(set(cells) | {"csl_bias"})
    result = subprocess.run(["signoff", "extract", config, *wanted], cwd=ROOT, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"signoff extract failed: {(result.stdout + result.stderr).strip()[-600:]}")
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in wanted}
    for cell, path in paths.items():
        if not path.is_file():
            raise RunError(f"signoff extract wrote no {path}")
    return paths


def fingerprint(path):
    """SHA-256 of a netlist's lines, comments and blank lines left out"""
    lines = [line.rstrip() for line in Path(path).read_text().splitlines()]
    kept = [line for line in lines if line and not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def spiceinit(folder):
    """The kit's start-up file, with one thread a run"""
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise RunError(f"{init}: the kit's ngspice start-up file is missing")
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


def simulate(folder, text):
    """Run one deck in its own folder, and return its output and its core seconds"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # Wait on the one child, so its own core time is read even with other jobs running
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    output = (folder / "deck.log").read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b", line, re.I)]
    if process.returncode != 0 or errors:
        raise RunError(f"{folder}/deck.log: ngspice failed: {(errors or [f'exit {process.returncode}'])[0]}")
    return output, seconds


def numbers(line, count, where):
    words = line.split()
    if len(words) != count:
        raise RunError(f"{where}: expected {count} words in '{line}'")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise RunError(f"{where}: unreadable number in '{line}'") from None


def parse_arc(output, where):
    """The 25 points of an arc deck, each a dict of figures in seconds, joules and amperes"""
    points = {}
    for line in output.splitlines():
        if line.startswith("point"):
            values = numbers(line[len("point"):], 13, where)
            key = (int(values[0]), int(values[1]))
            if key in points:
                raise RunError(f"{where}: point {key} twice")
            points[key] = dict(zip(("delay1", "slew1", "delay2", "slew2", "energy1", "energy2",
                                    "i0", "i1", "i2", "qin1", "qin2"), values[2:]))
    if len(points) != POINTS:
        raise RunError(f"{where}: {len(points)} of {POINTS} points printed")
    for key, point in points.items():
        for name in ("slew1", "slew2"):
            if not 0 < point[name] < decks.HALF_NS * 1e-9:
                raise RunError(f"{where}: {name} of point {key} is {point[name]:g} s")
        for name in ("delay1", "delay2"):
            if not abs(point[name]) < decks.HALF_NS * 1e-9:
                raise RunError(f"{where}: {name} of point {key} is {point[name]:g} s")
    return points


def parse_flop(output, where, kind="clear"):
    """The 25 points of a flip-flop deck: clock to Q rising and falling, and RESET_B or SET_B to Q"""
    names = decks.flop_figures(kind)
    points = {}
    for line in output.splitlines():
        if line.startswith("point"):
            values = numbers(line[len("point"):], 2 + len(names), where)
            key = (int(values[0]), int(values[1]))
            if key in points:
                raise RunError(f"{where}: point {key} twice")
            points[key] = dict(zip(names, values[2:]))
    if len(points) != POINTS:
        raise RunError(f"{where}: {len(points)} of {POINTS} points printed")
    for key, point in points.items():
        q = [point[f"q{index}"] for index in range(5)]
        if kind == "preset":
            moved = q[0] > q[1] < q[2] > q[3] < q[4]
            sequence = "fall, rise, fall and set"
        elif kind == "clear":
            moved = q[0] < q[1] > q[2] < q[3] > q[4]
            sequence = "rise, fall, rise and clear"
        else:
            moved = q[0] < q[1] > q[2] < q[3]
            sequence = "rise, fall and rise"
        if not moved:
            raise RunError(f"{where}: Q did not {sequence} at point {key}")
        slews = [name for name in names if name.endswith("_slew")]
        for name in slews:
            if not 0 < point[name] < decks.SEQUENCE_STEP_NS * 1e-9:
                raise RunError(f"{where}: {name} of point {key} is {point[name]:g} s")

        # A slow RESET_B can clear Q before its own half swing, as a slow input does in an inverter
        for name in [name for name in names if name.endswith("_delay")]:
            if not abs(point[name]) < decks.SEQUENCE_STEP_NS * 1e-9:
                raise RunError(f"{where}: {name} of point {key} is {point[name]:g} s")
    return points


def parse_charge(output, where):
    found = [line for line in output.splitlines() if line.startswith("charge")]
    if len(found) != 1:
        raise RunError(f"{where}: {len(found)} charge lines")
    return numbers(found[0][len("charge"):], 2, where)


def parse_static(output, inputs, where):
    """Supply current drawn at every input vector, in amperes"""
    states = {}
    for line in output.splitlines():
        if line.startswith("state "):
            words = line.split()
            if len(words) != 3:
                raise RunError(f"{where}: unreadable '{line}'")
            try:
                states[words[1]] = -float(words[2])
            except ValueError:
                raise RunError(f"{where}: unreadable number in '{line}'") from None
    if len(states) != max(1, 2 ** len(inputs)):
        raise RunError(f"{where}: {len(states)} of {2 ** len(inputs)} states printed")
    return states, parse_pincap(output, where)


def parse_pincap(output, where):
    """Capacitances that a static deck prints, by pin, in farads"""
    found = {}
    for line in output.splitlines():
        if line.startswith("pincap "):
            words = line.split()
            if len(words) != 3:
                raise RunError(f"{where}: unreadable '{line}'")
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise RunError(f"{where}: unreadable number in '{line}'") from None
    return found


def run_jobs(jobs, workers):
    """Run (key, folder, deck, parser) jobs in parallel; results by key and the core seconds"""
    results, seconds = {}, 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(simulate, folder, text) for key, folder, text, _ in jobs}
        parsers = {key: (folder, parser) for key, folder, _, parser in jobs}
        for key, future in futures.items():
            output, used = future.result()
            seconds += used
            folder, parser = parsers[key]
            results[key] = parser(output, f"{folder}/deck.log")
    return results, seconds
