import array
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from case_runner import Cases, expect_failure  # noqa: E402
from study_decks import block_subckt, chunk_deck, source_level  # noqa: E402
from study_figures import period_from, summarise, worst  # noqa: E402
from study_hand import within  # noqa: E402
from study_leakage import checked, run_leakage  # noqa: E402
from study_reader import (capacitance_values, judge, node_charge, read_measures, read_products,  # noqa: E402
                          rises_from_vcd, spice_number)
from study_runs import run_ngspice  # noqa: E402
from study_settings import SETTINGS, StudyError, chunk_bounds, load_settings, sequence, variants_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "study.py"
TOY = ROOT / "tests" / "cases" / "study_toy_block.spice"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


VDD = 1.8
RAMP = 0.05e-9


def raises(function, *arguments, says):
    try:
        function(*arguments)
    except StudyError as error:
        return "" if says in str(error) else f"the error {error} does not say {says!r}"
    return f"{function.__name__}{arguments!r:.80} was accepted"


# THE SAMPLE POINT
# Sixteen product bits, all low but bit 0, which rises through VDD/2 at the given time. The product 1 is
# expected at the sample time of 5 ns, after a ramp that starts at 1 ns. A late product settles at the
# first time point after the sample time at which it reads right, 10 ps after the crossing here.
def one_bit_rising(cross):
    times = [0.0, cross - 10e-12, cross + 10e-12, 6e-9]
    times.sort()
    columns = [[0.0] * 4 for _ in range(16)]
    columns[0] = [0.0 if when < cross else VDD for when in times]
    columns[0][1], columns[0][2] = 0.0, VDD
    return times, columns


def sample_point_case():
    start, sample = 1e-9, 5e-9
    before = judge(*one_bit_rising(sample - 0.1e-9), [(start, sample)], [1], VDD, RAMP)[0]
    if before["late"] or abs(before["settle_ns"] - (5 - 0.1 - 1 - 0.025)) > 1e-6:
        return f"0.1 ns before the sample point: {before}"
    after = judge(*one_bit_rising(sample + 0.1e-9), [(start, sample)], [1], VDD, RAMP)[0]
    if not after["late"] or after["sampled"] != 0 or abs(after["settle_ns"] - (5 + 0.1 + 0.01 - 1 - 0.025)) > 1e-6:
        return f"0.1 ns after the sample point: {after}"
    return ""


# The worst settling time of a variant is the greater of two unequal values in either order, whether the
# two come in one chunk or in two.
def chunk(settles):
    return {"q_block": 1e-12, "q_driver": 1e-13, "transitions": len(settles), "simulated_s": 1e-8 * len(settles),
            "seconds": 1.0,
            "pairs": [{"index": index, "a": 1, "b": 1, "sampled": 1, "expected": 1, "late": False, "settle_ns": value}
                      for index, value in enumerate(settles)]}


def worst_case():
    for values in ([2.5, 4.0], [4.0, 2.5]):
        if worst(values) != 4.0:
            return f"worst of {values} is {worst(values)}"
        together = summarise([chunk(values)], 0.0, VDD, 10)["worst_settle_ns"]
        apart = summarise([chunk(values[:1]), chunk(values[1:])], 0.0, VDD, 10)["worst_settle_ns"]
        if together != 4.0 or apart != 4.0:
            return f"{values}: {together} in one chunk, {apart} in two"
    return raises(worst, [], says="no settling time")


# A variant's figures from two chunks of 2 and 3 transitions (1 and 2 pC from the block, 0.1 pC each from
# the drivers, 20 and 30 ns simulated) and 1 uW of leakage: (3 pC x 1.8 V - 1 uW x 50 ns) / 5 = 1070 fJ,
# 1.07 uW/MHz, and the drivers 0.2 pC x 1.8 V / 5 = 72 fJ.
def summarise_case():
    first, second = chunk([1.0, 2.0]), chunk([1.5, 0.5, 3.0])
    second["q_block"], second["simulated_s"] = 2e-12, 30e-9
    first["simulated_s"] = 20e-9
    figures_found = summarise([first, second], 1e-6, VDD, 10)
    for name, want in (("dynamic_fj", 1070.0), ("uw_per_mhz", 1.07), ("driver_fj", 72.0), ("leakage_nw", 1000.0),
                       ("transitions", 5), ("mean_settle_ns", 1.6), ("worst_settle_ns", 3.0)):
        if abs(figures_found[name] - want) > 1e-6 * abs(want):
            return f"{name} {figures_found[name]}, expected {want}"
    return ""


