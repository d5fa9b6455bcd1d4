import os
import sys

import klayout.db as db

# keep a __pycache__ out of scripts/, which git does not ignore
sys.dont_write_bytecode = True
from layout_rules import CannotRun, kit_layers


def convert(case_path, gds_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    rectangles = []

    with open(case_path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "cell" and len(words) == 2:
                cell = layout.create_cell(words[1])
                continue
            if len(words) != 5:
                raise CannotRun(f"{case_path}:{number}: expected 'LAYER x1 y1 x2 y2' in um or 'cell NAME'")
            try:
                corners = [float(word) for word in words[1:]]
            except ValueError:
                raise CannotRun(f"{case_path}:{number}: a coordinate is not a number")
            if cell is None:
                cell = layout.create_cell(os.path.splitext(os.path.basename(case_path))[0])
            rectangles.append((cell, words[0], corners))

    if cell is None:
        cell = layout.create_cell(os.path.splitext(os.path.basename(case_path))[0])

    layers = kit_layers(sorted({layer for _, layer, _ in rectangles}))
    for target, layer, corners in rectangles:
        index = layout.layer(*layers[layer])
        target.shapes(index).insert(db.DBox(*corners))

    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: case_gds.py CASE GDS", file=sys.stderr)
        sys.exit(2)
    try:
        convert(sys.argv[1], sys.argv[2])
    except (CannotRun, OSError) as error:
        print(f"case_gds: {error}", file=sys.stderr)
        sys.exit(2)
