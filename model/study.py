# Stage sizing study

import argparse
import concurrent.futures
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import csl
from .extract import mismatch_avt

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/csl.limits.toml"
RULES = ROOT / "build/rules/sg13g2.tcl"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
SITE_AREA = 0.48 * 5.04
CELLS = ("csl_inv_1", "csl_dffr_1")

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss": ("ss", 1.08, 125),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "ff_cold": ("ff", 1.32, -40),
}

BENCHES = ("levels", "headroom", "delay", "fanout")
NEEDED = {
    "levels": ("voh", "vol", "swing", "vth", "nm_l", "nm_h"),
    "headroom": ("ratio_pct",),
    "delay": ("tphl_ns", "tplh_ns", "node_ff"),
    "fanout": ("tphl_ns", "tplh_ns"),
}

# Benches run at some corners only, because no row reads them elsewhere
BENCH_CORNERS = {"fanout": ("ss_cold",)}

# Mismatch samples of the levels bench: a screening count for every point,
# and the specification's count for the chosen point
SCREEN_SAMPLES = 30
DELAYS = ("tphl_ns", "tplh_ns")
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")

# Abutted cells keep pSD.b only with PMOS fingers up to 800 nm (a 0.99 um
# MP_SRC finger breaks it). The study runs no abutment check, so a point
# drawn with a wider PMOS band fails its abutment row.
ABUTTED_PMOS_MAX = 800
LIBRARY_TEMPLATE = {"pmos_finger_max": 800, "nmos_finger_max": 1680}


class StudyError(RuntimeError):
    pass


def point(name, iunit_ua, diode, input_w, source, bias_w=0.67, template=LIBRARY_TEMPLATE, input_l=0.13):
    """One named point: diode (W, L) and source (W, L, fingers) in um, current in uA"""
    return dict(name=name, iunit=iunit_ua * 1e-6, diode_w=diode[0], diode_l=diode[1], input_w=input_w,
                input_l=input_l, src_w=source[0], src_l=source[1], src_ng=source[2], bias_w=bias_w,
                template=dict(template))


def matched(name, iunit_ua, diode, input_w, source, bias_w=0.67):
    """A point whose inputs share the diode's length"""
    return point(name, iunit_ua, diode, input_w, source, bias_w, input_l=diode[1])


# The point whose sizes cells/*.cdl hold
LIBRARY_POINT = "i8_l26_g52"

SPLIT_P990 = {"pmos_finger_max": 990, "nmos_finger_max": 1680}
SPLIT_N1260 = {"pmos_finger_max": 990, "nmos_finger_max": 1260}

