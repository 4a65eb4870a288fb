# Cells, pins and arcs of the library

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Logic of every cell. An arc is (input, output, sense, other inputs held
# at the level that lets the input through).
LOGIC = {
    "csl_inv_1": {"function": {"Y": "!A"}, "arcs": [("A", "Y", "negative_unate", {})]},
    "csl_inv_2": {"function": {"Y": "!A"}, "arcs": [("A", "Y", "negative_unate", {})]},
    "csl_buf_1": {"function": {"X": "A"}, "arcs": [("A", "X", "positive_unate", {})]},
    "csl_nand2_1": {"function": {"Y": "!(A&B)"},
                    "arcs": [("A", "Y", "negative_unate", {"B": 1}), ("B", "Y", "negative_unate", {"A": 1})]},
    "csl_tie": {"function": {"HI": "1", "LO": "0"}, "arcs": []},
    "csl_dffr_1": {"function": {"Q": "IQ"}, "arcs": [],
                   "ff": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}},
    "csl_dffs_1": {"function": {"Q": "IQ"}, "arcs": [],
                   "ff": {"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"}},
    "csl_edff_1": {"function": {"Q": "IQ"}, "arcs": [],
                   "ff": {"clocked_on": "CLK", "next_state": "(D&DE)|(IQ&!DE)", "enable": "DE"}},
    "csl_bias": {"function": {}, "arcs": []},
    "csl_tap": {"function": {}, "arcs": []},
    "csl_fill": {"function": {}, "arcs": []},
}

# Ports that are no logic signal and stay out of the Liberty, as the kit's
# cells leave out their supplies
SUPPLY_PORTS = {"VDD", "GND", "SUB", "VBP"}

# The unit current's source, as csl_inv_1 draws it
UNIT_SOURCE = "MP_SRC"


class CellError(Exception):
    pass


def read_cdl(cell, folder=ROOT / "cells"):
    """Ports in order, pin directions and devices of a hand CDL"""
    path = Path(folder) / f"{cell}.cdl"
    if not path.is_file():
        raise CellError(f"{path}: no CDL")
    ports, directions, devices = None, {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            if len(words) < 2 or words[1] != cell:
                raise CellError(f"{path}: .SUBCKT names {words[1:2]}, not {cell}")
            ports = words[2:]
        elif words[0].upper() == "*.PININFO":
            for item in words[1:]:
                name, _, kind = item.partition(":")
                if kind not in ("I", "O", "B"):
                    raise CellError(f"{path}: unreadable pin '{item}'")
                directions[name] = kind
        elif words[0][0] in "Mm" and ports is not None:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            if len(words) < 6 or not {"w", "l"} <= set(sizes):
                raise CellError(f"{path}: unreadable device '{line}'")
            devices.append({"name": words[0], "nets": words[1:5], "model": words[5],
                            "w": si(sizes["w"]), "l": si(sizes["l"]), "m": int(sizes.get("m", 1))})
    if ports is None:
        raise CellError(f"{path}: no .SUBCKT line")
    if set(ports) != set(directions):
        raise CellError(f"{path}: .PININFO and .SUBCKT name different pins")
    return ports, directions, devices


def si(text):
    """A SPICE number with its scale suffix"""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if not match or match.group(2).lower() not in scale:
        raise CellError(f"unreadable number '{text}'")
    return float(match.group(1)) * scale[match.group(2).lower()]


def unit_currents(devices, unit_width):
    """Unit currents of a cell: the width of its sources over the unit source's

    A source is a PMOS with its gate on VBP and its drain off VDD, so the
    VBP capacitors (drain on VDD) draw none.
    """
    width = sum(device["w"] * device["m"] for device in devices
                if device["model"] == "sg13_lv_pmos" and device["nets"][1] == "VBP" and device["nets"][0] != "VDD")
    units = width / unit_width
    if abs(units - round(units)) > 1e-6:
        raise CellError(f"source width {width * 1e6:.3f} um is no whole number of unit sources")
    return round(units)


def flop_async(cell):
    """A flip-flop's asynchronous pin and what it does to Q, or (None, None)"""
    ff = cell["ff"] or {}
    for kind in ("clear", "preset"):
        if kind in ff:
            return ff[kind].lstrip("!"), kind
    return None, None


def data_pins(cell):
    """Pins that the next state reads: D, and the enable where there is one"""
    ff = cell["ff"]
    return ["D"] + ([ff["enable"]] if "enable" in ff else [])


def describe(cell, folder=ROOT / "cells"):
    """Everything the characteriser and the writer need of a cell"""
    if cell not in LOGIC:
        raise CellError(f"{cell}: not a cell of the library")
    ports, directions, devices = read_cdl(cell, folder)
    _, _, unit_devices = read_cdl("csl_inv_1", folder)
    unit = [device for device in unit_devices if device["name"] == UNIT_SOURCE]
    if len(unit) != 1:
        raise CellError("csl_inv_1 has no single MP_SRC")
    logic = LOGIC[cell]
    pins = [port for port in ports if port not in SUPPLY_PORTS or cell == "csl_bias" and port == "VBP"]
    return {
        "name": cell,
        "ports": ports,
        "pins": pins,
        "directions": {pin: directions[pin] for pin in pins},
        "units": unit_currents(devices, unit[0]["w"] * unit[0]["m"]),
        "function": logic["function"],
        "arcs": logic["arcs"],
        "ff": logic.get("ff"),
        "inputs": [] if cell == "csl_bias" else [pin for pin in pins if directions[pin] == "I"],
    }