# The period is the longest settling time times the margin, rounded up to whole ns: 4.0 ns gives 6 ns,
# 4.001 ns gives 7 ns, and the greater of two probes counts in either order.
def period_case():
    for settles, margin, want in (([4.0], 1.5, 6.0), ([4.001], 1.5, 7.0), ([3.2], 1.5, 5.0),
                                  ([3.0, 4.2], 1.5, 7.0), ([4.2, 3.0], 1.5, 7.0)):
        got = period_from(settles, margin)
        if got != want:
            return f"{settles} times {margin} gave {got} ns, not {want}"
    return ""


# THE CHUNKS
def bounds_case():
    for pairs, chunks, want in ((100, 4, [(1, 25), (26, 50), (51, 75), (76, 100)]), (10, 3, [(1, 3), (4, 6), (7, 10)]),
                                (5, 1, [(1, 5)]), (3, 3, [(1, 1), (2, 2), (3, 3)])):
        if chunk_bounds(pairs, chunks) != want:
            return f"{pairs} pairs in {chunks} chunks: {chunk_bounds(pairs, chunks)}"
    return (raises(chunk_bounds, 10, 0, says="chunks must be a whole number of at least 1, not 0")
            or raises(chunk_bounds, 3, 4, says="4 chunks are more than the 3 pairs")
            or raises(chunk_bounds, 10, 2.5, says="chunks must be a whole number"))


# Every chunk's deck starts from the previous pair's operating point: the first PWL value of each source is
# that pair's level, and the chunk holds one ramp per pair.
def deck_start_case():
    settings = load_settings()
    pairs = sequence(7, 4)
    deck = chunk_deck("test", settings, TOY, 8, pairs[2:], 3.0)
    source = next(line for line in deck.splitlines() if line.startswith("Vsa0 "))
    first = source_level(pairs[2][0] & 0xFF, 0, VDD)
    if not source.startswith(f"Vsa0 sa0 0 PWL(0 {first:g} "):
        return f"the chunk starts from {source[:40]!r}, not pair 2's level {first:g}"
    if source.count("n ") != 4:
        return f"{source.count('n ')} ramp points for 2 transitions, not 4"
    return ""


# One sequence of 6 pairs of the toy block, in 1 chunk and in 3: the same transitions, and energies within 1%.
def chunks_agree_case(folder):
    found = {}
    for chunks in (1, 3):
        done = run_short(folder / f"chunks{chunks}", "--netlist", TOY, "--pairs", "6", "--chunks", str(chunks),
                         "--period", "2", "--jobs", "3")
        if done.returncode != 0:
            return f"{chunks} chunks: exit {done.returncode}: {done.stderr.strip()[-300:]}"
        found[chunks] = figures(done)
    one, three = found[1], found[3]
    print(f"  toy block, 6 pairs: 1 chunk {one['energy_fj']} fJ, 3 chunks {three['energy_fj']} fJ")
    if one["pairs"] != 6 or three["pairs"] != 6:
        return f"transitions {one['pairs']} and {three['pairs']}, not 6"
    if abs(one["energy_fj"] - three["energy_fj"]) > 0.01 * one["energy_fj"]:
        return f"energies {one['energy_fj']} and {three['energy_fj']} fJ differ by more than 1%"
    return ""


