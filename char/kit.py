# The library's delays and static power beside the kit's nearest cells

import argparse
import os
import re
import sys
from pathlib import Path

from .verilog import block

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# csl cell, its kit neighbour, and the arc compared
PAIRS = [("csl_inv_1", "sg13g2_inv_1", "A", "Y"), ("csl_inv_2", "sg13g2_inv_2", "A", "Y"),
         ("csl_buf_1", "sg13g2_buf_1", "A", "X"), ("csl_nand2_1", "sg13g2_nand2_1", "A", "Y"),
         ("csl_tie", "sg13g2_tiehi", None, None), ("csl_dffr_1", "sg13g2_dfrbp_1", "CLK", "Q")]

# Kit corners beside the library's
CORNERS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff_cold": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# Corners of the flip-flop table. The kit ships no slow corner at -40 C,
# so ss_cold stands beside its slow corner at 125 C.
FLOP_CORNERS = {"tt": CORNERS["tt"], "ss_cold": CORNERS["ss"]}

# The middle point: 0.5 ns input slew, 17.2 fF load; constraints at 0.15 ns
# on both pins
SLEW_NS = 0.5
LOAD_PF = 0.0172
CONSTRAINT_SLEW_NS = 0.15


class KitError(Exception):
    pass


def cell_text(liberty_text, cell):
    match = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", liberty_text)
    if not match:
        raise KitError(f"no cell {cell}")
    return block(liberty_text, match.start())


