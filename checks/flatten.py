# KLayout: klayout -b -r checks/flatten.py -rd source=CELL.gds -rd target=FLAT.gds -rd name=CELL_flat
# Flattens the GDS that make wrote, so that layers drawn in the top cell over
# a leaf (an implant, a longer poly) meet the leaf's shapes before Magic
# reads them. Labels of the leaves are dropped first: each leaf repeats its
# terminal names, and on the flat cell they would name the nets.
import sys

import klayout.db as db

try:
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{source} has {len(tops)} top cells")
    top = tops[0]

    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            texts = list(shapes.each(db.Shapes.STexts))
            for text in texts:
                shapes.erase(text)

    top.flatten(True)
    top.name = name
    layout.write(target)
except Exception as error:
    print(f"flatten: {error}", file=sys.stderr)
    sys.exit(1)
