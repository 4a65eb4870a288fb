# Specify delays of the Verilog models from the typical Liberty

import argparse
import re
import sys
from pathlib import Path

from . import decks

ROOT = Path(__file__).resolve().parent.parent
NOTE = "// Specify delays: the middle point of the typical Liberty's tables, written by python3 -m char.verilog"


class VerilogError(Exception):
    pass


def block(text, start):
    """The text of the group that opens at the first '{' after start"""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[opening + 1:position]
    raise VerilogError("unbalanced braces")


def middle(group, name):
    """The middle value of a table in a timing group"""
    match = re.search(rf"\b{name}\s*\(\w+\)\s*\{{\s*values\s*\((.*?)\);", group, re.S)
    if not match:
        raise VerilogError(f"no {name} table")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    values = [[float(word) for word in row.split(",")] for row in rows]
    if len(values) != len(decks.SLEWS_NS) or any(len(row) != len(decks.LOADS_FF) for row in values):
        raise VerilogError(f"{name} table is not {len(decks.SLEWS_NS)} by {len(decks.LOADS_FF)}")
    return values[decks.MIDDLE[0]][decks.MIDDLE[1]]


def delays(liberty):
    """Cell to {(input, output): (rise, fall)} in ns, from a Liberty file"""
    text = Path(liberty).read_text()
    found = {}
    for match in re.finditer(r"\bcell\s*\((\w+)\)", text):
        cell = match.group(1)
        body = block(text, match.start())
        arcs = {}
        for pin in re.finditer(r"\bpin\s*\((\w+)\)", body):
            pin_body = block(body, pin.start())
            for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
                group = block(pin_body, timing.start())
                if not re.search(r"\bcell_(rise|fall)\s*\(", group):
                    continue
                related = re.search(r'related_pin\s*:\s*"(\w+)"', group)
                if not related:
                    raise VerilogError(f"{cell}: a timing group of {pin.group(1)} has no related_pin")
                fall = middle(group, "cell_fall")
                rise = middle(group, "cell_rise") if re.search(r"\bcell_rise\s*\(", group) else fall
                arcs[(related.group(1), pin.group(1))] = (rise, fall)
        found[cell] = arcs
    if not found:
        raise VerilogError(f"{liberty}: no cells")
    return found


def rewrite(path, arcs):
    """Put the delays into every specify path of a model that has them"""
    text = Path(path).read_text()
    count = 0

    def replace(match):
        nonlocal count
        key = (match.group(2), match.group(3))
        if key not in arcs:
            raise VerilogError(f"{path}: no Liberty arc for {key[0]} to {key[1]}")
        count += 1
        rise, fall = arcs[key]
        return f"{match.group(1)} = ({rise:.4f}, {fall:.4f});"

    text = re.sub(r"(\((?:posedge |negedge )?(\w+) => \((\w+) : [^)]+\)\)) = \([^)]*\);", replace, text)
    used = {key for key in arcs if re.search(rf"\b{key[0]} => \({key[1]} :", text)}
    if count == 0 or used != set(arcs):
        raise VerilogError(f"{path}: {count} specify paths, and no path for {sorted(set(arcs) - used)}")
    text = re.sub(r"^\t// (Zero until the characteriser writes the typical Liberty|Specify delays: .*)$",
                  "\t" + NOTE, text, flags=re.M)
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="specify delays of verilog/ from the typical Liberty")
    parser.add_argument("liberty")
    parser.add_argument("--folder", default=str(ROOT / "verilog"))
    options = parser.parse_args(argv)
    try:
        for cell, arcs in delays(options.liberty).items():
            path = Path(options.folder) / f"{cell}.v"
            if not arcs:
                continue
            if not path.is_file():
                raise VerilogError(f"{path}: no model")
            rewrite(path, arcs)
            print(f"verilog: {path.name}: {len(arcs)} arcs")
    except (VerilogError, OSError, ValueError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
