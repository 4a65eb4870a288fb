"""Stage sizing study"""

import argparse
import concurrent.futures
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss": ("ss", 1.08, 125),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "ff_cold": ("ff", 1.32, -40),
}

BENCHES = ("levels", "headroom", "delay")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def stage_netlists(point):
    """Schematic csl_bias and csl_inv_1 of one point, kit model instances"""
    um = lambda value: f"{value:.3f}u"
    source = f"w={um(point['src_w'])} l={um(point['src_l'])} ng={point['src_ng']}"
    diode = f"w={um(point['diode_w'])} l={um(point['diode_l'])} ng=1"
    single = f"w={um(point['input_w'])} l=0.13u ng=1"
    mirror = f"w={um(point['bias_w'])} l=2u ng=1"
    return f"""
.subckt csl_bias iref vdd gnd sub vbp
XMN_REF iref iref gnd sub sg13_lv_nmos {mirror}
XMN_MIR vbp iref gnd sub sg13_lv_nmos {mirror}
XMP_BIAS vbp vbp vdd vdd sg13_lv_pmos {source}
.ends
.subckt csl_inv_1 y a vdd gnd sub vbp
XMP_SRC y vbp vdd vdd sg13_lv_pmos {source}
XMN_DIODE y y gnd sub sg13_lv_nmos {diode}
XMN_IN y a gnd sub sg13_lv_nmos {single}
.ends
"""


def run_bench(bench, point, corner, folder):
    """One ngspice run of a bench deck on the point's schematic"""
    process, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")

    # Deck with the point's reference current and the corner's header
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = re.sub(r"^iref vdd iref \S+", f"iref vdd iref {point['iunit'] * 1e6:.4g}u", deck, flags=re.M)
    deck = deck.replace("{vdd}", f"{vdd}")
    title, body = deck.split("\n", 1)
    header = f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n{stage_netlists(point)}\n"
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed in {folder}")
    return figures


def electrical(point, folder):
    """Every bench at every corner, or the first failure's message"""
    rows = {}
    for corner in CORNERS:
        for bench in BENCHES:
            figures = run_bench(bench, point, corner, folder / corner / bench)
            for name, value in figures.items():
                rows[f"{corner}.{bench}.{name}"] = value
    return rows


def worst(rows):
    """Worst corner of each specification figure"""
    pick = lambda key, func: func(value for name, value in rows.items() if name.endswith(key))
    return {
        "vol_max": pick(".levels.vol", max),
        "swing_min": pick(".levels.swing", min),
        "nm_l_min": pick(".levels.nm_l", min),
        "nm_h_min": pick(".levels.nm_h", min),
        "headroom_min": pick(".headroom.ratio_pct", min),
        "tphl_cold": rows["ss_cold.delay.tphl_ns"],
        "tplh_cold": rows["ss_cold.delay.tplh_ns"],
        "voh_max": pick(".levels.voh", max),
        "voh_min": pick(".levels.voh", min),
    }


def nanometres(value_um):
    return f"{round(value_um * 1000)}n"


def cdl_sizes(point, finger_max_um=1.68):
    """Device size strings of one point"""
    source = f"w={nanometres(point['src_w'])} l={nanometres(point['src_l'])} ng={point['src_ng']}"
    diode = f"w={nanometres(point['diode_w'])} l={nanometres(point['diode_l'])} ng=1"
    single = f"w={nanometres(point['input_w'])} l=130n ng=1"
    legs = max(1, -(-round(2 * point['input_w'] * 1000) // round(finger_max_um * 1000)))
    stacked = f"w={nanometres(2 * point['input_w'] / legs)} l=130n ng=1"
    return source, diode, single, stacked, legs


def inv_cdl(point):
    source, diode, single, _, _ = cdl_sizes(point)
    return f""".SUBCKT csl_inv_1 Y A VDD GND SUB VBP
*.PININFO A:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 {source}
MN_DIODE Y Y GND SUB sg13_lv_nmos m=1 {diode}
MN_IN Y A GND SUB sg13_lv_nmos m=1 {single}
.ENDS
"""


def dffr_cdl(point, finger_max_um=1.68):
    """csl_dffr_1 of one point: two-deep branches in as many legs as the band needs"""
    source, diode, single, stacked, legs = cdl_sizes(point, finger_max_um)
    lines = [".SUBCKT csl_dffr_1 Q CLK D RESET_B VDD GND SUB VBP",
             "*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B GND:B SUB:B VBP:I"]

    def stage(name, output, singles, branches):
        lines.append(f"MP_{name} {output} VBP VDD VDD sg13_lv_pmos m=1 {source}")
        lines.append(f"MN_{name}_DIODE {output} {output} GND SUB sg13_lv_nmos m=1 {diode}")
        for gate in singles:
            lines.append(f"MN_{name}_{gate} {output} {gate} GND SUB sg13_lv_nmos m=1 {single}")
        for prefix, upper, lower in branches:
            for leg in range(legs):
                node = f"{prefix}{leg}"
                lines.append(f"MN_{name}_{upper}{prefix[-1]}{leg} {output} {upper} {node} SUB sg13_lv_nmos m=1 {stacked}")
                lines.append(f"MN_{name}_{lower}{prefix[-1]}{leg} {node} {lower} GND SUB sg13_lv_nmos m=1 {stacked}")

    stage("CKB", "CKB", ["CLK"], [])
    stage("R", "R", ["RESET_B"], [])
    stage("MB", "MB", [], [("MA", "D", "CKB"), ("MB", "M", "CLK"), ("MC", "D", "M")])
    stage("M", "M", ["MB", "R"], [])
    stage("SB", "SB", [], [("SA", "Q", "CKB"), ("SB", "M", "CLK"), ("SC", "Q", "M")])
    stage("Q", "Q", ["SB", "R"], [])
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
