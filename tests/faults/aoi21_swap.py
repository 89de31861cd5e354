# Deliberate test bug: exchanges the pin labels A1 and B1 in the built em12t_aoi21_1 layout, so that
# the layout's A1 is the schematic's B1. Applied by signoff to a copy; the schematic and Verilog stay.
import sys

import klayout.db as db

SWAP = {"A1": "B1", "B1": "A1"}


def main(gds_path):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    swapped = 0
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            text = shape.text
            if text.string in SWAP:
                text.string = SWAP[text.string]
                shape.text = text
                swapped += 1
    if swapped != 2:
        sys.exit(f"aoi21_swap: expected one A1 and one B1 label, changed {swapped}")
    layout.write(gds_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: aoi21_swap.py CELL.gds")
    main(sys.argv[1])