# Points in output order
POINTS = [
    point("first_cut", 10, (0.42, 0.13), 1.68, (2.4, 1.5, 3), bias_w=1.68),
    point("i10_d030_g52", 10, (0.30, 0.13), 1.56, (2.4, 1.5, 3), bias_w=1.68),
    point("i10_d030_g4", 10, (0.30, 0.13), 1.20, (2.4, 1.5, 3), bias_w=1.68),
    point("i10_s08", 10, (0.30, 0.13), 1.56, (0.8, 1.5, 1), bias_w=1.68),
    point("i5_d030_g52", 5, (0.30, 0.13), 1.56, (0.8, 1.5, 1)),
    point("i5_d030_g4", 5, (0.30, 0.13), 1.20, (0.8, 1.5, 1)),
    point("i5_d042_g4", 5, (0.42, 0.13), 1.68, (0.8, 1.5, 1)),
    point("i5_s16", 5, (0.30, 0.13), 1.56, (1.6, 1.5, 2)),
    point("i4_d030_g52", 4, (0.30, 0.13), 1.56, (0.8, 1.5, 1)),
    point("i4_d030_g4", 4, (0.30, 0.13), 1.20, (0.8, 1.5, 1)),
    point("i4_d042_g4", 4, (0.42, 0.13), 1.68, (0.8, 1.5, 1)),
    point("i4_s08_l10", 4, (0.30, 0.13), 1.56, (0.8, 1.0, 1)),
    point("i4_s16", 4, (0.30, 0.13), 1.56, (1.6, 1.5, 2)),
    point("i4_s24", 4, (0.30, 0.13), 1.56, (2.4, 1.5, 3)),
    point("i3_d030_g52", 3, (0.30, 0.13), 1.56, (0.8, 1.5, 1)),
    point("i3_d030_g4", 3, (0.30, 0.13), 1.20, (0.8, 1.5, 1)),
    point("i3_s08_l10", 3, (0.30, 0.13), 1.56, (0.8, 1.0, 1)),
    point("i3_d042_g4", 3, (0.42, 0.13), 1.68, (0.8, 1.5, 1)),
    point("i3_long_diode", 3, (0.30, 0.19), 1.20, (0.8, 1.5, 1)),
    point("i25_long_diode", 2.5, (0.30, 0.19), 1.20, (0.8, 1.5, 1)),
    point("i4_d021", 4, (0.21, 0.13), 1.09, (0.8, 1.5, 1)),
    point("split_p990", 4, (0.30, 0.13), 1.56, (0.8, 1.5, 1), template=SPLIT_P990),
    point("split_p990_s099", 4, (0.30, 0.13), 1.56, (0.99, 1.5, 1), template=SPLIT_P990),
    point("split_n1260", 4, (0.30, 0.13), 1.20, (0.99, 1.5, 1), template=SPLIT_N1260),

    # Inputs at the diode's length, for NM_H under mismatch
    matched("i4_l13_g78", 4, (0.30, 0.13), 2.34, (0.8, 1.5, 1)),
    matched("i4_l13_g10", 4, (0.30, 0.13), 3.00, (0.8, 1.5, 1)),
    matched("i4_l26_g52", 4, (0.30, 0.26), 1.56, (0.8, 1.5, 1)),
    matched("i4_l26_g65", 4, (0.30, 0.26), 1.95, (0.8, 1.5, 1)),
    matched("i4_l26_g78", 4, (0.30, 0.26), 2.34, (0.8, 1.5, 1)),
    matched("i4_l26_g10", 4, (0.30, 0.26), 3.00, (0.8, 1.5, 1)),
    matched("i4_l39_g65", 4, (0.30, 0.39), 1.95, (0.8, 1.5, 1)),
    matched("i4_l39_g78", 4, (0.30, 0.39), 2.34, (0.8, 1.5, 1)),
    matched("i6_l26_g52", 6, (0.30, 0.26), 1.56, (1.2, 1.5, 2), bias_w=1.0),
    matched("i6_l26_g65", 6, (0.30, 0.26), 1.95, (1.2, 1.5, 2), bias_w=1.0),
    matched("i8_l13_g65", 8, (0.30, 0.13), 1.95, (1.6, 1.5, 2), bias_w=1.34),
    matched("i8_l26_g52", 8, (0.30, 0.26), 1.56, (1.6, 1.5, 2), bias_w=1.34),
    matched("i8_l26_g65", 8, (0.30, 0.26), 1.95, (1.6, 1.5, 2), bias_w=1.34),
    matched("i8_l26_g78", 8, (0.30, 0.26), 2.34, (1.6, 1.5, 2), bias_w=1.34),
    matched("i4_l52_g52", 4, (0.30, 0.52), 1.56, (0.8, 1.5, 1)),
    matched("i6_l39_g52", 6, (0.30, 0.39), 1.56, (1.2, 1.5, 2), bias_w=1.0),
    matched("i8_l39_g52", 8, (0.30, 0.39), 1.56, (1.6, 1.5, 2), bias_w=1.34),
    matched("i8_l26_g56", 8, (0.30, 0.26), 1.68, (1.6, 1.5, 2), bias_w=1.34),
]


