# Model report

import argparse
import concurrent.futures
import csv
import subprocess
import sys
from pathlib import Path

from . import study
from .cli import evaluate
from .csl import nm_high_sigma
from .extract import CORNERS, ExtractionError, extract_device, mismatch_avt

FIGURES = (
    ("voh", "VOH", "V"),
    ("vol", "VOL", "V"),
    ("vth", "VTH", "V"),
    ("nm_l", "NM_L", "V"),
    ("nm_h", "NM_H", "V"),
    ("tphl_ns", "tpHL", "ns"),
    ("tplh_ns", "tpLH", "ns"),
)


class ReportError(RuntimeError):
    pass


def say(text):
    print(f"report: {text}", flush=True)


def chosen_point():
    for point in study.POINTS:
        if point["name"] == study.LIBRARY_POINT:
            return point
    raise ReportError(f"point {study.LIBRARY_POINT} is not in the study's list")


def simulate(point, folder, workers):
    """Levels and delay of the point's schematic at every corner"""
    jobs = [(corner, bench) for corner in study.CORNERS for bench in ("levels", "delay")]
    figures = {corner: {} for corner in study.CORNERS}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(study.run_bench, job[1], point, job[0], folder / job[0] / job[1]) for job in jobs}
        for (corner, bench), future in futures.items():
            figures[corner].update(future.result())
    return figures


def extracted(signoff):
    """Figures of the sign-off's own runs on the extracted cells"""
    figures = {corner: {} for corner in study.CORNERS}
    for corner in study.CORNERS:
        log = signoff / "spec" / "levels" / corner / "run.log"
        if not log.is_file():
            raise ReportError(f"{log} is missing: run signoff run signoff/csl.toml first")
        figures[corner].update(study.read_log(log.read_text(), "levels"))
    log = signoff / "spec" / "delay" / "ss_cold" / "run.log"
    if not log.is_file():
        raise ReportError(f"{log} is missing: run signoff run signoff/csl.toml first")
    figures["ss_cold"].update(study.read_log(log.read_text(), "delay"))
    return figures


def sampled(signoff):
    """Mean, sigma and count of NM_H over the sign-off's mismatch samples at each sampled corner"""
    result = {}
    sampled = study.sampled_corners(study.load_rows())
    for corner in [corner for corner in study.CORNERS if corner in sampled]:
        values = []
        for log in sorted((signoff / "spec" / "levels").glob(f"{corner}_sample_*/run.log")):
            values.append(study.read_log(log.read_text(), "levels")["nm_h"])
        if len(values) < 2:
            raise ReportError(f"{len(values)} mismatch samples of levels at {corner} in {signoff}: "
                              "run signoff run signoff/csl.toml first")
        mean, sigma, _ = study.sample_statistics(values, "min")
        result[corner] = (mean, sigma, len(values))
    return result


def modelled(point, simulated, folder, workers):
    """Model figures at every corner, each with the load measured at that corner"""
    result = {}
    for corner in study.CORNERS:
        load = simulated[corner]["node_ff"] * 1e-15
        result[corner] = evaluate(corner, point["iunit"], (point["diode_w"], point["diode_l"]),
                                  (point["input_w"], point["input_l"]), load, source=(point["src_w"], point["src_l"]),
                                  out=str(folder / corner), workers=workers)
    return result


def lengths(point, folder, workers):
    """VT0 and KP of a diode-width NMOS at three lengths at tt, at the diode's current density"""
    result = []
    for length in (0.13, 0.19, 0.26):
        current = point["iunit"] * point["diode_l"] / point["diode_w"] * point["diode_w"] / length
        device = extract_device("nmos", point["diode_w"], length, CORNERS["tt"], current,
                                folder=str(folder / f"l{round(length * 1000)}"), workers=workers)
        result.append((length, float(device.vt0), float(device.kp)))
    return result


def sizing(path):
    """Rows of the committed sizing table"""
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines:
        raise ReportError(f"{path} holds no table")
    return list(csv.DictReader(lines)), path.read_text().splitlines()[0]


def number(value, digits=3):
    return "–" if value is None else f"{value:.{digits}f}"