# The settings: a chunk count of 0, a missing key, garbled TOML and no variant each fail.
def settings_case(folder):
    text = SETTINGS.read_text()
    if load_settings()["sequence"]["chunks"] < 1:
        return "the committed settings have no chunk"
    return (raises(load_settings, table(folder, "zero.toml", text.replace("\nchunks = ", "\nchunks = 0 #", 1)),
                   says="chunks must be a whole number of at least 1, not 0")
            or raises(load_settings, table(folder, "no_seed.toml", text.replace("\nseed = ", "\nsown = ", 1)),
                      says="[sequence] has no seed")
            or raises(load_settings, table(folder, "garbled.toml", text.replace("[bench]", "[bench")),
                      says="garbled.toml")
            or raises(load_settings, folder / "absent.toml", says="no such settings file")
            or raises(load_settings, table(folder, "no_low_gmin.toml", text.replace("\nlow_gmin = ", "\nlow_gmon = ", 1)),
                      says="[leakage] has no low_gmin")
            or raises(load_settings, table(folder, "zero_reltol.toml", text.replace("\ntolerances = { reltol = ",
                                                                                      "\ntolerances = { reltol = 0, x = ", 1)),
                      says="tolerances reltol must be a positive number, not 0")
            or raises(load_settings, table(folder, "no_abstol.toml", text.replace(", abstol = 1e-15 }\n\n", " }\n\n", 1)),
                      says="[leakage] low_gmin_tolerances has no abstol")
            or raises(variants_of, {}, says="no [[variant]]")
            or raises(variants_of, {"variant": [{"name": "tg_mult"}]}, says="tg_mult has no top"))


# SECOND MEASUREMENTS
# The leakage deck against a transient of the toy block in the study's chunk deck, run with the gear
# method (the trapezoidal method leaves the supply current ringing from step to step): the block's mean
# current over the last quarter of a 6 ns period, long after the last pair settled, must match the DC
# operating point of that pair within a factor of 1.5, so a factor of 2, the wrong supply or a swapped sign
# fails.
def leakage_second_case(folder):
    settings = load_settings()
    pairs = sequence(settings["sequence"]["seed"], 2)
    period = 6.0
    block = folder / "block.spice"
    block.write_text(block_subckt(TOY, 8)[0])
    deck = chunk_deck("leakage", settings, block.resolve(), 8, pairs, period)
    stop = settings["bench"]["lead_ns"] + 2 * period
    deck = deck.replace(".options klu\n", ".options klu method=gear\n")
    deck = deck.replace("\nrun\n", f"\nrun\nmeas tran i_end avg i(vblk) from={stop - period / 4}n to={stop}n\n")
    output, _ = run_ngspice(deck, folder / "run")
    end = -read_measures(output, ["i_end"])["i_end"] * 1e9
    power = run_leakage([("toy", block.resolve())], settings, folder, 2, states=[pairs[-1]])["toy"]["default_gmin_w"]
    held = power / VDD * 1e9
    print(f"  toy block, pair {pairs[-1]}: {end:.4f} nA at the end of the run, {held:.4f} nA at its operating point")
    if not held > 0 or not within(end / held):
        return f"end current {end:.4f} nA against {held:.4f} nA at the operating point"
    return ""


# The reader's settling time against ngspice's own measure of the last VDD/2 crossing of each product bit
# in the same deck, for each pair of a toy run: within 1 ps.
def settling_second_case(folder):
    settings = load_settings()
    pairs = sequence(11, 3)
    bench = settings["bench"]
    lead, period = bench["lead_ns"], 2.0
    block = folder / "block.spice"
    block.write_text(block_subckt(TOY, 8)[0])
    deck = chunk_deck("settling", settings, block.resolve(), 8, pairs, period)
    measures = []
    for index in range(1, len(pairs)):
        start, sample = lead + (index - 1) * period, lead + index * period
        for bit in range(16):
            measures.append(f"meas tran t{index}_{bit} when v(p{bit})=0.9 cross=last from={start}n to={sample}n")
    deck = deck.replace("\nrun\n", "\nrun\n" + "\n".join(measures) + "\n")
    output, _ = run_ngspice(deck, folder / "run")
    crossed = {}
    for index, bit, value in re.findall(r"(?m)^t(\d+)_(\d+)\s*=\s*(\S+)", output):
        crossed.setdefault(int(index), []).append(float(value))
    times, columns = read_products(folder / "run" / "products.txt", 8)
    windows = [((lead + (index - 1) * period) * 1e-9, (lead + index * period) * 1e-9) for index in range(1, len(pairs))]
    # The toy block's P is B and A side by side.
    expected = [(a & 0xFF) | (b & 0xFF) << 8 for a, b in pairs[1:]]
    judged = judge(times, columns, windows, expected, VDD, RAMP)
    for index, pair in enumerate(judged, start=1):
        if index not in crossed:
            return f"ngspice found no crossing in pair {index}"
        want = (max(crossed[index]) - (lead + (index - 1) * period) * 1e-9 - RAMP / 2) * 1e9
        if pair["late"] or abs(pair["settle_ns"] - want) > 1e-3:
            return f"pair {index}: the reader gives {pair}, ngspice {want:.4f} ns"
    print(f"  toy block, 3 pairs: settling {[round(pair['settle_ns'] or 0, 4) for pair in judged]} ns")
    return ""