def stage_netlists(point):
    """Schematic csl_bias and csl_inv_1 of one point, kit model instances"""
    um = lambda value: f"{value:.3f}u"
    source = f"w={um(point['src_w'])} l={um(point['src_l'])} ng={point['src_ng']}"
    diode = f"w={um(point['diode_w'])} l={um(point['diode_l'])} ng=1"
    single = f"w={um(point['input_w'])} l={um(point['input_l'])} ng={input_fingers(point)}"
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


def read_log(text, bench, status=0):
    """Figures of one bench log, or a StudyError naming every problem"""
    problems = []
    if status != 0:
        problems.append(f"ngspice exited with status {status}")
    figures = {}
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            problems.append(f"ngspice error '{line.strip()}'")
            continue
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in NEEDED[bench]:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            problems.append(f"garbled line '{line.strip()}'")
    for name in NEEDED[bench]:
        if name not in figures and not any(name in problem for problem in problems):
            problems.append(f"missing figure {bench}.{name}")

    # Reject a delay that is not positive, because the bench measures it at
    # half the settled swing and a stage with a collapsed swing crosses early
    for name in DELAYS:
        if figures.get(name, 1) <= 0:
            problems.append(f"{bench}.{name} of {figures[name]:.4g} ns is not positive")
    if problems:
        raise StudyError(f"{bench}: {'; '.join(problems)}")
    return figures


def run_bench(bench, point, corner, folder, seed=None):
    """One ngspice run of a bench deck on the point's schematic, one mismatch sample with a seed"""
    process, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")

    # Deck with the point's unit current and the corner's header
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if not re.search(r"^iref vdd iref \{iunit\}$", deck, flags=re.M):
        raise StudyError(f"{bench}: benches/{bench}.sp has no iref line on the unit current")
    title, body = deck.split("\n", 1)
    models = f"mos_{process}" if seed is None else f"mos_{process}_mismatch\n.option seed={seed}"
    header = (f".lib cornerMOSlv.lib {models}\n.temp {temp}\n.param vdd={vdd}\n.param iunit={point['iunit']:.6g}\n"
              f"{stage_netlists(point)}\n")
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")

    # Run one ngspice on one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log, status = run_logged(["ngspice", "-b", "run.sp"], folder, environment, folder / "run.log", bench)
    return read_log(log, bench, status)


