# CSL levels of every corner

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/csl.limits.toml"
LOGS = ROOT / "build/signoff/csl/spec/levels"

# Corner param and the levels bench figure it comes from
NAMES = {"csl_vol": "vol", "csl_voh": "voh", "csl_vil": "vil", "csl_vih": "vih"}
TOLERANCE = 0.005


class LevelsError(Exception):
    pass


def corners(limits):
    """Corner names in the order of the limits file"""
    with open(limits, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def params(limits):
    """Corner name to its params"""
    with open(limits, "rb") as handle:
        return {corner["name"]: corner.get("params", {}) for corner in tomllib.load(handle)["corner"]}


def read_log(path):
    """The four levels printed by one run of benches/levels.sp"""
    if not path.is_file():
        raise LevelsError(f"{path}: no levels log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(vol|voh|vil|vih) = (\S+)$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LevelsError(f"{path}: unreadable value in '{line}'")
    missing = [name for name in NAMES.values() if name not in found]
    if missing:
        raise LevelsError(f"{path}: no {', '.join(missing)}")
    if not found["vol"] < found["vil"] < found["vih"] < found["voh"]:
        raise LevelsError(f"{path}: levels out of order: {found}")
    return found


def measured(limits, logs):
    """Corner name to the levels of its run"""
    return {corner: read_log(Path(logs) / corner / "run.log") for corner in corners(limits)}


def rounded(levels):
    """Params from levels in whole mV

    The drive levels go to the nearest mV. VIL goes down and VIH up, so an
    output is judged no more loosely than the unrounded threshold would.
    """
    millivolts = {name: round(value * 1000, 6) for name, value in levels.items()}
    return {
        "csl_vol": round(millivolts["vol"]) / 1000,
        "csl_voh": round(millivolts["voh"]) / 1000,
        "csl_vil": math.floor(millivolts["vil"]) / 1000,
        "csl_vih": math.ceil(millivolts["vih"]) / 1000,
    }


def compare(limits, logs, tolerance=TOLERANCE):
    """Lines of the comparison and the count of params off by more than the tolerance"""
    written = params(limits)
    lines, misses = [], 0
    for corner, levels in measured(limits, logs).items():
        for param, figure in NAMES.items():
            if param not in written[corner]:
                lines.append(f"{corner} {param}: not in {limits}")
                misses += 1
                continue
            difference = written[corner][param] - levels[figure]
            verdict = "ok" if abs(difference) <= tolerance else "off"
            misses += verdict == "off"
            lines.append(f"{corner} {param}: written {written[corner][param]:.3f} V, "
                         f"levels {levels[figure]:.4f} V, {verdict}")
    return lines, misses


def inline(table):
    """A TOML inline table of numbers"""
    return "{" + ", ".join(f"{key} = {value:g}" for key, value in table.items()) + "}"


def write(limits, logs):
    """Replace the levels in every corner's params, keeping its other params"""
    text = Path(limits).read_text()
    written = params(limits)
    for corner, levels in measured(limits, logs).items():
        table = dict(written[corner])
        table.update(rounded(levels))
        block = re.search(rf'^name = "{re.escape(corner)}"\n(?:(?!\[\[)[^\n]+\n)*', text, re.M)
        if not block:
            raise LevelsError(f"{limits}: no corner {corner}")
        body = block.group(0)
        if re.search(r"^params = .*$", body, re.M):
            body = re.sub(r"^params = .*$", f"params = {inline(table)}", body, count=1, flags=re.M)
        else:
            body += f"params = {inline(table)}\n"
        text = text[:block.start()] + body + text[block.end():]
    Path(limits).write_text(text)
    return params(limits)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CSL levels of every corner, from the levels bench")
    parser.add_argument("action", choices=["check", "write"])
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--logs", default=str(LOGS))
    options = parser.parse_args(argv)
    try:
        if options.action == "write":
            for corner, table in write(options.limits, options.logs).items():
                print(f"levels: {corner} {inline(table)}")
            return 0
        lines, misses = compare(options.limits, options.logs)
    except (LevelsError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"levels: cannot check: {error}")
        return 1
    for line in lines:
        print(f"levels: {line}")
    if misses:
        print(f"levels: {misses} params differ from the levels bench by more than {TOLERANCE * 1000:g} mV")
        return 1
    print("levels: every corner's params agree with the levels bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
