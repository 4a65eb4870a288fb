# Block supply current figures

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ripple import (RippleError, level, moving_average, post, read_trace,  # noqa: E402
                    rising_edges, statistics, value_at, window)

COUNT = 16
SETTLE = 8
SAMPLE_BEFORE = 0.5e-9
TOP_MHZ = 1000.0
BITS = 4


def lines(values, step):
    """Amplitude of each harmonic of the window, by frequency in Hz

    The window holds a whole number of count cycles, so every line of the
    count and clock falls on a bin. The last sample closes the window and
    is left out, so the samples span the window's length exactly.
    """
    samples = numpy.asarray(values[:-1], dtype=float)
    count = len(samples)
    spectrum = numpy.fft.rfft(samples - samples.mean())
    amplitudes = 2 * numpy.abs(spectrum) / count
    frequencies = numpy.fft.rfftfreq(count, step)
    return frequencies, amplitudes


def line_at(frequencies, amplitudes, frequency):
    """Amplitude of the line at one frequency, which must fall on a bin"""
    index = int(round(frequency / frequencies[1]))
    if index < 1 or index >= len(frequencies) or abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise RippleError(f"no line at {frequency / 1e6:g} MHz in the window")
    return float(amplitudes[index])


def largest_line(frequencies, amplitudes, top=TOP_MHZ * 1e6):
    """Frequency and amplitude of the largest line above DC up to top"""
    picked = [(float(amplitude), float(frequency)) for frequency, amplitude in zip(frequencies, amplitudes)
              if 0 < frequency <= top * (1 + 1e-9)]
    if not picked:
        raise RippleError("no line up to the top frequency")
    amplitude, frequency = max(picked)
    return frequency, amplitude


def period_of(times, clock, threshold):
    """The clock period, from the mean spacing of its rising edges, on the trace's time step"""
    edges = rising_edges(times, clock, threshold)
    if len(edges) < SETTLE + COUNT + 1:
        raise RippleError(f"{len(edges)} rising clock edges, fewer than {SETTLE + COUNT + 1}")
    step = times[1] - times[0]
    spacing = (edges[-1] - edges[0]) / (len(edges) - 1)
    return round(spacing / step) * step


def span(period):
    """The window of one whole count cycle after the settling periods

    The rail clock rises at one period and every period after, so the
    window starts on a rail edge.
    """
    start = (1 + SETTLE) * period
    return start, start + COUNT * period


def supply(times, current, period):
    """Figures of one block's supply current in uA, and its lines in MHz and uA"""
    start, stop = span(period)
    values, step = window(times, current, start, stop)
    peak, mean, rms = statistics(values)
    averaged = moving_average(values, step)
    frequencies, amplitudes = lines(values, step)
    frequency, largest = largest_line(frequencies, amplitudes)
    return {"mean_ua": mean * 1e6, "pp_ua": peak * 1e6, "rms_ua": rms * 1e6,
            "pp_avg_ua": (max(averaged) - min(averaged)) * 1e6,
            "line_ua": line_at(frequencies, amplitudes, 1 / period) * 1e6,
            "max_line_ua": largest * 1e6, "max_line_mhz": frequency / 1e6}


def wrong_counts(times, clock, bits, clock_threshold, low, high, count=COUNT):
    """Cycles whose count is not the number of clock edges so far, modulo the count

    The count is read just before each rising clock edge and, for the
    last cycle, at the end of the trace. A bit between the thresholds makes
    its cycle wrong.
    """
    edges = rising_edges(times, clock, clock_threshold)
    if len(edges) < 2:
        raise RippleError(f"{len(edges)} rising clock edges")
    wrong = 0
    moments = [edge - SAMPLE_BEFORE for edge in edges[1:]] + [times[-1]]
    for number, moment in enumerate(moments, 1):
        value = 0
        for index, bit in enumerate(bits):
            state = level(value_at(times, bit, moment), low, high)
            if state is None:
                value = None
                break
            value |= state << index
        if value != number % count:
            wrong += 1
    return wrong, len(moments)


def figures(columns, vdd, csl_levels, bits=BITS):
    """Every printed figure of the bench"""
    vol, voh, vil, vih = csl_levels
    times = columns["time"]
    period = period_of(times, columns["v(k_clk)"], vdd / 2)
    csl_bits = [columns[f"v(c_q_{index})"] for index in range(bits)]
    kit_bits = [columns[f"v(k_q_{index})"] for index in range(bits)]
    csl_wrong, cycles = wrong_counts(times, columns["v(c_clk)"], csl_bits, (vol + voh) / 2, vil, vih)
    kit_wrong, _ = wrong_counts(times, columns["v(k_clk)"], kit_bits, vdd / 2, 0.1 * vdd, 0.9 * vdd)
    result = {"period_ns": period * 1e9, "cycles": cycles, "csl_wrong_counts": csl_wrong,
              "kit_wrong_counts": kit_wrong}
    csl = supply(times, columns["i_csl"], period)
    kit = supply(times, columns["i_kit"], period)
    result.update({f"csl_{name}": value for name, value in csl.items()})
    result.update({f"kit_{name}": value for name, value in kit.items()})
    vbp, _ = window(times, columns["v(vbp)"], *span(period))
    result["vbp_pp_mv"] = (max(vbp) - min(vbp)) * 1e3
    if kit["line_ua"] <= 0 or kit["pp_ua"] <= 0:
        raise RippleError("the kit block's supply does not move")
    result["line_over_kit_pct"] = 100 * csl["line_ua"] / kit["line_ua"]
    result["pp_over_kit_pct"] = 100 * csl["pp_ua"] / kit["pp_ua"]
    return result


def columns_needed(bits=BITS):
    """Columns of the trace: the block's outputs come in name order, CARRY_B before Q"""
    names = ["time", "i_csl", "i_kit", "v(vbp)", "v(c_clk)", "v(k_clk)", "v(c_carry_b)", "v(k_carry_b)"]
    for index in range(bits):
        names += [f"v(c_q_{index})", f"v(k_q_{index})"]
    return names


def main():
    return post("block_ripple", "block_ripple.txt", columns_needed(), figures)


if __name__ == "__main__":
    sys.exit(main())
