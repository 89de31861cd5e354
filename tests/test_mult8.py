import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from case_runner import Cases, expect_failure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "mult8_check.py"
NETLIST = ROOT / "block" / "mult8" / "mult8.v"
FAULTS = ROOT / "tests" / "faults"
MULTGEN = os.environ.get("MULTGEN", str(ROOT / "build" / "tools" / "em12t-multgen"))
SEED = 20261220

spec = importlib.util.spec_from_file_location("mult8_check", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


def run_check(netlist, work, *extra, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--work", str(work), *extra],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures(done):
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    return {name: int(value) for name, value in found.items()}


def expect(done, pairs, mismatches):
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()[-300:]}"
    found = figures(done)
    if found.get("pairs") != pairs:
        return f"pairs {found.get('pairs')}, expected {pairs}"
    if mismatches is not None and found.get("netlist_mismatches") != mismatches:
        return f"mismatches {found.get('netlist_mismatches')}, expected {mismatches}"
    return ""


def generate(folder, *arguments):
    done = subprocess.run([MULTGEN, *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"em12t-multgen {' '.join(arguments)}: {done.stderr.strip()}")


def damaged(folder, script):
    copy = folder / f"{script}.v"
    shutil.copy(NETLIST, copy)
    subprocess.run([sys.executable, str(FAULTS / f"{script}.py"), str(copy)], check=True)
    return copy


# THE COMMITTED NETLIST
def committed_case(folder):
    return expect(run_check(NETLIST, folder / "committed"), 65536, 0)


# P[0] is A[0] & B[0], high in a quarter of the 65536 pairs, so tying it low breaks exactly 16384.
def p0_low_case(folder):
    return expect(run_check(damaged(folder, "mult8_p0_low"), folder / "p0_low"), 65536, 16384)


def ha_swap_case(folder):
    done = run_check(damaged(folder, "mult8_ha_swap"), folder / "ha_swap")
    problem = expect(done, 65536, None)
    if problem:
        return problem
    return "" if figures(done)["netlist_mismatches"] > 0 else "the swapped half adder gave no mismatch"


# FAILURES
def missing_netlist_case(folder):
    return expect_failure(run_check(folder / "absent.v", folder / "absent"), "netlist_mismatches", 1,
                          "no such netlist")


def missing_model_case(folder):
    return expect_failure(run_check(NETLIST, folder / "no_model", "--models", str(folder / "absent_cell.v")),
                          "netlist_mismatches", 1, "no such model")


def missing_cell_case(folder):
    models = [str(path) for path in sorted((ROOT / "verilog").glob("*.v")) if "em12t_fa_1" not in path.name]
    return expect_failure(run_check(NETLIST, folder / "no_cell", "--models", *models), "netlist_mismatches", 1,
                          "iverilog failed")


# An iverilog that exits 0 and writes no binary is named as the failure, before vvp runs.
def silent_iverilog_case(folder):
    tools = folder / "silent_tools"
    tools.mkdir()
    fake = tools / "iverilog"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
    return expect_failure(run_check(NETLIST, folder / "silent", env=env), "netlist_mismatches", 1, "iverilog failed")


def garbled_netlist_case(folder):
    garbled = folder / "garbled.v"
    garbled.write_text(NETLIST.read_text().replace(");\n", "\n", 3))
    return expect_failure(run_check(garbled, folder / "garbled"), "netlist_mismatches", 1, "iverilog failed")


# An undriven output reads as z, which the testbench counts as a mismatch on every pair.
def floating_output_case(folder):
    floating = damaged(folder, "mult8_p0_low")
    floating.write_text(floating.read_text().replace("    assign P[0] = 1'b0;\n", ""))
    return expect(run_check(floating, folder / "floating"), 65536, 65536)


# The bench takes the cells that signoff's netlist names; one the multiplier uses and the netlist lacks fails.
ROW_CELLS = ["em12t_inv_1", "em12t_and2_1", "em12t_nand2_1", "em12t_nor2_1", "em12t_aoi21_1", "em12t_oai21_1",
             "em12t_buf_1", "em12t_tie_1", "em12t_fatg_1", "em12t_fa_1"]


def subckts(folder, name, cells):
    path = folder / name
    path.write_text("".join(f".subckt {cell} A Y VGND VNB VPB VPWR\n.ends\n" for cell in cells))
    return path


def covered_case(folder):
    done = run_check(NETLIST, folder / "covered", "--cells", str(subckts(folder, "all.spice", ROW_CELLS)))
    return expect(done, 65536, 0)


def uncovered_cell_case(folder):
    cells = subckts(folder, "no_fatg.spice", [cell for cell in ROW_CELLS if cell != "em12t_fatg_1"])
    return expect_failure(run_check(NETLIST, folder / "uncovered", "--cells", str(cells)), "netlist_mismatches", 1,
                          "does not cover em12t_fatg_1")


def cells_netlist_failures_case(folder):
    empty = folder / "empty.spice"
    empty.write_text("* no cells\n")
    return (expect_failure(run_check(NETLIST, folder / "no_cells", "--cells", str(folder / "absent.spice")),
                           "netlist_mismatches", 1, "absent.spice: no such netlist")
            or expect_failure(run_check(NETLIST, folder / "empty_cells", "--cells", str(empty)),
                              "netlist_mismatches", 1, "names no .subckt"))


def raises(text, bits=8):
    try:
        check.read_result(text, bits)
    except check.CheckError:
        return ""
    return f"{text!r} was read"


FINISH = "tests/mult8_tb.v:73: $finish called at 3276800000 (1ps)"


def result_cases():
    good = f"result: bits 8 pairs 65536 mismatches 3\n{FINISH}\n"
    if check.read_result(good, 8) != (65536, 3):
        return f"{good!r} read as {check.read_result(good, 8)}"
    return (raises(f"mismatch: A 1 B 1 P 0000000000000000 expected 0000000000000001\n{FINISH}\n")
            or raises("")
            or raises("result: bits 8 pairs many mismatches 0\n")
            or raises("result: bits 8 pairs 65536 mismatches 0\nresult: bits 8 pairs 65536 mismatches 0\n")
            or raises("result: bits 8 pairs 65536 mismatches 0\nVCD info: dumpfile opened\n")
            or raises("result: bits 16 pairs 65536 mismatches 0\n")
            or raises("result: bits 8 pairs 0 mismatches 0\n"))


# The pairs figure is the fewer of the two netlists', whichever comes first.
def least_pairs_case():
    for results in ({"netlist_mismatches": (65536, 0), "routed_mismatches": (65535, 0)},
                    {"routed_mismatches": (65535, 0), "netlist_mismatches": (65536, 0)}):
        if check.least_pairs(results) != 65535:
            return f"{results} gave {check.least_pairs(results)}"
    try:
        check.least_pairs({})
    except check.CheckError:
        return ""
    return "no result was read as a pair count"


# The routed netlist is checked as a second netlist, and a damaged one is named apart from the first.
def routed_case(folder):
    done = run_check(NETLIST, folder / "routed", "--routed", str(damaged(folder, "mult8_p0_low")))
    if done.returncode != 0:
        return f"exit status {done.returncode}: {done.stderr.strip()[-300:]}"
    found = figures(done)
    expected = {"pairs": 65536, "netlist_mismatches": 0, "routed_mismatches": 16384}
    return "" if found == expected else f"figures {found}, expected {expected}"


def routed_missing_case(folder):
    return expect_failure(run_check(NETLIST, folder / "routed_absent", "--routed", str(folder / "absent.v")),
                          "routed_mismatches", 1, "no such netlist")


# THE GENERATOR
def small_widths_case(folder):
    for bits in range(2, 8):
        netlist = folder / f"mult{bits}.v"
        generate(folder, "--bits", str(bits), "--out", str(netlist))
        problem = expect(run_check(netlist, folder / f"work{bits}"), 4 ** bits, 0)
        if problem:
            return f"{bits} bits: {problem}"
    return ""


def sixteen_bits_case(folder):
    netlist = folder / "mult16.v"
    generate(folder, "--bits", "16", "--out", str(netlist))
    done = run_check(netlist, folder / "work16", "--samples", "65536", "--seed", str(SEED))
    print(f"  16 bits, seed {SEED}: {done.stdout.strip()!r}")
    return expect(done, 65536, 0)


def kit_case(folder):
    netlist = folder / "mult8_kit.v"
    generate(folder, "--bits", "8", "--kit", "--out", str(netlist))
    if "em12t_" in netlist.read_text():
        return "the kit netlist names an em12t cell"
    return expect(run_check(netlist, folder / "kit", "--kit"), 65536, 0)


# The Wallace variant of the study: the same tree with em12t_fa_1 as every tree adder.
def wallace_case(folder):
    netlist = folder / "mult8_fa.v"
    generate(folder, "--bits", "8", "--tree-adder", "fa", "--out", str(netlist))
    text = netlist.read_text()
    if "em12t_fatg_1" in text:
        return "the Wallace netlist names em12t_fatg_1"
    if not text.startswith("// Generated by em12t-multgen --bits 8 --tree-adder fa; do not edit.\n"):
        return f"first line {text.splitlines()[0]!r}"
    if "module mult8_fa (A, B, P);" not in text:
        return "no module mult8_fa"
    return expect(run_check(netlist, folder / "wallace"), 65536, 0)


def same_bytes_case(folder):
    generate(folder, "--bits", "8", "--out", str(folder / "first.v"))
    generate(folder, "--bits", "8", "--out", str(folder / "second.v"))
    first, second = (folder / "first.v").read_bytes(), (folder / "second.v").read_bytes()
    if first != second:
        return "two runs differ"
    if not first.startswith(b"// Generated by em12t-multgen --bits 8; do not edit.\n"):
        return f"first line {first.splitlines()[0]!r}"
    return ""


def bad_arguments_case(folder):
    out = folder / "bad" / "mult.v"
    for arguments, message in [(["--bits", "1"], "between 2 and 64"), (["--bits", "0"], "between 2 and 64"),
                               (["--bits", "-3"], "between 2 and 64"), (["--bits", "65"], "between 2 and 64"),
                               (["--bits", "8x"], "whole number"), (["--bits", "eight"], "whole number"),
                               (["--bits"], "needs a value"), ([], "--bits is required"),
                               (["--bits", "8", "--width", "3"], "unknown argument"),
                               (["--bits", "8", "--tree-adder", "fatg2"], "unknown tree adder 'fatg2': give fatg or fa"),
                               (["--bits", "8", "--tree-adder"], "needs a value"),
                               (["--bits", "8", "--kit", "--tree-adder", "fa"], "chooses an em12t adder")]:
        done = subprocess.run([MULTGEN, "--out", str(out), *arguments], capture_output=True, text=True)
        if done.returncode != 2 or message not in done.stderr:
            return f"{arguments}: exit {done.returncode}, stderr {done.stderr.strip()!r}"
        if out.exists():
            return f"{arguments}: wrote {out}"
    return ""


def main():
    cases = Cases("Mult8")
    record = cases.record
    with tempfile.TemporaryDirectory(prefix="mult8_") as temporary:
        folder = Path(temporary)
        record("committed_netlist", committed_case, folder)
        record("p0_low", p0_low_case, folder)
        record("ha_swap", ha_swap_case, folder)
        record("missing_netlist", missing_netlist_case, folder)
        record("missing_model", missing_model_case, folder)
        record("missing_cell", missing_cell_case, folder)
        record("silent_iverilog", silent_iverilog_case, folder)
        record("garbled_netlist", garbled_netlist_case, folder)
        record("floating_output", floating_output_case, folder)
        record("covered_cells", covered_case, folder)
        record("uncovered_cell", uncovered_cell_case, folder)
        record("cells_netlist_failures", cells_netlist_failures_case, folder)
        record("results", result_cases)
        record("least_pairs", least_pairs_case)
        record("routed_netlist", routed_case, folder)
        record("routed_missing", routed_missing_case, folder)
        record("small_widths", small_widths_case, folder)
        record("sixteen_bits", sixteen_bits_case, folder)
        record("kit_netlist", kit_case, folder)
        record("wallace_netlist", wallace_case, folder)
        record("same_bytes", same_bytes_case, folder)
        record("bad_arguments", bad_arguments_case, folder)
    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
