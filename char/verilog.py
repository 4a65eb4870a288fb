# Specify delays of the Verilog models from the typical Liberty

import argparse
import re
import sys
from pathlib import Path

from . import decks

ROOT = Path(__file__).resolve().parent.parent
NOTE = ("// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest "
        "value of each constraint table, written by python3 -m char.verilog")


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


def timing_groups(text):
    """Each cell of a Liberty text with its (pin, timing group) pairs"""
    found = []
    for match in re.finditer(r"\bcell\s*\((\w+)\)", text):
        body = block(text, match.start())
        groups = []
        for pin in re.finditer(r"\bpin\s*\((\w+)\)", body):
            pin_body = block(body, pin.start())
            for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
                groups.append((pin.group(1), block(pin_body, timing.start())))
        found.append((match.group(1), groups))
    return found


def delays(liberty):
    """Cell to {(input, output): (rise, fall)} in ns, from a Liberty file"""
    found = {}
    for cell, groups in timing_groups(Path(liberty).read_text()):
        arcs = {}
        for pin, group in groups:
            present = [name for name in ("cell_rise", "cell_fall") if re.search(rf"\b{name}\s*\(", group)]
            if not present:
                continue
            related = re.search(r'related_pin\s*:\s*"(\w+)"', group)
            if not related:
                raise VerilogError(f"{cell}: a timing group of {pin} has no related_pin")

            # A clear or preset arc has one edge, which stands for both
            values = {name: middle(group, name) for name in present}
            arcs[(related.group(1), pin)] = (values.get("cell_rise", values.get("cell_fall")),
                                             values.get("cell_fall", values.get("cell_rise")))
        found[cell] = arcs
    if not found:
        raise VerilogError(f"{liberty}: no cells")
    return found


def greatest(group, name):
    """The largest value of a constraint table, or None when the group has none"""
    match = re.search(rf"\b{name}\s*\(\w+\)\s*\{{\s*(?:index_\d\s*\([^)]*\)\s*;\s*)*values\s*\((.*?)\);", group, re.S)
    if not match:
        return None
    rows = re.findall(r'"([^"]*)"', match.group(1))
    if not rows:
        raise VerilogError(f"{name} table has no values")
    return max(float(word) for row in rows for word in row.split(","))


def checks(liberty):
    """Cell to its timing check lines, each the largest value of its Liberty table"""
    found = {}
    for cell, groups in timing_groups(Path(liberty).read_text()):
        figures = {}
        for pin, group in groups:
            kind = re.search(r"timing_type\s*:\s*(\w+)\s*;", group)
            related = re.search(r'related_pin\s*:\s*"(\w+)"', group)
            if not kind or kind.group(1) not in ("setup_rising", "hold_rising", "recovery_rising",
                                                 "removal_rising", "min_pulse_width"):
                continue
            if not related:
                raise VerilogError(f"{cell}: a {kind.group(1)} group of {pin} has no related_pin")
            for edge in ("rise", "fall"):
                value = greatest(group, f"{edge}_constraint")
                if value is not None:
                    figures[(kind.group(1), pin, related.group(1), edge)] = value
        lines = []
        for (kind, pin, related, edge), setup in sorted(figures.items()):
            sense = "posedge" if edge == "rise" else "negedge"
            if kind == "setup_rising":
                hold = figures.get(("hold_rising", pin, related, edge))
                if hold is None:
                    raise VerilogError(f"{cell}: setup of {pin} {edge} has no hold")
                lines.append(f"$setuphold(posedge {related}, {sense} {pin}, {setup:.4f}, {hold:.4f});")
            elif kind == "recovery_rising":
                removal = figures.get(("removal_rising", pin, related, edge))
                if removal is None:
                    raise VerilogError(f"{cell}: recovery of {pin} has no removal")
                lines.append(f"$recrem({sense} {pin}, posedge {related}, {setup:.4f}, {removal:.4f});")
            elif kind == "min_pulse_width":
                lines.append(f"$width({sense} {pin}, {setup:.4f});")
        found[cell] = lines
    return found


def rewrite(path, arcs, checks=()):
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
    text = re.sub(r"^\t\t\$(setuphold|recrem|width)\(.*\n", "", text, flags=re.M)
    if checks:
        if text.count("\tendspecify") != 1:
            raise VerilogError(f"{path}: no single endspecify for the timing checks")
        text = text.replace("\tendspecify", "".join(f"\t\t{line}\n" for line in checks) + "\tendspecify")
    text = re.sub(r"^\t// (Zero until the characteriser writes the typical Liberty|Specify delays: .*)$",
                  "\t" + NOTE, text, flags=re.M)
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="specify delays of verilog/ from the typical Liberty")
    parser.add_argument("liberty")
    parser.add_argument("--folder", default=str(ROOT / "verilog"))
    options = parser.parse_args(argv)
    try:
        limits = checks(options.liberty)
        for cell, arcs in delays(options.liberty).items():
            path = Path(options.folder) / f"{cell}.v"
            if not arcs:
                continue
            if not path.is_file():
                raise VerilogError(f"{path}: no model")
            rewrite(path, arcs, limits.get(cell, ()))
            print(f"verilog: {path.name}: {len(arcs)} arcs, {len(limits.get(cell, ()))} timing checks")
    except (VerilogError, OSError, ValueError) as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