def run_logged(command, cwd, environment, log_path, what):
    """Output and exit status of a tool run, its output kept in log_path"""
    try:
        result = subprocess.run(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError(f"{what}: {command[0]} is not installed") from None
    text = result.stdout + result.stderr
    log_path.write_text(text)
    return text, result.returncode


def electrical(point, folder, corners=CORNERS):
    """Figures of every bench at the given corners, and the problems met"""
    figures = {}
    problems = []
    for corner in corners:
        figures[corner] = {}
        for bench in BENCHES:
            if corner not in BENCH_CORNERS.get(bench, CORNERS):
                continue
            try:
                values = run_bench(bench, point, corner, folder / corner / bench)
            except StudyError as error:
                problems.append(f"{corner} {error}")
                continue
            for name, value in values.items():
                figures[corner][f"{bench}.{name}"] = value
    return figures, problems


def load_rows(path=LIMITS):
    """Rows of the limits file that the stage benches measure"""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if "cell" in spec or bench not in BENCHES:
            continue
        if ("min" in spec) == ("max" in spec):
            raise StudyError(f"{path}: row {spec['name']} needs exactly one of min and max")
        figure, samples = spec["figure"], spec.get("samples", 0)
        if samples:
            if spec.get("statistic") not in STATISTICS:
                raise StudyError(f"{path}: row {spec['name']} has samples but no statistic the study reads")
            figure = f"{figure}:{spec['statistic']}"
        rows.append(dict(name=spec["name"], figure=figure, bound="min" if "min" in spec else "max",
                         limit=spec.get("min", spec.get("max")), corners=tuple(spec.get("corners", CORNERS)),
                         stretch=spec.get("stretch", False), unit=spec.get("unit", ""), samples=samples))
    return rows


STATISTICS = ("3sigma",)


def sampled_corners(rows):
    """Corners where some row is judged on mismatch samples"""
    return sorted({corner for row in rows if row["samples"] for corner in row["corners"]})


def sample_statistics(values, bound):
    """Mean, sigma and the 3sigma figure of mismatch samples of a min or max row"""
    if len(values) < 2:
        raise StudyError(f"{len(values)} mismatch samples, at least 2 are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    edge = mean - 3 * sigma if bound == "min" else mean + 3 * sigma
    return mean, sigma, edge


def mismatch(point, corner, rows, folder, samples, first=1):
    """Figures of the sampled rows at one corner, from seeds first to first + samples - 1"""
    sampled = [row for row in rows if row["samples"] and corner in row["corners"]]
    benches = sorted({row["figure"].split(".")[0] for row in sampled})
    values, problems = {}, []
    for seed in range(first, first + samples):
        for bench in benches:
            try:
                figures = run_bench(bench, point, corner, folder / f"{corner}_sample_{seed}" / bench, seed)
            except StudyError as error:
                problems.append(f"{corner} sample {seed} {error}")
                continue
            for name, value in figures.items():
                values.setdefault(f"{bench}.{name}", []).append(value)
    return values, problems


def sampled_figures(values, rows, corner):
    """The statistic of every sampled row at a corner, with its mean and sigma"""
    figures = {}
    for row in rows:
        if not row["samples"] or corner not in row["corners"]:
            continue
        base = row["figure"].split(":")[0]
        mean, sigma, edge = sample_statistics(values.get(base, []), row["bound"])
        figures.update({row["figure"]: edge, f"{base}:mean": mean, f"{base}:sigma": sigma,
                        f"{base}:count": len(values[base])})
    return figures


def extreme(figures, figure, corners, bound):
    """Worst value of one figure over the corners and the corner where it occurs"""
    found = None
    for corner in corners:
        if figure not in figures.get(corner, {}):
            raise StudyError(f"missing figure {figure} at {corner}")
        value = figures[corner][figure]
        if found is None or (value > found[0] if bound == "max" else value < found[0]):
            found = (value, corner)
    if found is None:
        raise StudyError(f"no corner for figure {figure}")
    return found


def worst(figures, rows):
    """Worst value and corner of every row"""
    return {row["name"]: extreme(figures, row["figure"], row["corners"], row["bound"]) for row in rows}


def judge(values, rows):
    """Rows that fail and stretch rows that are missed"""
    failed, missed = [], []
    for row in rows:
        value = values[row["name"]][0]
        good = value >= row["limit"] if row["bound"] == "min" else value <= row["limit"]
        if not good:
            (missed if row["stretch"] else failed).append(row["name"])
    return failed, missed


def abutment(point):
    """Problem of the point's PMOS band with abutted cells, or None"""
    band = point["template"]["pmos_finger_max"]
    finger = round(point["src_w"] / point["src_ng"] * 1000)
    if finger > ABUTTED_PMOS_MAX:
        return f"abutment: MP_SRC finger of {finger} nm is over {ABUTTED_PMOS_MAX} nm and breaks pSD.b"
    if band > ABUTTED_PMOS_MAX:
        return f"abutment: PMOS band of {band} nm is not checked, only {ABUTTED_PMOS_MAX} nm is"
    return None


def choose(results):
    """Least csl_dffr_1 area among points that pass.

    Equal areas are common, because the synthesiser's widths come in whole
    sites. Ties go to the smaller csl_inv_1, then to a point that also meets
    the stretch targets, then to the lower I_unit (less supply current),
    then to the greater worst-case headroom, and last to the name.
    """
    passing = [result for result in results if result["passed"]]
    if not passing:
        return None
    return min(passing, key=lambda result: (
        result["csl_dffr_1_area"], result["csl_inv_1_area"], bool(result["missed"]),
        result["iunit"], -result["values"]["headroom"][0], result["name"]))


def template_text(template):
    return " ".join(f"{key} {value}" for key, value in sorted(template.items(), reverse=True))


def read_synth(text, status, cell):
    """Width in sites of one synthesiser log, or a StudyError with its error line"""
    errors = [line.strip() for line in text.splitlines() if line.startswith("skelvo: error:")]
    match = re.search(rf"^skelvo: {cell} is (\d+) sites wide$", text, re.MULTILINE)
    if status != 0 or errors or not match:
        reason = errors[0] if errors else f"exit status {status} and no width line"
        raise StudyError(f"{cell}: {reason}")
    return int(match.group(1))


def synthesise(point, cell, folder):
    """Width in sites of one cell at the point's sizes and template"""
    folder.mkdir(parents=True, exist_ok=True)
    finger_max = point["template"]["nmos_finger_max"] / 1000
    cdl = inv_cdl(point) if cell == "csl_inv_1" else dffr_cdl(point, finger_max)
    (folder / f"{cell}.cdl").write_text(cdl)
    (folder / "unit.cdl").write_text(inv_cdl(point))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, HOME=os.environ.get("HOME") or "/tmp", PDK_ROOT=pdk_root,
                       SKELVO_CELL=cell, SKELVO_CDL=str(folder / f"{cell}.cdl"), SKELVO_UNIT=str(folder / "unit.cdl"),
                       SKELVO_OUT=str(folder / "mag"), SKELVO_LEF=str(folder / "lef"),
                       SKELVO_TEMPLATE=template_text(point["template"]))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk_root}/{MAGICRC}", "synth/skelvo.tcl"]
    text, status = run_logged(command, ROOT, environment, folder / "synth.log", cell)
    return read_synth(text, status, cell)