def indices(text, template_text, name):
    """index_1, index_2 and values of a table, indices from the template where the table has none"""
    match = re.search(rf"\b{name}\s*\((\w+)\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise KitError(f"no {name} table")
    body = match.group(2)
    found = {}
    for key in ("index_1", "index_2"):
        index = re.search(rf'{key}\s*\("([^"]*)"\)', body)
        if not index:
            template = re.search(rf"\b(?:lu_table_template|power_lut_template)\s*\({match.group(1)}\)\s*\{{(.*?)\}}",
                                 template_text, re.S)
            index = template and re.search(rf'{key}\s*\("([^"]*)"\)', template.group(1))
        if not index:
            raise KitError(f"{name}: no {key}")
        found[key] = [float(word) for word in index.group(1).split(",")]
    values_text = re.search(r"values\s*\((.*?)\);", body, re.S)
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', values_text.group(1))]
    if len(rows) != len(found["index_1"]) or any(len(row) != len(found["index_2"]) for row in rows):
        raise KitError(f"{name}: values do not fit the indices")
    return found["index_1"], found["index_2"], rows


def bracket(index, value):
    if not index[0] <= value <= index[-1]:
        raise KitError(f"{value} outside the index {index[0]} to {index[-1]}")
    for position in range(len(index) - 1):
        if index[position] <= value <= index[position + 1]:
            return position
    raise KitError(f"{value} not bracketed")


def interpolate(first, second, rows, x, y):
    """Bilinear value of a table at (x, y)"""
    i, j = bracket(first, x), bracket(second, y)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def arc_delays(liberty_text, cell, related, output):
    """Rise and fall delay of one arc at the middle point, in ns"""
    body = cell_text(liberty_text, cell)
    pin = re.search(rf"\bpin\s*\(\s*\"?{output}\"?\s*\)", body)
    if not pin:
        raise KitError(f"{cell}: no pin {output}")
    for timing in re.finditer(r"\btiming\s*\(\s*\)", block(body, pin.start())):
        group = block(block(body, pin.start()), timing.start())
        if re.search(rf'related_pin\s*:\s*"{related}"', group):
            return tuple(interpolate(*indices(group, liberty_text, name), SLEW_NS, LOAD_PF)
                         for name in ("cell_rise", "cell_fall"))
    raise KitError(f"{cell}: no arc from {related} to {output}")


def group_of(liberty_text, cell, pin, kind, related=None):
    """The timing group of a pin by its timing_type, and related pin where two share a type"""
    body = cell_text(liberty_text, cell)
    found = re.search(rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)", body)
    if not found:
        raise KitError(f"{cell}: no pin {pin}")
    pin_body = block(body, found.start())
    for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
        group = block(pin_body, timing.start())
        if not re.search(rf"timing_type\s*:\s*\"?{kind}\b", group):
            continue
        if related and not re.search(rf'related_pin\s*:\s*"{related}"', group):
            continue
        return group
    raise KitError(f"{cell}: no {kind} group on {pin}")


def line_value(group, template_text, name, x):
    """A one-index table at x, by straight interpolation"""
    match = re.search(rf"\b{name}\s*\((\w+)\)\s*\{{(.*?)\}}", group, re.S)
    if not match:
        raise KitError(f"no {name} table")
    index = re.search(r'index_1\s*\("([^"]*)"\)', match.group(2))
    if not index:
        template = re.search(rf"\blu_table_template\s*\({match.group(1)}\)\s*\{{(.*?)\}}", template_text, re.S)
        index = template and re.search(r'index_1\s*\("([^"]*)"\)', template.group(1))
    if not index:
        raise KitError(f"{name}: no index_1")
    first = [float(word) for word in index.group(1).split(",")]
    values = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", match.group(2), re.S).group(1))
    if len(values) != 1:
        raise KitError(f"{name}: {len(values)} rows in a one-index table")
    row = [float(word) for word in values[0].split(",")]
    if len(row) != len(first):
        raise KitError(f"{name}: values do not fit the index")
    i = bracket(first, x)
    share = (x - first[i]) / (first[i + 1] - first[i])
    return (1 - share) * row[i] + share * row[i + 1]


def flop_rows(csl_text, kit_text, csl="csl_dffr_1", kit="sg13g2_dfrbp_1", slew=CONSTRAINT_SLEW_NS, load=LOAD_PF):
    """Clock to Q, constraints and least pulse widths of both flip-flops, rise then fall, in ns"""
    found = []

    def both(name, pin, kind, related, tables, at):
        pair = []
        for text, cell in ((csl_text, csl), (kit_text, kit)):
            group = group_of(text, cell, pin, kind, related)
            pair.append(tuple(at(group, text, table) for table in tables))
        found.append((name, pair[0], pair[1]))

    def grid(x, y):
        return lambda group, text, name: interpolate(*indices(group, text, name), x, y)

    def line(group, text, name):
        return line_value(group, text, name, slew)

    both("clock to Q", "Q", "rising_edge", "CLK", ("cell_rise", "cell_fall"), grid(slew, load))
    both("setup of D", "D", "setup_rising", "CLK", ("rise_constraint", "fall_constraint"), grid(slew, slew))
    both("hold of D", "D", "hold_rising", "CLK", ("rise_constraint", "fall_constraint"), grid(slew, slew))
    both("recovery of RESET_B", "RESET_B", "recovery_rising", "CLK", ("rise_constraint",), grid(slew, slew))
    both("removal of RESET_B", "RESET_B", "removal_rising", "CLK", ("rise_constraint",), grid(slew, slew))
    both("least CLK high and low", "CLK", "min_pulse_width", "CLK", ("rise_constraint", "fall_constraint"), line)
    both("least RESET_B low", "RESET_B", "min_pulse_width", "RESET_B", ("fall_constraint",), line)
    return found


def flop_table(found):
    lines = ["| Figure | csl_dffr_1 (ns) | sg13g2_dfrbp_1 (ns) |", "|---|---|---|"]
    for name, ours, theirs in found:
        lines.append(f"| {name} | {' / '.join(f'{value:.3f}' for value in ours)} | "
                     f"{' / '.join(f'{value:.3f}' for value in theirs)} |")
    return "\n".join(lines)


def static_nw(liberty_text, cell):
    """cell_leakage_power in nW"""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(\w+)"?', liberty_text)
    scale = {"pW": 1e-3, "nW": 1.0, "uW": 1e3}
    if not unit or unit.group(1) not in scale:
        raise KitError("no leakage_power_unit")
    value = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", cell_text(liberty_text, cell))
    if not value:
        raise KitError(f"{cell}: no cell_leakage_power")
    return float(value.group(1)) * scale[unit.group(1)]


def rows(corner, csl_text, kit_text):
    found = []
    for csl, kit, related, output in PAIRS:
        row = {"csl": csl, "kit": kit, "static_csl": static_nw(csl_text, csl), "static_kit": static_nw(kit_text, kit)}
        if related:
            row["csl_delay"] = arc_delays(csl_text, csl, related, output)
            row["kit_delay"] = arc_delays(kit_text, kit, related, output)
        found.append(row)
    return found


def table(corner, found):
    lines = [f"| Cell | Rise / fall (ns) | Kit cell | Kit rise / fall (ns) | Static power (uW) | Kit leakage (nW) |",
             "|---|---|---|---|---|---|"]
    for row in found:
        delays = " / ".join(f"{value:.3f}" for value in row["csl_delay"]) if "csl_delay" in row else "-"
        kit = " / ".join(f"{value:.3f}" for value in row["kit_delay"]) if "kit_delay" in row else "-"
        lines.append(f"| {row['csl']} | {delays} | {row['kit']} | {kit} | {row['static_csl'] / 1e3:.2f} | "
                     f"{row['static_kit']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="csl delays and static power beside the kit's")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--flop-corners", default=",".join(FLOP_CORNERS))
    options = parser.parse_args(argv)
    try:
        for corner in options.corners.split(","):
            if corner not in CORNERS:
                raise KitError(f"the kit has no Liberty beside corner {corner}")
            csl_text = (ROOT / f"lib/skelvo_csl_{corner}.lib").read_text()
            kit_text = (KIT_LIBS / CORNERS[corner]).read_text()
            print(f"### {corner} beside {CORNERS[corner]}, {SLEW_NS} ns input slew, {LOAD_PF * 1e3:g} fF load\n")
            print(table(corner, rows(corner, csl_text, kit_text)) + "\n")
        for corner in options.flop_corners.split(","):
            if corner not in FLOP_CORNERS:
                raise KitError(f"no kit Liberty is set beside corner {corner}")
            csl_text = (ROOT / f"lib/skelvo_csl_{corner}.lib").read_text()
            kit_text = (KIT_LIBS / FLOP_CORNERS[corner]).read_text()
            print(f"### csl_dffr_1 at {corner} beside sg13g2_dfrbp_1 of {FLOP_CORNERS[corner]}, {CONSTRAINT_SLEW_NS} ns "
                  f"on CLK, D and RESET_B, {LOAD_PF * 1e3:g} fF on Q; rise / fall of Q, D or the pulse\n")
            print(flop_table(flop_rows(csl_text, kit_text)) + "\n")
    except (KitError, OSError, ValueError) as error:
        print(f"kit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
