# Deliberate test bug: cuts the li1 of node h (the XOR output H) in the built em12t_fatg_1 layout,
# so that the XOR's drains no longer reach the gates that h drives. Applied by signoff to a copy.
import itertools
import sys
from pathlib import Path

import klayout.db as db

NET = "h"


def components(pieces, joins):
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in joins:
        parent[root(first)] = root(second)
    return [root(index) for index in range(len(pieces))]


def split_by(plan, windows):
    """True when removing the windows from the net's li1 leaves its drain contacts apart from its gate contacts."""
    shapes = [shape for shape in plan["shapes"] if shape["net"] == NET]
    box = lambda rect: db.Box(*rect)
    cut = db.Region()
    for window in windows:
        cut.insert(window)
    li = (db.Region([box(shape["rect"]) for shape in shapes if shape["layer"] == "li1"]) - cut).merged()
    metal = db.Region([box(shape["rect"]) for shape in shapes if shape["layer"] == "met1"]).merged()
    pieces = [("li1", polygon) for polygon in li.each()] + [("met1", polygon) for polygon in metal.each()]
    joins = []
    for shape in shapes:
        if shape["layer"] != "mcon":
            continue
        under = [index for index, (layer, polygon) in enumerate(pieces) if polygon.bbox().contains(box(shape["rect"]).center())]
        joins += [(under[0], other) for other in under[1:]]
    group = components(pieces, joins)

    def group_of(rect):
        centre = box(rect).center()
        for index, (layer, polygon) in enumerate(pieces):
            if layer == "li1" and polygon.inside(centre):
                return group[index]
        return None

    gates = {group_of(shape["rect"]) for shape in shapes if shape["layer"] == "licon" and on_poly(plan, shape["rect"])}
    drains = {group_of(shape["rect"]) for shape in shapes if shape["layer"] == "licon" and not on_poly(plan, shape["rect"])}
    return None not in gates | drains and not gates & drains


def on_poly(plan, rect):
    centre = db.Box(*rect).center()
    return any(shape["layer"] == "poly" and db.Box(*shape["rect"]).contains(centre) for shape in plan["shapes"])


def main(plan_path, gds_path):
    import json

    plan = json.loads(Path(plan_path).read_text())
    width = 170
    windows = []
    for shape in plan["shapes"]:
        if shape["layer"] != "li1" or shape["net"] != NET:
            continue
        x0, y0, x1, y1 = shape["rect"]
        if x1 - x0 >= y1 - y0:
            middle = (x0 + x1) // 2
            windows.append(db.Box(middle - width // 2, y0 - 5, middle + width // 2, y1 + 5))
        else:
            middle = (y0 + y1) // 2
            windows.append(db.Box(x0 - 5, middle - width // 2, x1 + 5, middle + width // 2))
    # One cut where the drains meet the gates in a tree; where met1 closes a loop, two.
    choices = [[window] for window in windows] + [list(pair) for pair in itertools.combinations(windows, 2)]
    cuts = next((choice for choice in choices if split_by(plan, choice)), None)
    if cuts is None:
        sys.exit(f"fatg_xor_cut: no cut of {NET}'s li1 in one or two places parts its drains from its gates")

    layout = db.Layout()
    layout.read(gds_path)
    layer = layout.layer(*plan["layers"]["li1"])
    top = layout.top_cell()
    removed = db.Region()
    for cut in cuts:
        removed.insert(cut)
    kept = db.Region(top.begin_shapes_rec(layer)) - removed
    top.shapes(layer).clear()
    top.shapes(layer).insert(kept)
    layout.write(gds_path)
    print(f"fatg_xor_cut: removed li1 under {' and '.join(map(str, cuts))} (nm) from {gds_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fatg_xor_cut.py PLAN.json CELL.gds")
    main(sys.argv[1], sys.argv[2])