# THE LEAKAGE SOLVES
# Two solves of a state just over 1% apart (of the smaller) fail and just under pass, in either order; a
# solve missing for one state and a current that is not positive fail, each naming the state.
def solve_check_case():
    states = [(92, -33), (5, 7)]
    low = {0: 100e-9, 1: 20e-9}
    for high, passes in ((101.01e-9, False), (100.99e-9, True)):
        other = {0: high, 1: 20e-9}
        for first, check in ((low, other), (other, low)):
            try:
                currents, gap = checked(first, check, states)
            except StudyError as error:
                if passes or "state 0 (92, -33): the two solves give" not in str(error):
                    return f"{first[0]} against {check[0]} A: {error}"
                continue
            if not passes:
                return f"{first[0]} against {check[0]} A passed with a gap of {gap:.4%}"
            if currents != [first[0], 20e-9]:
                return f"the currents {currents} are not the first solve's"
    return (raises(checked, {0: 1e-9}, {0: 1e-9, 1: 1e-9}, states, says="state 1 (5, 7): no first solve")
            or raises(checked, {0: 1e-9, 1: 1e-9}, {1: 1e-9}, states, says="state 0 (92, -33): no check solve")
            or raises(checked, {0: 1e-9, 1: -1e-9}, {0: 1e-9, 1: -1e-9}, states, says="state 1 (5, 7): supply currents")
            or raises(checked, {0: 0.0, 1: 1e-9}, {0: 0.0, 1: 1e-9}, states, says="not both positive"))


# The toy block's leakage at gmin 1e-15 against the default 1e-12 S. Each of its 32 inverters has exactly
# one junction with VDD across it whatever its input (the nfet's drain when the output is high, the pfet's
# when it is low), and gmin conducts VDD times gmin through it from VPWR, so the difference is
# 32 x (1e-12 - 1e-15) x VDD squared, 0.104 nW, within a factor of 1.5.
def gmin_share_case(folder):
    settings = load_settings()
    block = folder / "block.spice"
    block.write_text(block_subckt(TOY, 8)[0])
    states = sequence(settings["leakage"]["seed"], 1)
    leak = run_leakage([("toy", block.resolve())], settings, folder, 2, states=states)["toy"]
    leakage = settings["leakage"]
    hand = 32 * (leakage["gmin"] - leakage["low_gmin"]) * VDD ** 2
    share = leak["gmin_share_w"]
    print(f"  toy block: {leak['default_gmin_w'] * 1e9:.4f} nW, {leak['low_gmin_w'] * 1e9:.4f} nW at low gmin, "
          f"share {share * 1e12:.2f} pW against {hand * 1e12:.2f} pW from the junction count")
    for entry in leak["states"]:
        if not entry["low_gmin_nw"] < entry["default_gmin_nw"]:
            return f"state {entry}: no lower at low gmin"
    if not within(share / hand):
        return f"gmin share {share * 1e12:.2f} pW against {hand * 1e12:.2f} pW from the junction count"
    return ""


