"""Places two copies of a drawn cell side by side, edge to edge, as a test of its abutment.

The new top cell holds both instances and the cell's port labels on the left copy, but for the
ports named in apart, which each copy keeps as NAME0 and NAME1. Run by KLayout in batch mode:
klayout -b -r layout/pair.py -rd gds=IN.gds -rd cell=NAME -rd out=OUT.gds [-rd apart="D"]
"""

import argparse

import klayout.db as db


def main(args):
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    if cell is None:
        raise RuntimeError(f"no cell {args.cell} in {args.gds}")
    box = cell.bbox()
    pitch = box.width()
    top = layout.create_cell(f"{args.cell}_pair")
    for index in range(2):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(index * pitch, 0))))

    found = set()
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            text = shape.text
            found.add(text.string)
            copies = range(2) if text.string in args.apart else [None]
            for index in copies:
                name = text.string if index is None else f"{text.string}{index}"
                shift = db.Trans(db.Vector((index or 0) * pitch, 0))
                top.shapes(layer).insert(db.Text(name, shift * text.trans))
    missing = set(args.apart) - found
    if missing:
        raise RuntimeError(f"no port labels {sorted(missing)} in {args.cell}")
    layout.write(args.out, db.SaveLayoutOptions())
    print(f"{args.out}: two {args.cell} at a pitch of {pitch * layout.dbu:.3f} um, "
          f"{len(found)} ports on the left copy")


# klayout -rd puts gds, cell, out and apart among the script's globals
main(argparse.Namespace(gds=gds, cell=cell, out=out, apart=globals().get("apart", "D").split()))  # noqa: F821
