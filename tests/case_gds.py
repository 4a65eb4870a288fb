#!/usr/bin/env python3
# Layout case writer

import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"case_gds: cannot import the klayout module with {sys.executable} ({error}); "
          "run this script with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

DBU = 0.001


def fail(where, message):
    print(f"case_gds: {where}: {message}", file=sys.stderr)
    sys.exit(1)


def to_dbu(where, text):
    try:
        value = float(text) / DBU
    except ValueError:
        fail(where, f"cannot read the coordinate '{text}'")
    if abs(value - round(value)) > 1e-6:
        fail(where, f"coordinate {text} is off the 1 nm grid")
    return round(value)


def layer_of(layout, where, text):
    try:
        number, datatype = (int(part) for part in text.split("/"))
    except ValueError:
        fail(where, f"layer '{text}' is not LAYER/DATATYPE")
    return layout.layer(number, datatype)


def convert(description, output):
    layout = db.Layout()
    layout.dbu = DBU
    cell = None
    truncate = None

    with open(description, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        where = f"{description}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword, values = words[0], words[1:]

        # Cells and instances
        if keyword == "cell" and len(values) == 1:
            cell = layout.cell(values[0]) or layout.create_cell(values[0])
        elif keyword == "place" and len(values) == 3:
            if cell is None:
                fail(where, "place comes before any cell")
            child = layout.cell(values[0])
            if child is None:
                fail(where, f"cell {values[0]} is placed before it is drawn")
            offset = db.Vector(to_dbu(where, values[1]), to_dbu(where, values[2]))
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans(offset)))

        # Shapes, in um
        elif keyword == "box" and len(values) == 5:
            if cell is None:
                fail(where, "box comes before any cell")
            x1, y1, x2, y2 = (to_dbu(where, value) for value in values[1:])
            cell.shapes(layer_of(layout, where, values[0])).insert(db.Box(x1, y1, x2, y2))
        elif keyword == "polygon" and len(values) >= 7 and len(values) % 2 == 1:
            if cell is None:
                fail(where, "polygon comes before any cell")
            coordinates = [to_dbu(where, value) for value in values[1:]]
            points = [db.Point(x, y) for x, y in zip(coordinates[0::2], coordinates[1::2])]
            cell.shapes(layer_of(layout, where, values[0])).insert(db.Polygon(points))

        # Damage to the written file
        elif keyword == "truncate" and len(values) == 1 and values[0].isdigit():
            truncate = int(values[0])
        else:
            fail(where, f"unknown line: {line.strip()}")

    layout.write(output)
    if truncate is not None:
        with open(output, "rb") as handle:
            data = handle.read()
        if truncate >= len(data):
            fail(description, f"truncate {truncate} leaves the whole file of {len(data)} bytes")
        with open(output, "wb") as handle:
            handle.write(data[:truncate])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: case_gds.py DESCRIPTION OUTPUT.gds", file=sys.stderr)
        sys.exit(2)
    convert(sys.argv[1], sys.argv[2])