# The leakage command fails, naming the state and leaving no leakage.json, where the check solve (Sparse
# 1.3) of state 1 reads 2% off the first, where no solve prints state 1, and where state 1's op failed.
def leakage_failures_case(folder):
    text = SETTINGS.read_text().replace("\nstates = 16 ", "\nstates = 2 ", 1)
    two = table(folder, "two_states.toml", text)
    states = sequence(load_settings(two)["leakage"]["seed"], 1)
    apart = fake_ngspice(folder, "apart", 'value=1e-9\ngrep -q "^.options sparse" deck.sp && value=1.02e-9\n'
                         'echo "leak0 = 1e-9"\necho "leak1 = $value"\necho "study: deck finished"\n')
    missing = fake_ngspice(folder, "missing", 'echo "leak0 = 1e-9"\necho "study: deck finished"\n')
    failed = fake_ngspice(folder, "failed", 'echo "leak0 = 1e-9"\necho "leak1 = "\necho "study: deck finished"\n')
    for name, env, message in (("apart", apart, f"study_toy_block, default gmin: state 1 {states[1]}: the two solves give"),
                               ("missing", missing, f"state 1 {states[1]}: no first solve"),
                               ("failed", failed, f"state 1 {states[1]}: no operating point")):
        work = folder / f"{name}_work"
        work.mkdir()
        (work / "leakage.json").write_text("{}\n")
        done = subprocess.run([PYTHON, str(SCRIPT), "leakage", "--work", str(work), "--netlist", str(TOY),
                               "--settings", str(two)], cwd=ROOT, capture_output=True, text=True, env=env)
        problem = expect_failure(done, "leakage", 1, message)
        if problem:
            return f"{name}: {problem}"
        if (work / "leakage.json").exists():
            return f"{name}: leakage.json was left"
    return ""


# THE READERS
OUTPUT = "q_block = -1.0e-12\nq_driver = -2.0e-13\nstudy: deck finished\n"


def measures_case():
    if read_measures(OUTPUT, ["q_block", "q_driver"]) != {"q_block": -1e-12, "q_driver": -2e-13}:
        return "the two measures were misread"
    return (raises(read_measures, "q_block = -1.0e-12\nstudy: deck finished\n", ["q_block", "q_driver"],
                   says="ngspice gave no q_driver")
            or raises(read_measures, OUTPUT.replace("-2.0e-13", "failed"), ["q_block", "q_driver"],
                      says="q_driver = 'failed', not a number")
            or raises(read_measures, OUTPUT.replace("study: deck finished\n", ""), ["q_block"],
                      says="did not finish")
            or raises(read_measures, OUTPUT + OUTPUT, ["q_block"], says="q_block twice")
            or raises(read_measures, "Error: unknown subckt: xd a0\n" + OUTPUT, ["q_block"],
                      says="unknown subckt"))