def run_job(job, point, folder, rows=(), samples=SCREEN_SAMPLES, first=1):
    """One job: a corner of the electrical figures, mismatch samples at a corner, or one cell's synthesis"""
    kind, target = job
    if kind == "corner":
        return electrical(point, folder, (target,))
    if kind == "mismatch":
        return mismatch(point, target, rows, folder, samples, first)
    try:
        return synthesise(point, target, folder), None
    except StudyError as error:
        return None, str(error)


def summarise(point, figures, problems, widths, rows):
    """One result row of a point, with its verdict"""
    result = dict(name=point["name"], iunit=point["iunit"], passed=False)
    failures = list(problems)

    # Judge every row whose figures are all there, and name the rest
    values = {}
    for row in rows:
        try:
            values.update(worst(figures, [row]))
        except StudyError as error:
            if not problems:
                failures.append(str(error))
    failed, missed = judge(values, [row for row in rows if row["name"] in values])
    failures[:0] = failed
    for cell in CELLS:
        sites, error = widths[cell]
        result[f"{cell}_sites"] = sites
        result[f"{cell}_area"] = None if sites is None else sites * SITE_AREA
        if error:
            failures.append(error)
    problem = abutment(point)
    if problem:
        failures.append(problem)
    result.update(values=values, missed=missed, failures=failures, passed=not failures, figures=figures)
    return result


def gain(point):
    return (point["input_w"] / point["input_l"]) / (point["diode_w"] / point["diode_l"])


