# Supply ripple figures

import math
import os
import sys
from pathlib import Path

COLUMNS = ("time", "i_kit", "i_csl", "i_net", "v(vbp)", "v(clk)", "v(d)", "v(q)", "v(kclk)", "v(kd)", "v(kq)")
START = 100e-9
CYCLES = 10
PERIOD = 10e-9
AVERAGE = 1e-9
SETTLE = 20e-9
SAMPLE_BEFORE = 0.5e-9


class RippleError(Exception):
    pass


def read_trace(path, names=COLUMNS):
    """Columns of a wrdata file with a header line, as lists of floats"""
    path = Path(path)
    if not path.is_file():
        raise RippleError(f"{path}: no trace")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RippleError(f"{path}: empty trace")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise RippleError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise RippleError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RippleError(f"{path}:{number}: unreadable row") from None
        if not all(math.isfinite(value) for value in values):
            raise RippleError(f"{path}:{number}: value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    return columns


def window(times, values, start, stop):
    """Samples with start <= t <= stop, and the even time step they share"""
    picked = [(time, value) for time, value in zip(times, values) if start - 1e-15 <= time <= stop + 1e-15]
    if len(picked) < 3:
        raise RippleError(f"fewer than 3 samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    if picked[0][0] > start + 1e-12 or picked[-1][0] < stop - 1e-12:
        raise RippleError(f"the trace does not span {start * 1e9:g} to {stop * 1e9:g} ns")
    step = (picked[-1][0] - picked[0][0]) / (len(picked) - 1)
    for (first, _), (second, _) in zip(picked, picked[1:]):
        if abs(second - first - step) > 1e-3 * step:
            raise RippleError("the trace is not on an even time step")
    return [value for _, value in picked], step


def statistics(values):
    """Peak to peak, mean and RMS about the mean of evenly spaced samples"""
    mean = sum(values) / len(values)
    rms = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    return max(values) - min(values), mean, rms


def moving_average(values, step, width=AVERAGE):
    """Averages over every run of samples that spans width"""
    count = max(1, round(width / step) + 1)
    if count > len(values):
        raise RippleError(f"the window holds {len(values)} samples, fewer than the {count} of one average")
    total = sum(values[:count])
    averages = [total / count]
    for index in range(count, len(values)):
        total += values[index] - values[index - count]
        averages.append(total / count)
    return averages


def value_at(times, values, moment):
    """Linear interpolation of a trace at one moment"""
    if not times[0] <= moment <= times[-1]:
        raise RippleError(f"no sample at {moment * 1e9:g} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0 if span == 0 else (moment - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(times, values, threshold):
    """Times where a trace rises through a threshold"""
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            before, after = values[index - 1], values[index]
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def level(value, low, high):
    """0 or 1 for a value clear of the thresholds, None between them"""
    return 0 if value <= low else 1 if value >= high else None


def wrong_q(times, clock, data, output, clock_threshold, low, high, after=SETTLE):
    """Count of clock cycles whose Q is not the D sampled at the edge that starts them.

    D is read at each rising clock edge past `after`, and Q just before the
    next edge. A D or Q between the thresholds counts as wrong. Returns the
    count and the number of cycles judged.
    """
    edges = [edge for edge in rising_edges(times, clock, clock_threshold) if edge >= after]
    if len(edges) < 2:
        raise RippleError(f"{len(edges)} rising clock edges after {after * 1e9:g} ns, at least 2 are needed")
    wrong = 0
    for edge, following in zip(edges, edges[1:]):
        expected = level(value_at(times, data, edge), low, high)
        found = level(value_at(times, output, following - SAMPLE_BEFORE), low, high)
        wrong += expected is None or found != expected
    return wrong, len(edges) - 1


def figures(columns, vdd, csl_levels, start=START, cycles=CYCLES, settle=SETTLE):
    """Every printed figure of one run"""
    stop = start + cycles * PERIOD
    times = columns["time"]
    result = {}
    own_mean = None
    for name, trace in (("kit", columns["i_kit"]), ("csl", columns["i_csl"]),
                        ("csl_sum", [a + b for a, b in zip(columns["i_csl"], columns["i_net"])])):
        values, step = window(times, trace, start, stop)
        peak, mean, rms = statistics(values)
        averaged = moving_average(values, step)
        result.update({f"{name}_pp_ua": peak * 1e6, f"{name}_mean_ua": mean * 1e6, f"{name}_rms_ua": rms * 1e6,
                       f"{name}_avg_pp_ua": (max(averaged) - min(averaged)) * 1e6})
        if name == "csl":
            own_mean = mean
    vbp, _ = window(times, columns["v(vbp)"], start, stop)
    result["vbp_pp_mv"] = (max(vbp) - min(vbp)) * 1e3
    if not result["kit_pp_ua"] > 0 or not own_mean > 0:
        raise RippleError("the kit's ripple or the CSL flip-flop's mean current is not positive")
    result["sum_pp_over_kit_pct"] = 100 * result["csl_sum_pp_ua"] / result["kit_pp_ua"]
    result["sum_pp_over_own_mean_pct"] = 100 * result["csl_sum_pp_ua"] / result["csl_mean_ua"]

    # Wrong Q values: CSL pins at the CSL levels, kit pins within 10% of a rail
    vol, voh, vil, vih = csl_levels
    result["csl_wrong_q"], result["csl_cycles"] = wrong_q(
        times, columns["v(clk)"], columns["v(d)"], columns["v(q)"], (vol + voh) / 2, vil, vih, settle)
    result["kit_wrong_q"], result["kit_cycles"] = wrong_q(
        times, columns["v(kclk)"], columns["v(kd)"], columns["v(kq)"], vdd / 2, 0.1 * vdd, 0.9 * vdd, settle)
    return result


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise RippleError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise RippleError(f"{name} = {text} is not a number") from None


def post(label, trace, names, compute):
    """Run a post script: read the trace of the run and print its figures, or an error line"""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = environment_number("SIGNOFF_VDD")
        levels = tuple(environment_number(f"SIGNOFF_CSL_{name}") for name in ("VOL", "VOH", "VIL", "VIH"))
        result = compute(read_trace(folder / trace, names), vdd, levels)
    except RippleError as error:
        print(f"{label}: error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return post("ripple", "ripple.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
