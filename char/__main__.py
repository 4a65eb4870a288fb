# Characteriser command line

import argparse
import os
import sys
import time
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

from . import cells, constraints, corners, decks, liberty, run

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ["csl_inv_1", "csl_inv_2", "csl_buf_1", "csl_nand2_1", "csl_tie", "csl_dffr_1",
           "csl_bias", "csl_tap", "csl_fill", "csl_dffs_1", "csl_edff_1"]

# Levels of the other inputs while a pin without an arc is ramped
HELD = {"csl_dffr_1": {"CLK": {"RESET_B": 1}, "D": {"RESET_B": 1}, "RESET_B": {}},
        "csl_dffs_1": {"CLK": {"SET_B": 1}, "D": {"SET_B": 1}, "SET_B": {}},
        "csl_edff_1": {"CLK": {"DE": 1}, "D": {"DE": 1}, "DE": {}}}


def jobs_of(cell, corner, netlists, folder):
    """Every ngspice job of one cell at one corner"""
    name = cell["name"]
    found = []
    for arc in cell["arcs"]:
        key = (corner["name"], name, "arc", arc[0])
        text = decks.arc_deck(cell, arc, corner, netlists)
        found.append((key, folder / f"{name}_{arc[0]}", text, run.parse_arc))
    if cell["ff"]:
        key = (corner["name"], name, "flop", "")
        kind = cells.flop_async(cell)[1]
        found.append((key, folder / f"{name}_flop", decks.flop_deck(cell, corner, netlists),
                      lambda output, where, kind=kind: run.parse_flop(output, where, kind)))
    covered = {arc[0] for arc in cell["arcs"]}
    for pin in cell["inputs"]:
        if pin not in covered:
            key = (corner["name"], name, "pin", pin)
            text = decks.pin_deck(cell, pin, corner, netlists, HELD.get(name, {}).get(pin, {}))
            found.append((key, folder / f"{name}_pin_{pin}", text, run.parse_charge))
    key = (corner["name"], name, "static", "")
    inputs = cell["inputs"]
    text = decks.static_deck(cell, corner, netlists)
    found.append((key, folder / f"{name}_static", text,
                  lambda output, where, inputs=inputs: run.parse_static(output, inputs, where)))
    return found


def figures_of(cell, corner, results):
    """Capacitance, arcs and static currents of one cell at one corner"""
    swing = corner["voh"] - corner["vol"]
    figures = {"arcs": {}, "capacitance": {}, "static": {}}
    for arc in cell["arcs"]:
        points = results[(corner["name"], cell["name"], "arc", arc[0])]
        figures["arcs"][arc[0]] = points
        middle = points[decks.MIDDLE]
        figures["capacitance"][arc[0]] = (-middle["qin1"] / swing, middle["qin2"] / swing)
    for pin in cell["inputs"]:
        key = (corner["name"], cell["name"], "pin", pin)
        if key in results:
            rise, fall = results[key]
            figures["capacitance"][pin] = (-rise / swing, fall / swing)
    if cell["ff"]:
        figures["flop"] = results[(corner["name"], cell["name"], "flop", "")]
    figures["static"], pincaps = results[(corner["name"], cell["name"], "static", "")]
    for pin, value in pincaps.items():
        figures["capacitance"][pin] = (value, value)
    if cell["name"] == "csl_bias" and "IREF" not in pincaps:
        raise run.RunError(f"csl_bias at {corner['name']}: no IREF capacitance printed")
    for pin, (rise, fall) in figures["capacitance"].items():
        if not (0 < rise < 1e-12 and 0 < fall < 1e-12):
            raise run.RunError(f"{cell['name']} pin {pin} at {corner['name']}: capacitance {rise:g}, {fall:g} F")
    return figures


def constraint_tables(described, names, known, paths, results, workers):
    """Constraint tables of every flip-flop at every corner, one job a table; and the core seconds"""
    jobs = []
    for name in names:
        for cell in described:
            if not cell["ff"]:
                continue
            points = results[(name, cell["name"], "flop", "")]
            netlists = [paths["csl_bias"], paths[cell["name"]]]
            for case in constraints.cases(cell):
                figure, load = constraints.reference_figure(case), constraints.load_index(case)
                references = [points[(decks.SLEWS_NS.index(slew), load)][figure] for slew in constraints.SLEWS_NS]
                folder = ROOT / "build/char" / name / f"{cell['name']}_{case[0]}_{case[1]}"
                jobs.append(((name, cell["name"], case[0], case[1]),
                             (cell, known[name], netlists, case, references, folder)))
    found, seconds = {}, 0.0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(constraints.table, *arguments) for key, arguments in jobs}
        for key, future in futures.items():
            values, used, count = future.result()
            found[key] = values
            seconds += used
    return found, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the csl library from ngspice runs")
    parser.add_argument("--corners", default="tt", help="comma-separated corner names, or 'all'")
    parser.add_argument("--cells", default=",".join(LIBRARY))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--lef", default="lef")
    options = parser.parse_args(argv)
    begin = time.time()
    try:
        known = corners.corners()
        names = list(known) if options.corners == "all" else options.corners.split(",")
        for name in names:
            if name not in known:
                raise corners.CornerError(f"no corner {name}")
        described = [cells.describe(name) for name in options.cells.split(",")]
        print(f"char: extracting {len(described)} cells with signoff extract", flush=True)
        paths = run.extract([cell["name"] for cell in described])
        prints = {cell["name"]: run.fingerprint(paths[cell["name"]]) for cell in described}

        # Every job of every corner in one pool
        jobs = []
        for name in names:
            folder = ROOT / "build/char" / name
            for cell in described:
                netlists = [paths["csl_bias"]] if cell["name"] == "csl_bias" else [paths["csl_bias"], paths[cell["name"]]]
                jobs += jobs_of(cell, known[name], netlists, folder)
        print(f"char: {len(jobs)} ngspice jobs at {', '.join(names)} on {options.workers} workers", flush=True)
        results, seconds = run.run_jobs(jobs, options.workers)
        tables, more = constraint_tables(described, names, known, paths, results, options.workers)
        seconds += more

        out = ROOT / options.out
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            corner = known[name]
            groups = []
            for cell in described:
                figures = figures_of(cell, corner, results)
                if cell["ff"]:
                    figures["constraints"] = {(kind, edge): tables[(name, cell["name"], kind, edge)]
                                              for kind, edge, _, _ in constraints.cases(cell)}
                groups.append(liberty.cell_group(cell, figures, corner, prints[cell["name"]], ROOT / options.lef))
            path = out / f"skelvo_csl_{name}.lib"
            path.write_text(liberty.library(corner, groups, "python3 -m char (char/)"))
            print(f"char: wrote {path.relative_to(ROOT)}", flush=True)
    except (cells.CellError, corners.CornerError, run.RunError, constraints.ConstraintError, OSError,
            ValueError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    print(f"char: {seconds / 60:.2f} core-minutes of ngspice for {len(names)} corner{'s' if len(names) > 1 else ''}, "
          f"{(time.time() - begin) / 60:.2f} minutes of wall time", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