def table(points, results, rows, header):
    """CSV text of the study, one row per point"""
    output = io.StringIO()
    output.write(header + "\n")
    writer = csv.writer(output, lineterminator="\n")
    columns = ["point", "iunit_ua", "diode_w_um", "diode_l_um", "input_w_um", "input_l_um", "gv", "src_w_um", "src_l_um",
               "src_fingers", "src_finger_w_um", "bias_w_um", "pmos_finger_max_nm", "nmos_finger_max_nm"]
    shown = [row for row in rows if not row["stretch"]]
    for row in shown:
        columns += [f"{row['name']}_{row['unit'].replace('%', 'pct')}", f"{row['name']}_corner"]
    sampled = sampled_corners(rows)
    for corner in sampled:
        columns += [f"nm_h_mean_{corner}_V", f"nm_h_sigma_{corner}_mV", f"samples_{corner}"]
    columns += ["nm_h_sigma_model_mV", "fanout_tphl_ns", "fanout_tplh_ns"]
    columns += ["inv_sites", "inv_area_um2", "dffr_sites", "dffr_area_um2", "stretch_missed", "verdict"]
    writer.writerow(columns)
    avt = mismatch_avt("nmos")
    for point, result in zip(points, results):
        line = [point["name"], f"{point['iunit'] * 1e6:g}", f"{point['diode_w']:.2f}", f"{point['diode_l']:.2f}",
                f"{point['input_w']:.2f}", f"{point['input_l']:.2f}", f"{gain(point):.2f}", f"{point['src_w']:.2f}", f"{point['src_l']:.2f}",
                point["src_ng"], f"{point['src_w'] / point['src_ng']:.2f}", f"{point['bias_w']:.2f}",
                point["template"]["pmos_finger_max"], point["template"]["nmos_finger_max"]]
        for row in shown:
            value, corner = result["values"].get(row["name"], (None, ""))
            line += ["" if value is None else f"{value:.4g}", corner]
        figures = result.get("figures", {})
        for corner in sampled:
            found = figures.get(corner, {})
            mean, sigma, count = (found.get(f"levels.nm_h:{name}") for name in ("mean", "sigma", "count"))
            line += ["" if mean is None else f"{mean:.4g}", "" if sigma is None else f"{sigma * 1e3:.3g}",
                     "" if count is None else count]
        line.append(f"{csl.nm_high_sigma(avt, point['diode_w'], point['diode_l'], point['input_w'], point['input_l']) * 1e3:.3g}")
        for name in ("tphl_ns", "tplh_ns"):
            value = figures.get("ss_cold", {}).get(f"fanout.{name}")
            line.append("" if value is None else f"{value:.4g}")
        for cell in CELLS:
            sites, area = result[f"{cell}_sites"], result[f"{cell}_area"]
            line += ["" if sites is None else sites, "" if area is None else f"{area:.2f}"]
        line.append(" ".join(result["missed"]))
        line.append("meets every row" if result["passed"] else "fails: " + "; ".join(result["failures"]))
        writer.writerow(line)
    return output.getvalue()