def table(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def products_case(folder):
    header = "time " + " ".join(f"v(p{bit})" for bit in range(16)) + "\n"
    row = " ".join(["0"] * 17) + "\n"
    good = table(folder, "good.txt", header + row + row.replace("0", "1", 1))
    times, columns = read_products(good, 8)
    if times != [0.0, 1.0] or len(columns) != 16:
        return f"read {times} and {len(columns)} columns"
    return (raises(read_products, folder / "absent.txt", 8, says="no such output")
            or raises(read_products, table(folder, "garbled.txt", header + row.replace("0", "x", 3)), 8,
                      says="not a number")
            or raises(read_products, table(folder, "short_row.txt", header + "0 0 0\n" + row), 8, says="3 columns")
            or raises(read_products, table(folder, "header.txt", "time v(p0)\n" + row + row), 8,
                      says="the header is not")
            or raises(read_products, table(folder, "one.txt", header + row), 8, says="fewer than two"))


def numbers_case():
    for text, want in (("0.19498p", 0.19498e-12), ("1.2f", 1.2e-15), ("3meg", 3e6), ("2e-15", 2e-15), ("4", 4.0)):
        if abs(spice_number(text) - want) > 1e-9 * abs(want):
            return f"{text} read as {spice_number(text)}"
    return raises(spice_number, "1.2.3f", says="not a SPICE number")


# A VCD whose variable codes include '#', as Icarus writes them: the settled value of each window is read
# and the rises between windows counted.
VCD = """$timescale 1ps $end
$scope module dut $end
$var wire 1 # n1 $end
$var wire 2 ! P [1:0] $end
$upscope $end
$enddefinitions $end
#0
0#
b00 !
#50
1#
b10 !
#100
b11 !
0#
#150
1#
#200
b01 !
#250
"""


def vcd_case(folder):
    rises = rises_from_vcd(table(folder, "good.vcd", VCD), 5, 50)
    want = {"n1": 2, "P[0]": 1, "P[1]": 1}
    if rises != want:
        return f"rises {rises}, expected {want}"
    return (raises(rises_from_vcd, table(folder, "few.vcd", VCD), 7, 50, says="the run ends at 250, before the 7 windows of 50 end")
            or raises(rises_from_vcd, table(folder, "garbled.vcd", VCD.replace("1#\n", "2#\n", 1)), 5, 50,
                      says="unexpected token")
            or raises(rises_from_vcd, table(folder, "novar.vcd", "$enddefinitions $end\n#0\n"), 1, 50,
                      says="no variable"))


# A raw file with one node of 10 fF that rises 0 to 1.8 V, falls and rises again between 1 and 4 ns: VDD
# times 10 fF times 3.6 V is 64.8 fJ. A node of the table that the raw file lacks fails.
def raw_file(folder, name, values, names=("time", "v(xblock.n1)", "v(p0)")):
    points = len(values)
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    data = array.array("d", [value for row in values for value in row])
    path = folder / name
    path.write_bytes(header.encode() + data.tobytes())
    return path


def node_charge_case(folder):
    rows = [(0.0, 0.0, 0.0), (1e-9, 0.0, 0.0), (2e-9, 1.8, 0.0), (3e-9, 0.0, 0.0), (4e-9, 1.8, 0.0), (5e-9, 0.0, 0.0)]
    path = raw_file(folder, "good.raw", rows)
    got = node_charge(path, {"n1": 10.0, "P[0]": 3.0, "A[0]": 50.0, "VPWR": 99.0}, VDD, 1e-9, 4e-9) * 1e15
    if abs(got - 64.8) > 1e-6:
        return f"node charge {got} fJ, expected 64.8"
    one_point = raises(node_charge, path, {"n1": 10.0}, VDD, 1.5e-9, 2.5e-9, says="fewer than two points")
    if one_point:
        return f"a window with one time point: {one_point}"
    broken = path.read_bytes()[:-8]
    (folder / "cut.raw").write_bytes(broken)
    return (raises(node_charge, path, {"n2": 1.0}, VDD, 1e-9, 4e-9, says="no voltage of node n2")
            or raises(node_charge, folder / "cut.raw", {"n1": 1.0}, VDD, 1e-9, 4e-9, says="bytes of values")
            or raises(node_charge, folder / "absent.raw", {"n1": 1.0}, VDD, 1e-9, 4e-9, says="no such raw"))


# Device capacitances printed at two operating points: each node gets the mean of the two, summed over
# its devices; a vector missing from one section or garbled fails.
def capacitance_case():
    asks = [("n1", "@m.xblock.x0.mn[cgg]"), ("n1", "@m.xblock.x1.mp[cgg]"), ("n2", "@m.xblock.x0.mn[capbd]")]
    printed = ("capacitance c0\n@m.xblock.x0.mn[cgg] = 1e-15\n@m.xblock.x1.mp[cgg] = 2e-15\n"
               "@m.xblock.x0.mn[capbd] = 4e-16\ncapacitance c1\n@m.xblock.x0.mn[cgg] = 3e-15\n"
               "@m.xblock.x1.mp[cgg] = 2e-15\n@m.xblock.x0.mn[capbd] = 6e-16\n")
    got = capacitance_values(printed, asks, ("c0", "c1"))
    if abs(got["n1"] - 4.0) > 1e-9 or abs(got["n2"] - 0.5) > 1e-9:
        return f"read {got}, expected n1 4.0 fF and n2 0.5 fF"
    return (raises(capacitance_values, printed.replace("@m.xblock.x1.mp[cgg] = 2e-15\n@m.xblock.x0.mn[capbd] = 6",
                                                            "@m.xblock.x0.mn[capbd] = 6"), asks, ("c0", "c1"),
                   says="no @m.xblock.x1.mp[cgg] at operating point c1")
            or raises(capacitance_values, printed.replace("= 3e-15", "= nan?"), asks, ("c0", "c1"),
                      says="not a number")
            or raises(capacitance_values, printed, asks, ("c0", "c2"), says="no capacitance section c2"))


# The node charge check's bound, just inside and just past a factor of 1.5 either way.
def bound_case():
    for ratio, want in ((1.5, True), (1.501, False), (1 / 1.5, True), (1 / 1.501, False), (2.0, False), (0.5, False)):
        if within(ratio) != want:
            return f"ratio {ratio} read as {'inside' if not want else 'outside'}"
    return ""


# THE BLOCK'S NETLIST
def block_case(folder):
    text, devices = block_subckt(TOY, 8)
    if devices != 64 or ".subckt block A[0]" not in text or "P[15] VPWR VGND" not in text:
        return f"{devices} devices; {text[:200]!r}"
    # Magic's capacitors in reverse order, renamed and with their nodes swapped give the same subcircuit.
    lines = TOY.read_text().splitlines()
    capacitors = [line.split() for line in reversed(lines) if line.startswith("C")]
    shuffled = [line for line in lines if not line.startswith("C")] + [
        f"Cx{number} {words[2]} {words[1]} {words[3]}" for number, words in enumerate(capacitors)]
    again = block_subckt(table(folder, "shuffled.spice", "\n".join(shuffled) + "\n"), 8)[0]
    if again.splitlines()[1:] != text.splitlines()[1:]:
        return "the same capacitors in another order, with other names and nodes swapped, gave another subcircuit"
    missing = table(folder, "no_p15.spice", TOY.read_text().replace("P[15]", "Q15"))
    loose = table(folder, "vsubs.spice", TOY.read_text() + "C99 P[1] VSUBS 1f\n")
    subckt = table(folder, "subckt.spice", ".subckt x\n" + TOY.read_text())
    return (raises(block_subckt, missing, 8, says="no node P[15]")
            or raises(block_subckt, loose, 8, says="VSUBS")
            or raises(block_subckt, subckt, 8, says="no .subckt line")
            or raises(block_subckt, table(folder, "no_value.spice", TOY.read_text() + "C99 P[1] VGND\n"), 8,
                      says="capacitor C99 has no value")
            or raises(block_subckt, folder / "absent.spice", 8, says="no such extracted netlist"))


# FAILED RUNS
# Each must exit 1 with a clear message and leave no short.json, a stale one included.
def run_short(work, *arguments, settings=None, env=None):
    command = [PYTHON, str(SCRIPT), "short", "--work", str(work), *map(str, arguments)]
    if settings is not None:
        command += ["--settings", str(settings)]
    Path(work).mkdir(parents=True, exist_ok=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures(done):
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def failed_short(folder, name, message, *arguments, settings=None, env=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "short.json").write_text("{}\n")
    done = run_short(work, *arguments, settings=settings, env=env)
    problem = expect_failure(done, "pairs", 1, message)
    if problem:
        return f"{name}: {problem}"
    return f"{name}: short.json was left" if (work / "short.json").exists() else ""


TOY_RUN = ("--netlist", TOY, "--pairs", "2", "--chunks", "1", "--period", "2")


def fake_ngspice(folder, name, script):
    tools = folder / name
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n# A stand-in for ngspice in tests/test_study.py.\n" + script)
    fake.chmod(0o755)
    return dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")


# A stand-in for ngspice that answers the short run's chunk deck of the toy block in full, but writes
# node voltages with one time point inside the chunk's window: the node charge check must fail with its
# error, not give 0 J, and leave no short.json.
ONE_POINT_NGSPICE = """
import array
import re
from pathlib import Path

deck = Path("deck.sp").read_text()
block = re.search(r"(?m)^[.]include (\\S*block[.]spice)$", deck)[1]
inside = set()
for line in Path(block).read_text().splitlines():
    words = line.split()
    if words and words[0].startswith("X"):
        inside.update(node for node in words[1:5] if not re.fullmatch(r"[ABP]\\[\\d+\\]|VPWR|VGND", node))
names = (["time"] + [f"v({operand}{bit})" for operand in "ab" for bit in range(8)]
         + [f"v(p{bit})" for bit in range(16)] + [f"v(xblock.{node.lower()})" for node in sorted(inside)])
stop = float(re.search(r"(?m)^[.]tran \\S+ (\\S+)n", deck)[1]) * 1e-9
rows = [[0.0] * len(names), [stop / 2] + [0.9] * (len(names) - 1), [2 * stop] + [1.8] * (len(names) - 1)]
header = (f"Title: stand-in\\nFlags: real\\nNo. Variables: {len(names)}\\nNo. Points: {len(rows)}\\nVariables:\\n"
          + "".join(f"\\t{index}\\t{name}\\tvoltage\\n" for index, name in enumerate(names)) + "Binary:\\n")
Path("nodes.raw").write_bytes(header.encode() + array.array("d", [value for row in rows for value in row]).tobytes())
columns = " ".join(f"v(p{bit})" for bit in range(16))
Path("products.txt").write_text(f"time {columns}\\n" + f"0 {' 0' * 16}\\n" + f"{stop} {' 0' * 16}\\n")
print("capacitance c0")
for vector in re.findall(r"(?m)^print (@\\S+)$", deck):
    print(f"{vector} = 1e-15")
print("q_block = -1e-12")
print("q_driver = -1e-13")
print("study: deck finished")
"""


def one_point_window_case(folder):
    tools = folder / "one_point"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\n# A stand-in for ngspice in tests/test_study.py.\n" + ONE_POINT_NGSPICE)
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
    return failed_short(folder, "one_point_window", "fewer than two points between", *TOY_RUN[:-4], "--pairs", "1",
                        "--chunks", "1", "--period", "2", "--nodes", env=env)


def failures_case(folder):
    settings = tomllib.loads(SETTINGS.read_text())
    unknown = (SETTINGS.read_text()
               .replace(f'driver = "{settings["bench"]["driver"]}"', 'driver = "nokit_inv_1"'))
    unknown_path = table(folder, "unknown_cell.toml", unknown)
    header = "time " + " ".join(f"v(p{bit})" for bit in range(16))
    silent = fake_ngspice(folder, "silent", "exit 0\n")
    no_measure = fake_ngspice(folder, "no_measure", 'echo "q_block = -1e-12"\necho "study: deck finished"\n')
    garbled = fake_ngspice(folder, "garbled", f'echo "{header}" > products.txt\necho "0 x" >> products.txt\n'
                           'echo "q_block = -1e-12"\necho "q_driver = -1e-13"\necho "study: deck finished"\n')
    return (failed_short(folder, "chunks_zero", "chunks must be a whole number of at least 1, not 0",
                         *TOY_RUN[:-4], "--chunks", "0", "--period", "2")
            or failed_short(folder, "unknown_cell", "unknown subckt: xda0 sa0 0 0 vdrv vdrv a0 nokit_inv_1", *TOY_RUN, settings=unknown_path)
            or failed_short(folder, "silent_ngspice", "did not finish", *TOY_RUN, env=silent)
            or failed_short(folder, "missing_measure", "ngspice gave no q_driver", *TOY_RUN, env=no_measure)
            or failed_short(folder, "garbled_output", "products.txt:2: 2 columns, not 17", *TOY_RUN, env=garbled)
            or failed_short(folder, "missing_netlist", "no such extracted netlist", "--netlist", folder / "absent.spice",
                            *TOY_RUN[2:]))


def main():
    cases = Cases("Study")
    record = cases.record
    with tempfile.TemporaryDirectory(prefix="study_") as temporary:
        folder = Path(temporary)
        for name in ("settings", "products", "vcd", "raw", "block", "failures", "chunks", "second", "settling",
                     "leakage", "gmin"):
            (folder / name).mkdir()
        record("sample_point", sample_point_case)
        record("worst_settling", worst_case)
        record("summarise", summarise_case)
        record("period", period_case)
        record("chunk_bounds", bounds_case)
        record("deck_start", deck_start_case)
        record("settings", settings_case, folder / "settings")
        record("measures", measures_case)
        record("products", products_case, folder / "products")
        record("spice_numbers", numbers_case)
        record("vcd", vcd_case, folder / "vcd")
        record("node_charge", node_charge_case, folder / "raw")
        record("capacitance", capacitance_case)
        record("bound", bound_case)
        record("block_netlist", block_case, folder / "block")
        record("failures", failures_case, folder / "failures")
        record("one_point_window", one_point_window_case, folder / "failures")
        record("solve_check", solve_check_case)
        record("leakage_failures", leakage_failures_case, folder / "leakage")
        record("chunks_agree", chunks_agree_case, folder / "chunks")
        record("leakage_second", leakage_second_case, folder / "second")
        record("settling_second", settling_second_case, folder / "settling")
        record("gmin_share", gmin_share_case, folder / "gmin")
    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