def render(point, model, simulated, signed, rows, sizing_line, commit, by_length, spread):
    """Text of doc/model.md"""
    _, _, _, stacked, legs = study.cdl_sizes(point)
    stacked_w = float(stacked.split()[0][2:-1]) / 1000
    avt = mismatch_avt("nmos")
    model_sigma = nm_high_sigma(avt, point["diode_w"], point["diode_l"], point["input_w"], point["input_l"])
    lines = [
        "# Stage model",
        "",
        "Every csl cell is built from one stage: MP_SRC feeds the output from VBP, MN_DIODE clamps the high level "
        "and the MN_IN network steers the current to GND. The model in model/ extracts VT0, n and KP of "
        "sg13_lv_nmos and sg13_lv_pmos from DC sweeps in ngspice at each corner and evaluates the stage formulas "
        "of the slides (HIPADS: The reduction of switching noise in mixed-signal design using current steering "
        "logic, sections \"Results - Static Characteristics Validation\" and \"Results - CSL Dynamic "
        "Characteristics\"). You run it with `python3 -m model`, and you rebuild this page with "
        "`python3 -m model.report` after a sign-off run.",
        "",
        "## Chosen stage",
        "",
        f"The library's stage is the study point {point['name']}.",
        "",
        "| Device | W (um) | L (um) | Fingers |",
        "|---|---|---|---|",
        f"| MP_SRC (sg13_lv_pmos) | {point['src_w']:.2f} | {point['src_l']:.2f} | {point['src_ng']} |",
        f"| MN_DIODE (sg13_lv_nmos) | {point['diode_w']:.2f} | {point['diode_l']:.2f} | 1 |",
        f"| MN_IN (sg13_lv_nmos) | {point['input_w']:.2f} | {point['input_l']:.2f} | {study.input_fingers(point)} |",
        "",
        f"I_unit is {point['iunit'] * 1e6:.0f} uA, fed by csl_bias from an IREF of the same value, and Gv is "
        f"{study.gain(point):.1f} by W/L. A two-deep branch is {legs} legs of two {stacked_w:.2f} um devices in "
        "series, which together have the beta of one MN_IN.",
        "",
        "## NM_H under mismatch",
        "",
        "NM_H is the driver's VOH less the receiver's VIH. VOH follows the threshold of the driver's MN_DIODE and "
        "VIH that of the receiver's MN_IN one for one, so the model takes one sigma of NM_H as the two Pelgrom "
        f"sigmas in quadrature, A_VT / sqrt(W L) with the kit's A_VT of {avt * 1e3:.1f} mV um for sg13_lv_nmos. "
        "The sampled figures are the sign-off's nm_h_mismatch row, 200 samples of benches/levels.sp on the "
        "extracted cells with the kit's mismatch models, read from the same sign-off run as the extracted "
        "figures below.",
        "",
        "| Corner | NM_H mean (mV) | Sampled sigma (mV) | Model sigma (mV) | Mean less 3 sigma (mV) | Samples |",
        "|---|---|---|---|---|---|",
    ]
    for corner, (mean, sigma, count) in spread.items():
        lines.append(f"| {corner} | {mean * 1e3:.1f} | {sigma * 1e3:.1f} | {model_sigma * 1e3:.1f} | "
                     f"{(mean - 3 * sigma) * 1e3:.1f} | {count} |")
    lines += [
        "",
        "## Model beside simulation",
        "",
        f"Model and schematic figures were made by `python3 -m model.report` at commit {commit}, whose schematic "
        "runs are the study's benches (benches/levels.sp and benches/delay.sp) on the point's schematic cells, "
        "in build/report. The extracted figures are read from the logs of `signoff run signoff/csl.toml` "
        f"in build/signoff/csl/spec, run at the same commit. The sign-off runs the delay bench at ss_cold alone. "
        "The model takes as its load CL the capacitance at the stage output that the delay bench measures with "
        "an AC run on the schematic. The extraction adds wiring capacitance and no resistance, so the DC figures "
        "of the schematic and of the extracted cells agree.",
        "",
    ]
    for corner, (process, vdd, temp) in study.CORNERS.items():
        lines += [
            f"### {corner}: {process}, {vdd:.2f} V, {temp} C",
            "",
            f"CL = {simulated[corner]['node_ff']:.2f} fF, model Gv = {model[corner]['gv']:.2f} from the extracted betas.",
            "",
            "| Figure | Model | Schematic | Extracted | Unit |",
            "|---|---|---|---|---|",
        ]
        for key, label, unit in FIGURES:
            lines.append(f"| {label} | {number(model[corner].get(key))} | {number(simulated[corner].get(key))} "
                         f"| {number(signed[corner].get(key))} | {unit} |")
        lines.append("")
    lines += [
        "The levels follow the simulation within a few tens of millivolts. The delay formulas assume a step at "
        "the input, while the bench drives each stage from a like stage, so the measured tpHL holds most of the "
        "input's own rise on the unit current and reads far above the formula. The tpLH formula is used as "
        "printed, with its negative logarithm term.",
        "",
        "## Sizing study",
        "",
        f"`python3 -m model.study` ran every point at the five corners on the schematic, screened each with 30 "
        f"mismatch samples at tt and ff_cold, and synthesised csl_inv_1 and csl_dffr_1 for each (doc/sizing.csv, "
        f"whose first line is \"{sizing_line.lstrip('# ')}\"). The chosen point was run again up to 200 samples. "
        "The worst corner of each figure is named in doc/sizing.csv.",
        "",
        "| Point | I (uA) | Diode W/L | MN_IN W/L | MP_SRC W/L x fingers | VOL max | Swing min | NM_H min | "
        "NM_L min | NM_H mean less 3 sigma | Sampled / model sigma ff_cold (mV) | Headroom min (%) | "
        "tpHL / tpLH ss_cold (ns) | Fan-out tpHL ss_cold (ns) | inv / dffr sites | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        def value(key, digits=3):
            text = row.get(key, "")
            return f"{float(text):.{digits}f}" if text not in ("", None) else "–"
        lines.append(
            f"| {row['point']} | {row['iunit_ua']} | {row['diode_w_um']}/{row['diode_l_um']} | "
            f"{row['input_w_um']}/{row['input_l_um']} | "
            f"{row['src_w_um']}/{row['src_l_um']} x {row['src_fingers']} | {value('vol_V')} | {value('swing_V')} | "
            f"{value('nm_h_V')} | {value('nm_l_V')} | {value('nm_h_mismatch_V')} | "
            f"{value('nm_h_sigma_ff_cold_mV', 1)} / {value('nm_h_sigma_model_mV', 1)} | {value('headroom_pct', 2)} | "
            f"{value('stage_delay_hl_ns')} / {value('stage_delay_lh_ns')} | {value('fanout_tphl_ns')} | "
            f"{row['inv_sites'] or '–'} / {row['dffr_sites'] or '–'} | {row['verdict']} |")
    lines += [
        "",
        f"The chosen point is the one with the least csl_dffr_1 area that meets every row at every corner, the "
        "mismatch row included. Ties go to the smaller csl_inv_1, then to a point that also meets the stretch "
        "targets, then to the lower I_unit, then to the greater headroom. No point at 0.13 um meets the mismatch "
        "row, because the 0.30 um diode alone carries about 20 mV of sigma there. A Gv above 5.2 raises NM_H "
        "most, but it needs three or more legs a branch in csl_dffr_1, for which the planner finds no stage "
        "order that routes. A diode longer than the input device sits under the input's threshold, because the kit's NMOS "
        "threshold falls with length, and VOL rises past its limit. A diode under 0.30 um leaves no room for its "
        "contact. The template refused each shorter NMOS band that was tried (1260 nm in the study, and 1470, 1050 "
        "and 840 nm in a check of the template alone), because the pin landings and channel tracks are laid out "
        "for 1680 nm. A sign-off abutment run on cells drawn with 0.99 um MP_SRC fingers (pmos_finger_max "
        "990) failed pSD.b where a tall finger's implant met a neighbour's, so the study fails any point with a PMOS "
        "band over 800 nm rather than checking it.",
        "",
        f"The threshold's fall with length comes from the model's extraction of a {point['diode_w']:.2f} um "
        "sg13_lv_nmos at tt, made by the same run of `python3 -m model.report`:",
        "",
        "| L (um) | VT0 (V) | KP (uA/V^2) |",
        "|---|---|---|",
    ]
    for length, vt0, kp in by_length:
        lines.append(f"| {length:.2f} | {vt0:.3f} | {kp * 1e6:.0f} |")
    lines.append("")
    return "\n".join(lines)


def commit_text():
    try:
        return subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=study.ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ReportError("the commit cannot be read with git") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report")
    parser.add_argument("--out", default="build/report")
    parser.add_argument("--signoff", default="build/signoff/csl")
    parser.add_argument("--doc", default="doc/model.md")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    root = study.ROOT
    try:
        point = chosen_point()
        commit = commit_text()
        say(f"simulating {point['name']} at every corner")
        simulated = simulate(point, root / arguments.out / "runs", arguments.workers)
        say("reading the sign-off's extracted runs")
        signed = extracted(root / arguments.signoff)
        spread = sampled(root / arguments.signoff)
        say("evaluating the model")
        model = modelled(point, simulated, root / arguments.out / "model", arguments.workers)
        by_length = lengths(point, root / arguments.out / "lengths", arguments.workers)
        rows, sizing_line = sizing(root / "doc" / "sizing.csv")
        text = render(point, model, simulated, signed, rows, sizing_line, commit, by_length, spread)
    except (ReportError, study.StudyError, ExtractionError, ValueError) as error:
        print(f"report: error: {error}", file=sys.stderr)
        return 1
    (root / arguments.doc).write_text(text)
    say(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