def commit_text():
    """HEAD commit, marked when the study code differs from it"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "model", "benches", "synth", "tech"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def say(text):
    print(f"study: {text}", flush=True)


CONFIRM_BATCH = 25


def run_jobs(jobs, by_name, out, rows, workers, samples, begin, last=None):
    """Outcomes of the jobs, each keyed by point name and job (and first seed, for more samples)"""
    outcomes = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {}
        for entry in jobs:
            name, job, first = (*entry, 1) if len(entry) == 2 else entry
            count = samples if last is None else min(samples, last - first + 1)
            folder = out / "runs" / name / (job[1] if job[0] == "synth" else "")
            key = (name, job) if len(entry) == 2 else (name, job, first)
            futures[pool.submit(run_job, job, by_name[name], folder, rows, count, first)] = key
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            key = futures[future]
            job = key[1]
            try:
                outcomes[key] = future.result()
            except Exception as error:
                outcomes[key] = (None, f"{job[1]}: {type(error).__name__}: {error}") if job[0] == "synth" \
                    else ({}, [f"{job[1]}: {type(error).__name__}: {error}"])
            first, second = outcomes[key]
            if job[0] == "synth":
                state = f"{first} sites" if second is None else second
            else:
                state = "; ".join(second[:2]) if second else "figures read"
            say(f"[{done}/{len(jobs)}] {time.monotonic() - begin:5.0f} s {key[0]} {' '.join(job)}: {state}")
    return outcomes


def collect(point, outcomes, rows, mismatch_corners):
    """Result row of one point from the outcomes of its jobs"""
    figures, problems = {}, []
    for corner in CORNERS:
        values, errors = outcomes[point["name"], ("corner", corner)]
        figures.update(values)
        problems += errors
    for corner in mismatch_corners:
        samples = {}
        for key, (values, errors) in sorted(outcomes.items(), key=lambda item: str(item[0])):
            if key[0] == point["name"] and key[1] == ("mismatch", corner):
                for figure, found in values.items():
                    samples.setdefault(figure, []).extend(found)
                problems += errors
        try:
            figures.setdefault(corner, {}).update(sampled_figures(samples, rows, corner))
        except StudyError as error:
            problems.append(f"{corner} mismatch: {error}")
    widths = {cell: outcomes[point["name"], ("synth", cell)] for cell in CELLS}
    return summarise(point, figures, problems, widths, rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m model.study", description="CSL stage sizing study")
    parser.add_argument("--out", default="build/study", help="folder of the run folders")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="jobs run at once")
    parser.add_argument("--points", help="comma-separated point names (default: every point)")
    parser.add_argument("--csv", help="table path (default: doc/sizing.csv, or OUT/sizing.csv with --points)")
    parser.add_argument("--samples", type=int, default=SCREEN_SAMPLES,
                        help="mismatch samples of every point at each sampled corner")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    if options.samples < 2:
        parser.error("--samples must be at least 2")

    # Select the points
    names = [point["name"] for point in POINTS]
    points = POINTS
    if options.points:
        wanted = [name.strip() for name in options.points.split(",") if name.strip()]
        unknown = [name for name in wanted if name not in names]
        if unknown or not wanted:
            parser.error(f"unknown points {', '.join(unknown) or '(none given)'}; known: {', '.join(names)}")
        points = [point for point in POINTS if point["name"] in wanted]
    out = (ROOT / options.out) if not Path(options.out).is_absolute() else Path(options.out)
    csv_path = Path(options.csv) if options.csv else (out / "sizing.csv" if options.points else ROOT / "doc/sizing.csv")
    if not RULES.exists():
        say(f"error: {RULES.relative_to(ROOT)} is missing, run make rules first")
        return 1
    rows = load_rows()

    # Queue the slow syntheses first, then the corners and the screening samples
    mismatch_corners = sampled_corners(rows)
    jobs = [(point["name"], ("synth", "csl_dffr_1")) for point in points]
    jobs += [(point["name"], ("synth", "csl_inv_1")) for point in points]
    jobs += [(point["name"], ("corner", corner)) for point in points for corner in CORNERS]
    jobs += [(point["name"], ("mismatch", corner)) for point in points for corner in mismatch_corners]
    by_name = {point["name"]: point for point in points}
    source = commit_text()
    say(f"{len(points)} points, {len(jobs)} jobs on {options.workers} workers in {out}, "
        f"{options.samples} screening samples at {', '.join(mismatch_corners) or 'no corner'}")
    shutil.rmtree(out / "runs", ignore_errors=True)
    begin = time.monotonic()
    outcomes = run_jobs(jobs, by_name, out, rows, options.workers, options.samples, begin)

    # Collect each point's figures, problems and widths
    results = [collect(point, outcomes, rows, mismatch_corners) for point in points]

    # Confirm the chosen point with the specification's sample count, and
    # fall back to the next point while a confirmation fails
    full = max((row["samples"] for row in rows), default=0)
    confirmed = set()
    while full > options.samples:
        chosen = choose(results)
        if chosen is None or chosen["name"] in confirmed:
            break
        name = chosen["name"]
        extra = [(name, ("mismatch", corner), first) for corner in mismatch_corners
                 for first in range(options.samples + 1, full + 1, CONFIRM_BATCH)]
        say(f"confirming {name} with {full} samples at {', '.join(mismatch_corners)}")
        outcomes.update(run_jobs(extra, by_name, out, rows, options.workers, CONFIRM_BATCH, begin, full))
        index = next(number for number, result in enumerate(results) if result["name"] == name)
        results[index] = collect(by_name[name], outcomes, rows, mismatch_corners)
        confirmed.add(name)

    # Write the table and name the chosen point
    command = " ".join(["python3 -m model.study", *argv])
    header = f"# Generated by {command} at {source}; edits are lost when the study runs again"
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    csv_path.write_text(table(points, results, rows, header))
    say(f"wrote {csv_path}")
    for result in results:
        say(f"{result['name']}: " + ("meets every row" if result["passed"] else "fails: " + "; ".join(result["failures"])))
    chosen = choose(results)
    if chosen is None:
        say("no point meets every row at every corner")
        return 1
    say(f"chosen point {chosen['name']}: csl_dffr_1 {chosen['csl_dffr_1_sites']} sites "
        f"({chosen['csl_dffr_1_area']:.2f} um^2), csl_inv_1 {chosen['csl_inv_1_sites']} sites "
        f"({chosen['csl_inv_1_area']:.2f} um^2)")

    # Name the points that tie with it on both areas
    area = lambda result: (result["csl_dffr_1_area"], result["csl_inv_1_area"])
    ties = [result["name"] for result in results if result["passed"] and area(result) == area(chosen)]
    if len(ties) > 1:
        say(f"{len(ties)} points tie on both areas: {', '.join(sorted(ties))}")
    return 0


def nanometres(value_um):
    return f"{round(value_um * 1000)}n"


def input_fingers(point, finger_max_um=1.68):
    """Fingers of a single input device, each no taller than the NMOS band"""
    return max(1, -(-round(point["input_w"] * 1000) // round(finger_max_um * 1000)))


def cdl_sizes(point, finger_max_um=1.68, units=1):
    """Device size strings of one point; the diode and the single input are
    those of a stage of `units` unit currents, whose source is `units` of
    the unit source (m = units)"""
    source = f"w={nanometres(point['src_w'])} l={nanometres(point['src_l'])} ng={point['src_ng']}"
    diode = f"w={nanometres(units * point['diode_w'])} l={nanometres(point['diode_l'])} ng=1"
    length = nanometres(point["input_l"])
    single = f"w={nanometres(units * point['input_w'])} l={length} ng={units * input_fingers(point, finger_max_um)}"
    legs = max(1, -(-round(2 * point['input_w'] * 1000) // round(finger_max_um * 1000)))
    stacked = f"w={nanometres(2 * point['input_w'] / legs)} l={length} ng=1"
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
    source, _, _, stacked, legs = cdl_sizes(point, finger_max_um)
    lines = [".SUBCKT csl_dffr_1 Q CLK D RESET_B VDD GND SUB VBP",
             "*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B GND:B SUB:B VBP:I"]

    def stage(name, output, singles, branches, units=1):
        """One stage of `units` unit currents: its source, diode and every
        single input scaled by that count, as the planner requires"""
        _, diode_k, single_k, _, _ = cdl_sizes(point, finger_max_um, units)
        lines.append(f"MP_{name} {output} VBP VDD VDD sg13_lv_pmos m={units} {source}")
        lines.append(f"MN_{name}_DIODE {output} {output} GND SUB sg13_lv_nmos m=1 {diode_k}")
        for gate in singles:
            lines.append(f"MN_{name}_{gate} {output} {gate} GND SUB sg13_lv_nmos m=1 {single_k}")
        for prefix, upper, lower in branches:
            for leg in range(legs):
                node = f"{prefix}{leg}"
                lines.append(f"MN_{name}_{upper}{prefix[-1]}{leg} {output} {upper} {node} SUB sg13_lv_nmos m=1 {stacked}")
                lines.append(f"MN_{name}_{lower}{prefix[-1]}{leg} {node} {lower} GND SUB sg13_lv_nmos m=1 {stacked}")

    stage("CKB", "CKB", ["CLK"], [], units=2)
    stage("CK", "CK", ["CKB"], [])
    stage("R", "R", ["RESET_B"], [])
    stage("MB", "MB", [], [("MA", "D", "CKB"), ("MB", "M", "CK"), ("MC", "D", "M")])
    stage("M", "M", ["MB", "R"], [])
    stage("SB", "SB", [], [("SA", "Q", "CKB"), ("SB", "M", "CLK"), ("SC", "Q", "M")])
    stage("Q", "Q", ["SB", "R"], [])
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    raise SystemExit(main())
