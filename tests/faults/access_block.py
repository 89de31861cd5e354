# Deliberate test bug: lays a met1 obstruction over the access tracks of pin A in the built LEF of
# em12t_inv_1, as a met1 strap drawn across the pin would. Applied by signoff to a copy.
import re
import sys
from pathlib import Path


def main(path, pin):
    text = Path(path).read_text()
    block = re.search(rf"(?ms)^  PIN {pin}\n.*?^  END {pin}\n", text)
    if not block:
        sys.exit(f"access_block: no PIN {pin} in {path}")
    rects = [tuple(map(float, numbers)) for numbers in
             re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", block[0])]
    if not rects:
        sys.exit(f"access_block: PIN {pin} has no shapes in {path}")
    size = re.search(r"SIZE ([0-9.]+) BY", text)
    if not size:
        sys.exit(f"access_block: no SIZE in {path}")
    x0, y0 = max(0.0, min(rect[0] for rect in rects) - 0.3), min(rect[1] for rect in rects) - 0.3
    x1, y1 = min(float(size[1]), max(rect[2] for rect in rects) + 0.3), max(rect[3] for rect in rects) + 0.3
    strap = f"      LAYER met1 ;\n        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;\n"
    if "\n  OBS\n" in text:
        text = text.replace("\n  OBS\n", "\n  OBS\n" + strap, 1)
    else:
        text = text.replace("\nEND em12t_", f"\n  OBS\n{strap}  END\nEND em12t_", 1)
    Path(path).write_text(text)
    print(f"access_block: met1 obstruction {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} over PIN {pin} in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: access_block.py CELL.lef PIN")
    main(sys.argv[1], sys.argv[2])
