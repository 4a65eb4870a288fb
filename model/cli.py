# Stage model command

import argparse
import os
import sys

from . import csl
from .extract import CORNERS, ExtractionError, extract_devices, mismatch_avt

SOURCE_SIZE = (2.4, 1.5)


def evaluate(corner, iunit, diode, input_size, load, source=SOURCE_SIZE, out="build/model", workers=None):
    """Extracted parameters and stage figures as a dict of name to number.

    corner is a name of CORNERS, sizes are (W, L) in um, iunit in A and
    load in F. Levels are in V, KP and beta in A/V^2 and delays in ns.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    for name, value in (("iunit", iunit), ("load", load), *zip(("W", "L") * 3, (*diode, *input_size, *source))):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")

    # Fit MN_IN at the diode's current density and MP_SRC at I
    density = iunit * diode[1] / diode[0]
    devices = {
        "diode": ("nmos", *diode, iunit),
        "input": ("nmos", *input_size, density * input_size[0] / input_size[1]),
        "source": ("pmos", *source, iunit),
    }
    workers = workers or min(6, os.cpu_count() or 1)
    extracted = extract_devices(devices, CORNERS[corner], out, workers)

    result = {}
    for name, device in extracted.items():
        result[f"{name}_vt0"] = device.vt0
        result[f"{name}_n"] = device.n
        result[f"{name}_kp"] = device.kp
    result.update(csl.figures(extracted["diode"], extracted["input"], iunit, load))
    result["nm_h_sigma"] = csl.nm_high_sigma(mismatch_avt("nmos"), *diode, *input_size)
    return result


def size(text):
    try:
        w, l = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected W,L in um, got '{text}'") from None
    return w, l


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="CSL stage model")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--iunit", type=float, required=True, help="stage current in A")
    parser.add_argument("--diode", type=size, required=True, help="MN_DIODE W,L in um")
    parser.add_argument("--input", type=size, required=True, help="MN_IN W,L in um")
    parser.add_argument("--source", type=size, default=SOURCE_SIZE, help="MP_SRC W,L in um")
    parser.add_argument("--cl", type=float, required=True, help="load capacitance in F")
    parser.add_argument("--out", default="build/model", help="folder of the sweep runs")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at a time")
    options = parser.parse_args(argv)

    try:
        result = evaluate(options.corner, options.iunit, options.diode, options.input,
                          options.cl, options.source, options.out, options.workers)
    except (ExtractionError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    corner = CORNERS[options.corner]
    print(f"corner = {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp:g} C)")
    for name, value in result.items():
        print(f"{name} = {value:.4e}" if "kp" in name or "beta" in name else f"{name} = {value:.5g}")
    return 0
