import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

LAYER_MAP = Path("sky130A/libs.tech/klayout/tech/sky130A.map")


INSTANCE_NAME_PROPERTY = 61


class MergeError(Exception):
    pass


def merge(def_path, lefs, gds_paths, out, top=None):
    def_path = Path(def_path)
    for path in [def_path, *map(Path, lefs), *map(Path, gds_paths)]:
        if not path.is_file():
            raise MergeError(f"{path}: no such file")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MergeError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    layer_map = Path(kit) / LAYER_MAP
    if not layer_map.is_file():
        raise MergeError(f"{layer_map}: no such layer map")

    # CELL LAYOUTS
    cells = db.Layout()
    for path in gds_paths:
        cells.read(str(path))

    # ROUTED BLOCK
    # LEF geometry is never used for a macro; each one is taken from the cells' GDS.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    # The reader takes relative LEF paths from the DEF's folder.
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    # Each instance keeps its DEF name as GDS property 61, which Magic reads as the instance's name, so an
    # extracted node reads as instance/pin.
    config.instance_property_name = INSTANCE_NAME_PROPERTY
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path}: {len(tops)} top cells after the merge")
    block = tops[0]
    if top is not None and block.name != top:
        raise MergeError(f"{def_path}: the top cell is {block.name}, not {top}")

    missing = []
    for index in block.each_child_cell():
        child = layout.cell(index)
        if child.is_empty() or child.is_ghost_cell():
            missing.append(child.name)
    if missing:
        raise MergeError(f"no GDS for {', '.join(sorted(missing))}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(f"{out}.partial")
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    layout.write(str(partial), save)
    partial.replace(out)
    return block.name, sum(1 for _ in block.each_inst())


def main(argv=None):
    parser = argparse.ArgumentParser(description="the routed DEF with the cells' GDS, as one GDS")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first")
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        name, instances = merge(args.def_path, args.lef, args.gds, args.out, args.top)
    except (MergeError, RuntimeError) as error:
        print(f"block_gds: {error}", file=sys.stderr)
        return 1
    print(f"block_gds: wrote {args.out}, top cell {name} with {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
