# usage: klayout -b -r checks/flatten.py -rd source=CELL.gds -rd target=FLAT.gds -rd name=CELL_flat
import sys

import klayout.db as db

try:
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{source} has {len(tops)} top cells")
    top = tops[0]

    # Each leaf repeats its terminal labels (D G S B), which would name the
    # flat nets, so only the top cell keeps its labels.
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
