import argparse
import json
import sys
from pathlib import Path

import klayout.db as db


def stream(plan_path, out_dir):
    plan = json.loads(Path(plan_path).read_text())
    if plan.get("units") != "nm":
        raise ValueError(f"{plan_path}: plan units must be nm")
    layers = plan["layers"]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(plan["cell"])

    # SHAPES, MERGED PER LAYER
    regions = {}
    for shape in plan["shapes"]:
        name = shape["layer"]
        if name not in layers:
            raise ValueError(f"{plan_path}: shape on unknown layer {name}")
        x0, y0, x1, y1 = shape["rect"]
        regions.setdefault(name, db.Region()).insert(db.Box(x0, y0, x1, y1))
    for name, region in sorted(regions.items()):
        number, datatype = layers[name]
        top.shapes(layout.layer(number, datatype)).insert(region.merged())

    # LABELS
    for label in plan["labels"]:
        if label["layer"] not in layers:
            raise ValueError(f"{plan_path}: label on unknown layer {label['layer']}")
        number, datatype = layers[label["layer"]]
        text = db.Text(label["text"], db.Trans(label["x"], label["y"]))
        top.shapes(layout.layer(number, datatype)).insert(text)

    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{plan['cell']}.gds"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(target), options)
    return target


def main():
    parser = argparse.ArgumentParser(description="stream em12t-cellgen plans to GDS")
    parser.add_argument("plans", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    args = parser.parse_args()
    for plan in args.plans:
        try:
            print(stream(plan, args.out))
        except (OSError, ValueError, KeyError) as error:
            print(f"stream_gds: {plan}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
