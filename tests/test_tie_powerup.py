import os
import re
import sys
import tempfile
from pathlib import Path

from case_runner import ROOT, Cases, ngspice

DECK = ROOT / "benches" / "tie_powerup.sp"
CASES = ROOT / "tests" / "cases"


def run(cell_netlist, vdd=1.8):
    """The power-up deck as signoff runs it: models and the cell added, {vdd} filled in."""
    models = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice"
    lines = DECK.read_text().replace("{vdd}", str(vdd)).splitlines()
    text = "\n".join([lines[0], f".lib {models} tt", f".include {cell_netlist}", ".temp 25"] + lines[1:]) + "\n"
    done = ngspice(text)
    found = dict(re.findall(r"(?m)^(\w+_gap_pct)\s*=\s*(\S+)", done.stdout))
    return done.returncode, {name: float(value) for name, value in found.items()}


def near(found, name, expected, reach):
    if name not in found:
        return f"no {name} in {found}"
    return "" if abs(found[name] - expected) <= reach else f"{name} {found[name]:.3f}, expected {expected} +- {reach}"


# Dividers at 0.85 and 0.15 of VPWR: both gaps are 15 % at every moment.
def divider():
    status, found = run(CASES / "tie_divider.spice")
    return near(found, "hi_gap_pct", 15.0, 0.05) or near(found, "lo_gap_pct", 15.0, 0.05)


# HI 0.5 V under VPWR: the gap is largest just after VPWR passes 1.0 V, 0.5 / 1.0 = 50 %. Counting from
# 0.9 V would give 55.6 %.
def counted_from_one_volt():
    status, found = run(CASES / "tie_drop.spice")
    return near(found, "hi_gap_pct", 50.0, 0.5) or near(found, "lo_gap_pct", 0.0, 0.01)


def extracted_tie():
    netlist = ROOT / "build" / "extracted" / "em12t_tie_1.spice"
    status, found = run(netlist)
    if status != 0:
        return f"ngspice exited with {status}"
    return "" if found.get("hi_gap_pct", 100) < 10 and found.get("lo_gap_pct", 100) < 10 else f"gaps {found}"


def missing_cell():
    with tempfile.TemporaryDirectory() as folder:
        empty = Path(folder) / "empty.spice"
        empty.write_text("* no subcircuit\n")
        status, found = run(empty)
    return "" if status != 0 and not found else f"exit {status} with {found}"


def main():
    cases = Cases("tie_powerup")
    cases.record("divider", divider)
    cases.record("counted_from_one_volt", counted_from_one_volt)
    cases.record("extracted_tie", extracted_tie)
    cases.record("missing_cell", missing_cell)
    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
