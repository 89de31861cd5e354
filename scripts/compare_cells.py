import argparse
import re
import sys
from pathlib import Path

PAIRS = [("em12t_inv_1", "sky130_fd_sc_hd__inv_1"), ("em12t_and2_1", "sky130_fd_sc_hd__and2_1"),
         ("em12t_fatg_1", "sky130_fd_sc_hd__fa_1"), ("em12t_fa_1", "sky130_fd_sc_hd__fa_1")]


class CompareError(Exception):
    pass


def cell_text(text, cell):
    start = text.find(f'    cell ("{cell}")')
    if start < 0:
        raise CompareError(f"no cell {cell}")
    end = text.find('\n    cell ("', start + 1)
    return text[start:end if end > 0 else len(text)]


def values(group_text, group):
    found = re.search(rf"{group} \(\"\w+\"\) \{{.*?values \((.*?)\);", group_text, re.S)
    if not found:
        raise CompareError(f"no {group} table")
    return [[float(number) for number in row.split(",")] for row in re.findall(r'"([^"]+)"', found.group(1))]


def figures(text, cell, slew, load):
    """Area, the largest pin capacitance (pF), the worst arc's mean of rise and fall and its worst slew (ns)
    at the table point, and the mean leakage over the states (nW)."""
    body = cell_text(text, cell)
    area = float(re.search(r"area : ([0-9.]+);", body).group(1))
    capacitance = max(float(value) for value in re.findall(r"\n            capacitance : ([0-9.]+);", body))
    leakage = [float(value) for value in re.findall(r"leakage_power \(\) \{\s*when : \"[^\"]*\";\s*value : ([0-9.eE+-]+);", body)]
    timings = re.findall(r"timing \(\) \{.*?\n                \}\n            \}", body, re.S)
    if not timings or not leakage:
        raise CompareError(f"{cell}: no timing arcs or leakage states")
    delay = max((values(arc, "cell_rise")[slew][load] + values(arc, "cell_fall")[slew][load]) / 2 for arc in timings)
    transition = max(max(values(arc, "rise_transition")[slew][load], values(arc, "fall_transition")[slew][load])
                     for arc in timings)
    return {"area": area, "capacitance": capacitance * 1e3, "delay": delay * 1e3, "slew": transition * 1e3,
            "leakage": sum(leakage) / len(leakage)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Our cells beside the nearest kit cells, from em12t-char's Liberty.")
    parser.add_argument("ours", type=Path)
    parser.add_argument("kit", type=Path)
    parser.add_argument("--slew", type=int, default=2, help="table index of the input slew")
    parser.add_argument("--load", type=int, default=3, help="table index of the load")
    options = parser.parse_args(argv)
    try:
        ours, kit = options.ours.read_text(), options.kit.read_text()
        slews = re.search(r'lu_table_template \("delay_7x7"\) \{.*?index_1 \("([^"]+)"\)', ours, re.S).group(1).split(",")
        loads = re.search(r'lu_table_template \("delay_7x7"\) \{.*?index_2 \("([^"]+)"\)', ours, re.S).group(1).split(",")
        print(f"point: input slew {float(slews[options.slew]) * 1e3:g} ps, load {float(loads[options.load]) * 1e3:g} fF")
        for cell, reference in PAIRS:
            mine, theirs = figures(ours, cell, options.slew, options.load), figures(kit, reference, options.slew, options.load)
            print(" ".join(f"{cell} {name} {mine[name]:.4g} kit {theirs[name]:.4g} ratio {mine[name] / theirs[name]:.3f};"
                           for name in mine))
    except (OSError, CompareError, AttributeError, IndexError, ValueError) as error:
        print(f"compare_cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
