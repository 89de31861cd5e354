import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

LICON = 0.17


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def poly_contact(name, psdm_gap):
    # POLY LICON
    # The licon spans 0 to 0.17 in both axes, and psdm starts psdm_gap above its top edge.
    # A negative gap pulls psdm down over the licon.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    box(cell, layout, "poly", -0.05, -1.0, LICON + 0.05, LICON + 0.08)
    box(cell, layout, "licon", 0.0, 0.0, LICON, LICON)

    if psdm_gap is None:
        box(cell, layout, "nsdm", -0.6, -1.3, LICON + 0.6, LICON + 0.11)
        return layout

    edge = LICON + psdm_gap
    box(cell, layout, "nsdm", -0.6, -1.3, LICON + 0.6, edge)
    box(cell, layout, "psdm", -0.6, edge, LICON + 0.6, edge + 0.6)
    return layout


def diff_contact(name):
    # DIFF LICON NEXT TO A GATE
    # Only the gate poly is near, 0.055 from the licon, and psdm lies 0.07 above the licon, clear of the diff.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    box(cell, layout, "diff", -0.04, -0.06, LICON + 0.4, LICON + 0.06)
    box(cell, layout, "licon", 0.0, 0.0, LICON, LICON)
    box(cell, layout, "poly", LICON + 0.055, -0.4, LICON + 0.205, LICON + 0.19)
    box(cell, layout, "nsdm", -0.6, -0.6, LICON + 0.8, LICON + 0.07)
    box(cell, layout, "psdm", -0.6, LICON + 0.07, LICON + 0.8, LICON + 0.67)
    return layout


CASES = {
    "licon9_space_105": lambda name: poly_contact(name, 0.105),
    "licon9_space_110": lambda name: poly_contact(name, 0.110),
    "licon9_overlap": lambda name: poly_contact(name, -0.07),
    "licon9_no_psdm": lambda name: poly_contact(name, None),
    "licon9_diff": diff_contact,
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: licon9_layouts.py FOLDER")

    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    for name, build in CASES.items():
        layout = build(name)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        print(path)


if __name__ == "__main__":
    main()
