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


def constraint(liberty_text, cell, pin, kind, slew=CONSTRAINT_SLEW_NS):
    """Rise and fall constraint of a pin's setup_rising or hold_rising group, at one slew of both pins"""
    body = cell_text(liberty_text, cell)
    found = re.search(rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)", body)
    if not found:
        raise KitError(f"{cell}: no pin {pin}")
    pin_body = block(body, found.start())
    for timing in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
        group = block(pin_body, timing.start())
        if re.search(rf"timing_type\s*:\s*\"?{kind}_rising\b", group):
            return tuple(interpolate(*indices(group, liberty_text, name), slew, slew)
                         for name in ("rise_constraint", "fall_constraint"))
    raise KitError(f"{cell}: no {kind}_rising group on {pin}")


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
    options = parser.parse_args(argv)
    try:
        for corner in options.corners.split(","):
            if corner not in CORNERS:
                raise KitError(f"the kit has no Liberty beside corner {corner}")
            csl_text = (ROOT / f"lib/skelvo_csl_{corner}.lib").read_text()
            kit_text = (KIT_LIBS / CORNERS[corner]).read_text()
            print(f"### {corner} beside {CORNERS[corner]}, {SLEW_NS} ns input slew, {LOAD_PF * 1e3:g} fF load\n")
            print(table(corner, rows(corner, csl_text, kit_text)) + "\n")
            print(f"csl_dffr_1 beside sg13g2_dfrbp_1, D rising / falling, {CONSTRAINT_SLEW_NS} ns on CLK and D\n")
            print("| Constraint | csl_dffr_1 (ns) | sg13g2_dfrbp_1 (ns) |\n|---|---|---|")
            for kind in ("setup", "hold"):
                ours = constraint(csl_text, "csl_dffr_1", "D", kind)
                theirs = constraint(kit_text, "sg13g2_dfrbp_1", "D", kind)
                print(f"| {kind} | {ours[0]:.3f} / {ours[1]:.3f} | {theirs[0]:.3f} / {theirs[1]:.3f} |")
            print()
    except (KitError, OSError, ValueError) as error:
        print(f"kit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
