# Corners of the library, with the unit current and the CSL levels

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/csl.limits.toml"
LEVELS = ROOT / "signoff/csl.levels.toml"

NEEDED = ("iunit", "csl_vol", "csl_voh", "csl_vil", "csl_vih")


class CornerError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CornerError(f"{path}: cannot read: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: garbled: {error}")


def corners(limits=LIMITS, levels=LEVELS):
    """Corner name to process, vdd, temp and params, in the order of the limits"""
    found = {}
    for corner in load(limits).get("corner", []):
        found[corner["name"]] = {"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
                                 "temp": corner["temp"], "params": dict(corner.get("params", {}))}
    for corner in load(levels).get("corner", []):
        if corner.get("name") not in found:
            raise CornerError(f"{levels}: corner {corner.get('name')} is not in {limits}")
        found[corner["name"]]["params"].update(corner.get("params", {}))
    if not found:
        raise CornerError(f"{limits}: no corners")
    for corner in found.values():
        missing = [name for name in NEEDED if name not in corner["params"]]
        if missing:
            raise CornerError(f"corner {corner['name']}: no {', '.join(missing)}")
        corner["vol"] = corner["params"]["csl_vol"]
        corner["voh"] = corner["params"]["csl_voh"]
        corner["iunit"] = corner["params"]["iunit"]
    return found


def header(corner):
    """Model and temperature lines of a corner, as the sign-off's decks carry them"""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param iunit={corner['iunit']}",
    ]
    return "\n".join(lines) + "\n"
