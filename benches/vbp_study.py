# VBP levers on the block ripple bench

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char.corners import corners as corner_table  # noqa: E402
DECK = ROOT / "benches/block_ripple.sp"
FOLDER = ROOT / "build/vbp_study"

# Where each lever's lines go: after the csl block's bias
ANCHOR = ".nodeset v(c_iref)={vdd/2} v(vbp)={vdd/2}\n"

# Block core: six rows of 5.04 um over about 80 um, half of it under free
# top metals, at the MIM's 1.5 fF per square um
MIM_FARADS = 1.8e-12

# A four-site decoupling cell holds csl_tap's MP_CAP, and the block's 426
# filler sites hold 106 of them
DECAP_CELLS = 106


def decap_lines(count=DECAP_CELLS):
    return (f"* Lever: {count} four-site VBP capacitors where the fillers go\n"
            f"xdecaps vcsl vbp vcsl vcsl sg13_lv_pmos w=0.8u l=1.01u ng=1 m={count}\n")


def mim_lines(farads=MIM_FARADS):
    return f"* Lever: a MIM capacitor from VBP to VDD over the rows, ideal\ncmim vbp vcsl {farads:g}\n"


def bias_lines(count):
    """count - 1 more csl_bias on VBP, each with its own IREF, which lowers VBP's impedance count times"""
    lines = [f"* Lever: VBP's diode carries {count} unit currents"]
    for index in range(2, count + 1):
        lines += [f"iref{index} vcsl c_iref{index} {{iunit}}",
                  f".nodeset v(c_iref{index})={{vdd/2}}",
                  f"xcsl_bias{index} c_iref{index} vcsl 0 0 vbp csl_bias"]
    return "\n".join(lines) + "\n"


LEVERS = {
    "base": "",
    "decap": decap_lines(),
    "mim": mim_lines(),
    "bias4": bias_lines(4),
    "all": decap_lines() + mim_lines() + bias_lines(4),
}


# Levers on the cells' wiring, which edit the extracted netlists of a base
# run: the csl_dffr_1 wiring between CKB and VBP moved onto VDD, as if CKB
# were routed off the VBP track with VDD between them
WIRING = {
    "ckb_off": ("", [("csl_dffr_1", "ckb")]),
    "ckb_off_all": (decap_lines() + mim_lines(), [("csl_dffr_1", "ckb")]),
}


class StudyError(Exception):
    pass


def rewire(text, cell, net, to="VDD"):
    """The netlist with every wiring capacitor of a cell between net and VBP moved from VBP to another net"""
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise StudyError(f"no subcircuit {cell}")
    body = match.group(0)
    pattern = re.compile(rf"^(C\w+) (?:VBP {net}|{net} VBP) (\S+)$", re.M)
    found = pattern.findall(body)
    if not found:
        raise StudyError(f"{cell} has no wiring capacitor between {net} and VBP")
    body = pattern.sub(lambda item: f"{item.group(1)} {to} {net} {item.group(2)}", body)
    return text[:match.start()] + body + text[match.end():]


def variant(text, lines):
    """The deck with a lever's lines after the csl block's bias"""
    if text.count(ANCHOR) != 1:
        raise StudyError(f"the deck holds the anchor {ANCHOR.strip()!r} {text.count(ANCHOR)} times, not once")
    return text.replace(ANCHOR, ANCHOR + lines)


def config(names):
    """A configuration that adds one bench for each lever to the sign-off's"""
    text = 'include = ["signoff/csl.toml"]\n'
    for name in names:
        text += (f'\n[[bench]]\nname = "block_{name}"\ndeck = "build/vbp_study/block_{name}.sp"\n'
                 f'post = "python3 benches/block_ripple.py"\nminutes = 60\n')
    return text


def run(name, corner):
    command = ["signoff", "sim", "build/vbp_study/csl.toml", f"block_{name}", "--corner", corner,
               "--out", f"build/vbp_study/runs/{name}_{corner}"]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=([-0-9.e+]+)", result.stdout))
    return name, corner, result.returncode, figures, result.stdout


def run_wiring(name, corner):
    """A wiring lever on a copy of the base run's deck and netlists, by ngspice and the post script"""
    base = ROOT / f"build/vbp_study/runs/base_{corner}/spec/block_base/{corner}"
    folder = ROOT / f"build/vbp_study/runs/{name}_{corner}"
    lines, edits = WIRING[name]
    if not (base / "run.sp").is_file():
        return name, corner, 1, {}, f"no base run in {base}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = (base / "cells.spice").read_text()
    for cell, net in edits:
        cells = rewire(cells, cell, net)
    (folder / "cells.spice").write_text(cells)
    deck = (base / "run.sp").read_text()
    (folder / "run.sp").write_text(variant(deck, lines) if lines else deck)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    (folder / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        return name, corner, 1, {}, simulation.stdout[-2000:]
    params = corner_table()[corner]
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(params["vdd"]),
                       **{f"SIGNOFF_{key.upper()}": str(value) for key, value in params["params"].items()})
    post = subprocess.run([sys.executable, str(ROOT / "benches/block_ripple.py")], cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    return name, corner, post.returncode, figures, post.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="VBP levers on the block ripple bench")
    parser.add_argument("--levers", default=",".join(LEVERS))
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(argv)
    names = options.levers.split(",")
    try:
        unknown = [name for name in names if name not in LEVERS and name not in WIRING]
        if unknown:
            raise StudyError(f"no lever {', '.join(unknown)}")
        text = DECK.read_text()
        FOLDER.mkdir(parents=True, exist_ok=True)
        decks = [name for name in names if name in LEVERS]
        for name in decks:
            (FOLDER / f"block_{name}.sp").write_text(variant(text, LEVERS[name]))
        if decks:
            (FOLDER / "csl.toml").write_text(config(decks))
    except (StudyError, OSError) as error:
        print(f"vbp study: error: {error}", file=sys.stderr)
        return 1
    jobs = [(name, corner) for name in names for corner in options.corners.split(",")]
    failed = 0
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        runs = lambda job: run(*job) if job[0] in LEVERS else run_wiring(*job)  # noqa: E731
        for name, corner, status, figures, output in pool.map(runs, jobs):
            wanted = ("csl_wrong_counts", "csl_line_ua", "kit_line_ua", "line_over_kit_pct", "csl_pp_ua",
                      "pp_over_kit_pct", "csl_mean_ua", "vbp_pp_mv")
            if status != 0 or not all(key in figures for key in wanted):
                failed += 1
                print(f"vbp study: {name} at {corner} failed:\n{output}")
                continue
            print(f"vbp study: {name} {corner} " + " ".join(f"{key}={figures[key]}" for key in wanted), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
