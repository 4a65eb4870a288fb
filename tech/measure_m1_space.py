#!/usr/bin/env python3
# Metal1 spacing measure

import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"measure_m1_space: FAIL: cannot import the klayout module with {sys.executable} ({error}); "
          "run this script with $PYTHON_EXE, the Python that has KLayout", file=sys.stderr)
    sys.exit(2)

# Metal1 drawing in the kit's layer map. Pins (8/2) and labels (8/1, 8/25)
# are other datatypes and are left out, because only drawn metal is etched.
METAL1 = (8, 0)


def format_um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text else "0"


def point_to_segment(point, start, end):
    dx = end[0] - start[0]
    dy = end[1] - start[1]
    length = dx * dx + dy * dy
    if length == 0:
        return math.dist(point, start), start
    share = ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length
    share = min(1.0, max(0.0, share))
    nearest = (start[0] + share * dx, start[1] + share * dy)
    return math.dist(point, nearest), nearest


# Find the smallest distance between two edges and the points where it is taken
def closest_points(first, second):
    a = ((first.p1.x, first.p1.y), (first.p2.x, first.p2.y))
    b = ((second.p1.x, second.p1.y), (second.p2.x, second.p2.y))
    candidates = []
    for point in a:
        distance, nearest = point_to_segment(point, *b)
        candidates.append((distance, point, nearest))
    for point in b:
        distance, nearest = point_to_segment(point, *a)
        candidates.append((distance, nearest, point))
    return min(candidates)


# Measure one file: verdict, cell, smallest spacing, spacings under the value, message
def measure(path, space_um):
    if not os.path.isfile(path):
        return False, None, None, [], "file is missing"

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return False, None, None, [], f"unreadable: {str(error).strip()}"

    tops = layout.top_cells()
    if len(tops) == 0:
        return False, None, None, [], "no top cell"
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        return False, None, None, [], f"{len(tops)} top cells ({names}), so the cell to measure is unclear"
    top = tops[0]

    # Flatten and merge Metal1
    layer = layout.find_layer(*METAL1)
    region = db.Region()
    if layer is not None:
        region = db.Region(top.begin_shapes_rec(layer))
    region.merge()
    if region.is_empty():
        return False, top.name, None, [], f"no Metal1 ({METAL1[0]}/{METAL1[1]}) in {top.name}"

    # Look for spacings up to twice the value, so a passing cell still shows
    # its smallest one. Distances are compared in float, because KLayout
    # rounds the distance of an edge pair to whole database units.
    dbu = layout.dbu
    limit = space_um / dbu
    window = max(2, math.ceil(2 * limit))
    pairs = region.space_check(window, False, db.Metrics.Euclidian)

    found = {}
    for pair in pairs.each():
        distance, near, far = closest_points(pair.first, pair.second)
        key = tuple(sorted((near, far)))
        if key not in found or distance < found[key]:
            found[key] = distance

    smallest = min(found.values()) * dbu if found else None
    under = []
    for (near, far), distance in sorted(found.items()):
        if distance < limit - 1e-6:
            under.append((distance * dbu, (near[0] * dbu, near[1] * dbu), (far[0] * dbu, far[1] * dbu)))
    return not under, top.name, smallest, under, ""


def main():
    parser = argparse.ArgumentParser(description="Measure every Metal1 spacing against a smallest allowed value.")
    parser.add_argument("--space", required=True, type=float, help="smallest allowed Metal1 spacing in um")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    arguments = parser.parse_args()
    if not math.isfinite(arguments.space) or arguments.space <= 0:
        print(f"measure_m1_space: FAIL: the spacing value must be positive, not {arguments.space}")
        return 2

    failed = 0
    for path in arguments.layouts:
        passed, cell, smallest, under, message = measure(path, arguments.space)

        # List each spacing under the value
        for distance, near, far in under:
            print(f"  {cell}: Metal1 spacing {format_um(distance)} um between "
                  f"({format_um(near[0])}, {format_um(near[1])}) and ({format_um(far[0])}, {format_um(far[1])})")

        if smallest is None:
            least = f"no spacing under {format_um(2 * arguments.space)} um"
        else:
            least = f"smallest spacing {format_um(smallest)} um"
        if message:
            detail = message
        elif under:
            count = f"{len(under)} Metal1 spacing{'s' if len(under) > 1 else ''}"
            detail = f"{count} under {format_um(arguments.space)} um, {least}"
        else:
            detail = f"{least}, value {format_um(arguments.space)} um"
        verdict = "PASS" if passed else "FAIL"
        name = f" {cell}" if cell else ""
        print(f"{verdict} {path}{name}: {detail}")
        failed += not passed

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
