import argparse
import array
import bisect
import json
import math
import os
import random
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "benches" / "study.toml"
DONE_MARK = "study: deck finished"
MEASURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")
DEVICE_MODEL = re.compile(r"sky130_fd_pr__\w+")


class StudyError(Exception):
    pass


# The block on its own VPWR, a kit inverter driving each operand bit and a kit inverter input loading each
# product bit, the drivers and loads on supplies of their own. One fixed-seed sequence of signed pairs is
# cut into a fixed number of chunks; each chunk is one single-threaded ngspice run in a folder of its own
# and starts from the operating point of the previous chunk's last pair, so every pair is one simulated
# transition. probe sets the period from a first short run of every variant, run simulates every variant
# at that period, and short runs a few pairs of one extracted block.


# SETTINGS
def load_settings(path=SETTINGS):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such settings file")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    for table, keys in {"sequence": ["seed", "pairs", "chunks", "probe_pairs", "probe_period_ns", "margin"],
                        "bench": ["ramp_ns", "lead_ns", "step_ns", "max_step_ns", "driver", "load", "models",
                                  "kit_cells"],
                        "leakage": ["seed", "states"], "corner": ["name", "process", "vdd", "temp"]}.items():
        for key in keys:
            if key not in settings.get(table, {}):
                raise StudyError(f"{path}: [{table}] has no {key}")
    for key in ("pairs", "chunks", "probe_pairs"):
        whole_count(settings["sequence"][key], key)
    whole_count(settings["leakage"]["states"], "states")
    return settings


def variants_of(settings):
    variants = settings.get("variant")
    if not variants:
        raise StudyError("the settings name no [[variant]]")
    for variant in variants:
        for key in ("name", "top", "extracted", "routed", "def", "lef"):
            if key not in variant:
                raise StudyError(f"variant {variant.get('name', '?')} has no {key}")
    return variants


def whole_count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise StudyError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def kit_path(text):
    root = os.environ.get("PDK_ROOT")
    if "$PDK_ROOT" in text and not root:
        raise StudyError("PDK_ROOT is not set, so the kit's models and cells cannot be found")
    path = Path(text.replace("$PDK_ROOT", root or ""))
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    return path


# THE SEQUENCE
def sequence(seed, pairs, bits=8):
    """pairs + 1 signed operand pairs; the first is the state the sequence starts from."""
    draw = random.Random(seed)
    low, high = -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    return [(draw.randint(low, high), draw.randint(low, high)) for _ in range(pairs + 1)]


def chunk_bounds(pairs, chunks):
    """The transitions (1-based, inclusive) of each chunk, as even as the count allows."""
    whole_count(pairs, "pairs")
    whole_count(chunks, "chunks")
    if chunks > pairs:
        raise StudyError(f"{chunks} chunks are more than the {pairs} pairs")
    return [(index * pairs // chunks + 1, (index + 1) * pairs // chunks) for index in range(chunks)]


def product_bits(a, b, bits):
    return (a * b) & ((1 << (2 * bits)) - 1)


# THE BLOCK
def block_subckt(extracted, bits, name="block"):
    """The flat netlist Magic wrote, wrapped as a subcircuit whose ports are the operands, the product and
    the block's supplies. Every port must be a node of the netlist."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise StudyError(f"{extracted}: no such extracted netlist")
    lines = extracted.read_text(errors="replace").splitlines()
    nodes = set()
    devices = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].upper()
        if head == "X":
            models = [word for word in words[1:] if DEVICE_MODEL.fullmatch(word)]
            if len(models) != 1:
                raise StudyError(f"{extracted}: device line {words[0]} names {len(models)} kit devices")
            nodes.update(words[1:words.index(models[0])])
            devices += 1
        elif head == "C":
            nodes.update(words[1:3])
        elif words[0].startswith("."):
            raise StudyError(f"{extracted}: a flat netlist holds no {words[0]} line")
        else:
            raise StudyError(f"{extracted}: unexpected line {line.strip()[:60]!r}")
    if devices == 0:
        raise StudyError(f"{extracted}: no device")
    ports = ports_of(bits)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise StudyError(f"{extracted}: no node {', '.join(missing[:4])}")
    loose = sorted(node for node in nodes if node in ("VSUBS", "VPB", "VNB"))
    if loose:
        raise StudyError(f"{extracted}: the supply node {loose[0]} is not VPWR or VGND")
    body = "\n".join(line for line in lines if line.strip() and not line.startswith("*"))
    return (f"* {extracted.name} as a subcircuit, written by scripts/study.py\n"
            f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"), devices


def ports_of(bits):
    return ([f"A[{bit}]" for bit in range(bits)] + [f"B[{bit}]" for bit in range(bits)]
            + [f"P[{bit}]" for bit in range(2 * bits)] + ["VPWR", "VGND"])


# THE DECKS
def head(title, settings, block_file, bits):
    bench, corner = settings["bench"], settings["corner"]
    vdd = corner["vdd"]
    lines = [f"* {title}; written by scripts/study.py",
             f".lib {kit_path(bench['models'])} {corner['process']}",
             f".include {kit_path(bench['kit_cells'])}",
             f".include {block_file}",
             f".temp {corner['temp']}",
             # KLU factors the block's matrix about ten times faster than Sparse 1.3, with the same charges.
             ".options klu",
             f"Vblk vblk 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Vload vload 0 {vdd}"]
    nodes = ([f"a{bit}" for bit in range(bits)] + [f"b{bit}" for bit in range(bits)]
             + [f"p{bit}" for bit in range(2 * bits)])
    lines.append(f"Xblock {' '.join(nodes)} vblk 0 block")
    # Kit cells' pins: A VGND VNB VPB VPWR Y.
    for operand in "ab":
        for bit in range(bits):
            lines.append(f"Xd{operand}{bit} s{operand}{bit} 0 0 vdrv vdrv {operand}{bit} {bench['driver']}")
    for bit in range(2 * bits):
        lines.append(f"Xl{bit} p{bit} 0 0 vload vload l{bit} {bench['load']}")
    return lines


def source_level(value, bit, vdd):
    """The driver inverts, so its source is high for a 0 bit."""
    return 0.0 if (value >> bit) & 1 else vdd


def held_sources(state, bits, vdd, alter=False):
    """Each operand bit's source at a DC level for one pair, as source lines or as control-section alters."""
    lines = []
    for number, operand in enumerate("ab"):
        for bit in range(bits):
            level = source_level(state[number] & ((1 << bits) - 1), bit, vdd)
            lines.append(f"alter vs{operand}{bit} dc = {level:g}" if alter
                         else f"Vs{operand}{bit} s{operand}{bit} 0 {level:g}")
    return lines


def chunk_deck(title, settings, block_file, bits, pairs, period, asks=None):
    """pairs[0] holds the operating point the chunk starts from; each later pair is one transition. With
    asks, the deck also prints those device capacitances at the starting point and writes every node's
    voltage to nodes.raw, for the node charge check."""
    bench, vdd = settings["bench"], settings["corner"]["vdd"]
    lead, ramp = bench["lead_ns"], bench["ramp_ns"]
    stop = lead + (len(pairs) - 1) * period
    lines = head(title, settings, block_file, bits)
    for number, operand in enumerate("ab"):
        for bit in range(bits):
            levels = [source_level(pair[number] & ((1 << bits) - 1), bit, vdd) for pair in pairs]
            points = [f"0 {levels[0]:g}"]
            for index in range(1, len(pairs)):
                start = lead + (index - 1) * period
                points.append(f"{start:.4f}n {levels[index - 1]:g} {start + ramp:.4f}n {levels[index]:g}")
            lines.append(f"Vs{operand}{bit} s{operand}{bit} 0 PWL({' '.join(points)})")
    products = " ".join(f"v(p{bit})" for bit in range(2 * bits))
    lines += [f".tran {bench['step_ns']}n {stop:.4f}n 0 {bench['max_step_ns']}n", ".control"]
    if asks is not None:
        lines += ["op"] + capacitance_lines(asks, "c0")
    lines += ["run",
              f"meas tran q_block integ i(vblk) from={lead}n to={stop:.4f}n",
              f"meas tran q_driver integ i(vdrv) from={lead}n to={stop:.4f}n",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata products.txt {products}"]
    if asks is not None:
        lines += ["set filetype=binary", "write nodes.raw"]
    lines += [f"echo \"{DONE_MARK}\"", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(title, settings, block_file, bits, states):
    """Each state held at a DC operating point; the block's supply current of each is printed."""
    vdd = settings["corner"]["vdd"]
    lines = head(title, settings, block_file, bits) + held_sources(states[0], bits, vdd) + [".control"]
    for index, state in enumerate(states):
        lines += held_sources(state, bits, vdd, alter=True)
        lines += ["op", f"let leak{index} = -i(vblk)", f"echo \"leak{index} = $&leak{index}\""]
    lines += [f"echo \"{DONE_MARK}\"", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE OUTPUT
def read_measures(text, names):
    """The named figures from ngspice's output. A missing, doubled or garbled one, an error line or a deck
    that did not finish fails."""
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "unknown subckt" in line.lower():
            raise StudyError(f"ngspice: {line.strip()}")
    if DONE_MARK not in text:
        raise StudyError("ngspice did not finish the deck")
    values = {}
    names = set(names)
    for name, value in MEASURE.findall(text):
        if name not in names:
            continue
        if name in values:
            raise StudyError(f"ngspice gave {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise StudyError(f"ngspice gave {name} = {value!r}, not a number") from None
    missing = sorted(name for name in names if name not in values)
    if missing:
        raise StudyError(f"ngspice gave no {', '.join(missing[:6])}" + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return values


def read_products(path, bits):
    """Time and each product bit's voltage from wrdata's table."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such output")
    lines = path.read_text(errors="replace").splitlines()
    expected = ["time"] + [f"v(p{bit})" for bit in range(2 * bits)]
    if not lines or lines[0].split() != expected:
        raise StudyError(f"{path}: the header is not {' '.join(expected[:3])} ...")
    times, columns = [], [[] for _ in range(2 * bits)]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise StudyError(f"{path}:{number}: {len(words)} columns, not {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}:{number}: not a number") from None
        if times and values[0] < times[-1]:
            raise StudyError(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        for bit in range(2 * bits):
            columns[bit].append(values[bit + 1])
    if len(times) < 2:
        raise StudyError(f"{path}: fewer than two time points")
    return times, columns


def level_at(times, values, when):
    # ngspice's last time point may fall a rounding error short of the stop time.
    if times[-1] < when <= times[-1] + 1e-15:
        return values[-1]
    index = bisect.bisect_left(times, when)
    if index >= len(times):
        raise StudyError(f"the output ends at {times[-1] * 1e9:.3f} ns, before {when * 1e9:.3f} ns")
    if index == 0 or times[index] == when:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def crossings(times, values, threshold):
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1] - threshold, values[index] - threshold
        if v0 == 0 or (v0 < 0) == (v1 < 0) and v1 != 0:
            continue
        if v1 == 0:
            found.append(times[index])
        else:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * v0 / (v0 - v1))
    return found


def judge(times, columns, windows, expected, vdd, ramp):
    """Each window (ramp start, sample time) in s against its expected product bits. The settling time
    runs from the ramp's midpoint to the last VDD/2 crossing of any product bit up to the sample time; a
    product that is wrong at the sample time is late."""
    threshold = vdd / 2
    every = [crossings(times, column, threshold) for column in columns]
    judged = []
    for (start, sample), want in zip(windows, expected):
        sampled = 0
        last = None
        for bit, (column, found) in enumerate(zip(columns, every)):
            if level_at(times, column, sample) > threshold:
                sampled |= 1 << bit
            inside = [when for when in found if start < when <= sample]
            if inside and (last is None or inside[-1] > last):
                last = inside[-1]
        settle = 0.0 if last is None else max(0.0, last - (start + ramp / 2))
        if sampled != want:
            settle = late_settling(times, columns, threshold, want, sample, sample + (sample - start))
            settle = None if settle is None else settle - (start + ramp / 2)
        judged.append({"sampled": sampled, "expected": want, "late": sampled != want,
                       "settle_ns": None if settle is None else settle * 1e9})
    return judged


def late_settling(times, columns, threshold, want, sample, until):
    """A late product's settling time: the first time point after the sample time, up to until, at which
    every bit reads right, or None."""
    first = bisect.bisect_right(times, sample)
    for index in range(first, len(times)):
        if times[index] > until:
            break
        value = sum(1 << bit for bit, column in enumerate(columns) if column[index] > threshold)
        if value == want:
            return times[index]
    return None


def read_raw(path):
    """Variable names and their columns from ngspice's binary raw file of one real analysis."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such raw file")
    data = path.read_bytes()
    split = data.find(b"Binary:\n")
    if split < 0:
        raise StudyError(f"{path}: no binary section")
    header = data[:split].decode(errors="replace")
    found = {key: re.search(rf"(?m)^{key}:\s*(\d+)", header) for key in ("No. Variables", "No. Points")}
    if not all(found.values()) or "Flags: real" not in header:
        raise StudyError(f"{path}: not a raw file of one real analysis")
    count, points = int(found["No. Variables"][1]), int(found["No. Points"][1])
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    if [int(index) for index, _ in names] != list(range(count)):
        raise StudyError(f"{path}: the variable list does not count 0 to {count - 1}")
    values = array.array("d")
    body = data[split + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise StudyError(f"{path}: {len(body)} bytes of values, not {count * points * 8}")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    return [name for _, name in names], values, count, points


def node_charge(raw, capacitance, vdd, start, stop, operands=False):
    """VDD times each node's capacitance times every rise of its voltage between start and stop, in J: the
    charge the supplies put on the switched capacitance, glitches and partial swings included. The block's
    nodes are counted, rails and operand nets left out, or with operands only the operand nets, which the
    drivers charge. Every counted node of the table must be in the raw file."""
    names, values, count, points = read_raw(raw)
    columns = {}
    for index, name in enumerate(names):
        plain = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns[plain.lower()] = index
    times = values[0::count]
    inside = [index for index, when in enumerate(times) if start <= when <= stop + 1e-15]
    if len(inside) < 2:
        raise StudyError(f"{raw}: fewer than two points between {start} and {stop} s")
    total = 0.0
    for node, value in capacitance.items():
        operand = re.fullmatch(r"([AB])\[(\d+)\]", node)
        if node in ("VPWR", "VGND", "0") or bool(operand) != operands:
            continue
        bus = re.fullmatch(r"P\[(\d+)\]", node)
        key = (f"{operand[1].lower()}{operand[2]}" if operand else f"p{bus[1]}" if bus
               else f"xblock.{node.lower()}")
        if key not in columns:
            raise StudyError(f"{raw}: no voltage of node {node}")
        column = values[columns[key]::count]
        rise = sum(max(0.0, column[index] - column[index - 1]) for index in inside[1:])
        total += value * 1e-15 * rise * vdd
    return total


def worst(values):
    if not values:
        raise StudyError("no settling time to take the worst of")
    return max(values)


# RUNS
def single_thread(folder):
    """ngspice's own init sets two OpenMP threads; a .spiceinit in the run folder sets one."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("products.txt", "deck.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    single_thread(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    began = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    seconds = time.monotonic() - began
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        raise StudyError(f"{folder}/deck.sp: ngspice exited with {done.returncode}; {first_error(output)}")
    return output, seconds


def first_error(output):
    lines = [line.strip() for line in output.splitlines() if re.search(r"error|unknown", line, re.IGNORECASE)]
    return lines[0] if lines else "no error line"


def run_chunk(task):
    """One chunk: its deck, its ngspice run and its judged pairs."""
    settings, block_file, bits, pairs, period, folder, title, asks = task
    deck = chunk_deck(title, settings, block_file, bits, pairs, period, asks)
    (folder / "nodes.raw").unlink(missing_ok=True)
    output, seconds = run_ngspice(deck, folder)
    try:
        values = read_measures(output, ["q_block", "q_driver"])
        times, columns = read_products(folder / "products.txt", bits)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None
    lead, ramp = settings["bench"]["lead_ns"] * 1e-9, settings["bench"]["ramp_ns"] * 1e-9
    windows = [(lead + index * period * 1e-9, lead + (index + 1) * period * 1e-9) for index in range(len(pairs) - 1)]
    expected = [product_bits(a, b, bits) for a, b in pairs[1:]]
    judged = judge(times, columns, windows, expected, settings["corner"]["vdd"], ramp)
    result = {"q_block": -values["q_block"], "q_driver": -values["q_driver"], "transitions": len(pairs) - 1,
              "simulated_s": (len(pairs) - 1) * period * 1e-9, "seconds": seconds, "pairs": judged}
    if asks:
        capacitance = capacitance_values(output, asks, ("c0",))
        for node, value in wire_capacitance(block_file).items():
            capacitance[node] = capacitance.get(node, 0.0) + value
        result["capacitance_ff"] = capacitance
        stop = lead + (len(pairs) - 1) * period * 1e-9
        vdd = settings["corner"]["vdd"]
        result["node_charge_j"] = node_charge(folder / "nodes.raw", capacitance, vdd, lead, stop)
        result["operand_charge_j"] = node_charge(folder / "nodes.raw", capacitance, vdd, lead, stop, operands=True)
    return result


def simulate(variants, settings, pairs, chunks, period, work, jobs, bits=8, nodes=False):
    """Every variant's sequence in chunks, as many ngspice runs at once as jobs; returns each variant's
    chunks in order. With nodes, each chunk also gives the node charge check's energy."""
    whole_count(jobs, "jobs")
    tasks, owners = [], []
    for name, block_file in variants:
        for index, (first, last) in enumerate(chunk_bounds(len(pairs) - 1, chunks)):
            title = f"study {name}, chunk {index + 1} of {chunks}, pairs {first} to {last}, period {period} ns"
            asks = capacitance_asks(settings, block_file, bits) + driver_asks(settings, bits) if nodes else None
            tasks.append((settings, block_file, bits, pairs[first - 1:last + 1], period,
                          Path(work) / name / f"chunk{index + 1}", title, asks))
            owners.append((name, first))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(run_chunk, tasks))
    runs = {name: [] for name, _ in variants}
    for (name, first), result in zip(owners, done):
        for number, pair in enumerate(result["pairs"]):
            pair["index"] = first + number
            pair["a"], pair["b"] = pairs[first + number]
        runs[name].append(result)
    return runs


def leakage(name, settings, block_file, bits, work, states=None):
    """The block's mean leakage power in W over the settings' states, or over the states given."""
    if states is None:
        states = sequence(settings["leakage"]["seed"], settings["leakage"]["states"] - 1, bits)
    deck = leakage_deck(f"study {name}, leakage over {len(states)} states", settings, block_file, bits, states)
    output, seconds = run_ngspice(deck, Path(work) / name / "leakage")
    names = [f"leak{index}" for index in range(len(states))]
    values = read_measures(output, names)
    currents = [values[name] for name in names]
    return sum(currents) / len(currents) * settings["corner"]["vdd"], seconds


def summarise(chunks, leakage_w, vdd, period):
    """A variant's figures from its chunks and its leakage power."""
    pairs = [pair for chunk in chunks for pair in chunk["pairs"]]
    transitions = sum(chunk["transitions"] for chunk in chunks)
    simulated = sum(chunk["simulated_s"] for chunk in chunks)
    charge = sum(chunk["q_block"] for chunk in chunks)
    dynamic = (charge * vdd - leakage_w * simulated) / transitions
    settles = [pair["settle_ns"] for pair in pairs if pair["settle_ns"] is not None]
    late = [pair for pair in pairs if pair["late"]]
    return {"pairs": len(pairs), "transitions": transitions, "mismatches": len(late),
            "late": [{key: pair[key] for key in ("index", "a", "b", "sampled", "expected", "settle_ns")}
                     for pair in late],
            "dynamic_fj": dynamic * 1e15, "uw_per_mhz": dynamic * 1e15 * 1e-3,
            "driver_fj": sum(chunk["q_driver"] for chunk in chunks) * vdd / transitions * 1e15,
            "leakage_nw": leakage_w * 1e9, "worst_settle_ns": worst(settles) if settles else None,
            "mean_settle_ns": sum(settles) / len(settles) if settles else None, "period_ns": period,
            "ngspice_s": sum(chunk["seconds"] for chunk in chunks)}


def period_from(settles, margin):
    """The longest settling time times the margin, rounded up to whole ns."""
    return float(math.ceil(worst(settles) * margin - 1e-9))


# THE BLOCKS' OTHER FIGURES
def core_figures(def_path, lef_patterns):
    """The count of logic cells (neither taps nor fillers) and the core area in um2, the box of the rows,
    as scripts/utilisation.py reads them."""
    sys.path.insert(0, str(ROOT / "scripts"))
    from utilisation import UtilisationError, read_def, utilisation  # noqa: E402
    lefs = []
    for pattern in lef_patterns:
        pattern = str(kit_path(pattern)) if "$PDK_ROOT" in pattern else pattern
        found = sorted(ROOT.glob(pattern)) if not Path(pattern).is_absolute() else [Path(pattern)]
        if not found:
            raise StudyError(f"no LEF matches {pattern}")
        lefs += found
    try:
        _, _, components = read_def(def_path)
        _, _, core = utilisation(def_path, lefs)
    except UtilisationError as error:
        raise StudyError(f"{def_path}: {error}") from None
    logic = [master for _, master, _, _ in components if not re.search(r"(tap|fill|decap)", master)]
    return logic, core


# COMMANDS
def block_file_for(name, variant, work, bits=8):
    text, devices = block_subckt(ROOT / variant["extracted"], bits)
    path = Path(work) / name / "block.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.resolve(), devices


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(path)


def probe(settings, work, jobs):
    (Path(work) / "period.json").unlink(missing_ok=True)
    sequence_settings = settings["sequence"]
    pairs = sequence(sequence_settings["seed"], sequence_settings["probe_pairs"])
    variants = [(variant["name"], block_file_for(variant["name"], variant, Path(work) / "probe")[0])
                for variant in variants_of(settings)]
    period = sequence_settings["probe_period_ns"]
    runs = simulate(variants, settings, pairs, 1, period, Path(work) / "probe", jobs)
    settles, found = [], {}
    for name, chunks in runs.items():
        judged = chunks[0]["pairs"]
        late = [pair["index"] for pair in judged if pair["late"]]
        if late:
            raise StudyError(f"{name}: pairs {late} are late at the probe period of {period} ns")
        found[name] = {"worst_settle_ns": worst([pair["settle_ns"] for pair in judged]),
                       "ngspice_s": chunks[0]["seconds"]}
        settles.append(found[name]["worst_settle_ns"])
    chosen = period_from(settles, sequence_settings["margin"])
    result = {"probe_pairs": len(pairs) - 1, "probe_period_ns": period, "period_ns": chosen, "variants": found}
    write_json(Path(work) / "period.json", result)
    return result


def short(settings, args):
    work = Path(args.work)
    result_path = work / "short.json"
    result_path.unlink(missing_ok=True)
    for option in ("netlist", "pairs", "chunks", "period"):
        if getattr(args, option) is None:
            raise StudyError(f"short needs --{option}")
    whole_count(args.pairs, "pairs")
    whole_count(args.chunks, "chunks")
    if not args.period > 0:
        raise StudyError(f"the period must be positive, not {args.period}")
    pairs = sequence(settings["sequence"]["seed"], args.pairs)
    text, devices = block_subckt(args.netlist, 8)
    block = work / "block.spice"
    work.mkdir(parents=True, exist_ok=True)
    block.write_text(text)
    runs = simulate([("short", block.resolve())], settings, pairs, args.chunks, args.period, work, args.jobs,
                    nodes=args.nodes)
    chunks = runs["short"]
    vdd = settings["corner"]["vdd"]
    judged = [pair for chunk in chunks for pair in chunk["pairs"]]
    transitions = sum(chunk["transitions"] for chunk in chunks)
    result = {"devices": devices, "pairs": len(judged), "transitions": transitions,
              "mismatches": sum(pair["late"] for pair in judged),
              "energy_fj": sum(chunk["q_block"] for chunk in chunks) * vdd / transitions * 1e15,
              "driver_fj": sum(chunk["q_driver"] for chunk in chunks) * vdd / transitions * 1e15,
              "worst_settle_ns": max((pair["settle_ns"] for pair in judged if pair["settle_ns"] is not None),
                                     default=None),
              "period_ns": args.period,
              "chunks": len(chunks), "judged": judged}
    if args.nodes:
        result["node_charge_fj"] = sum(chunk["node_charge_j"] for chunk in chunks) / transitions * 1e15
        result["node_ratio"] = result["energy_fj"] / result["node_charge_fj"]
        result["operand_charge_fj"] = sum(chunk["operand_charge_j"] for chunk in chunks) / transitions * 1e15
        result["driver_ratio"] = result["driver_fj"] / result["operand_charge_fj"]
        if args.routed:
            rises = activity(args.routed, args.top, pairs, False, work / "icarus")
            hand = zero_delay_energy(chunks[0]["capacitance_ff"], read_routed(args.routed), rises, vdd, transitions)
            result["zero_delay_fj"] = hand["energy_fj"]
    write_json(result_path, result)
    return result


def print_short(result):
    print(f"devices = {result['devices']}")
    print(f"pairs = {result['pairs']}")
    print(f"mismatches = {result['mismatches']}")
    print(f"energy_fj = {result['energy_fj']:.2f}")
    if result["worst_settle_ns"] is not None:
        print(f"worst_settle_ns = {result['worst_settle_ns']:.3f}")
    print(f"driver_fj = {result['driver_fj']:.2f}")
    for key in ("node_charge_fj", "node_ratio", "operand_charge_fj", "driver_ratio", "zero_delay_fj"):
        if key in result:
            print(f"{key} = {result[key]:.3f}")


def full_run(settings, work, jobs):
    """Every variant at the period the probe chose, its leakage, figures and hand energy check."""
    work = Path(work)
    chosen = work / "period.json"
    if not chosen.is_file():
        raise StudyError(f"{chosen}: no period; run study.py probe first")
    probed = json.loads(chosen.read_text())
    period = probed.get("period_ns")
    if not isinstance(period, (int, float)) or not period > 0:
        raise StudyError(f"{chosen}: no positive period_ns")
    (work / "results.json").unlink(missing_ok=True)
    sequence_settings, vdd = settings["sequence"], settings["corner"]["vdd"]
    pairs = sequence(sequence_settings["seed"], sequence_settings["pairs"])
    blocks = {variant["name"]: block_file_for(variant["name"], variant, work / "run") for variant in variants_of(settings)}
    runs = simulate([(name, block) for name, (block, _) in blocks.items()], settings, pairs,
                    sequence_settings["chunks"], period, work / "run", jobs)
    # The leakage decks and the hand checks' operating points run as many at once as jobs.
    variants = {variant["name"]: variant for variant in settings["variant"]}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leaking = {name: pool.submit(leakage, name, settings, blocks[name][0], 8, work / "run") for name in blocks}
        checking = {name: pool.submit(hand_energy, name, variants[name], settings, blocks[name][0], pairs,
                                      work / "run" / name / "hand") for name in blocks}
        leaks = {name: future.result() for name, future in leaking.items()}
        hands = {name: future.result() for name, future in checking.items()}
    results = {"period_ns": period, "probe": probed, "pairs": len(pairs) - 1, "chunks": sequence_settings["chunks"],
               "seed": sequence_settings["seed"], "corner": settings["corner"]["name"], "variants": {}}
    for variant in settings["variant"]:
        name = variant["name"]
        figures = summarise(runs[name], leaks[name][0], vdd, period)
        figures["leakage_ngspice_s"] = leaks[name][1]
        figures["devices"] = blocks[name][1]
        logic, area = core_figures(ROOT / variant["def"], variant["lef"])
        figures["cells"], figures["core_um2"] = len(logic), area
        hand = hands[name]
        figures["hand_fj"] = hand["energy_fj"]
        figures["hand"] = hand
        figures["hand_ratio"] = figures["dynamic_fj"] / hand["energy_fj"]
        figures["hand_within_factor"] = within(figures["hand_ratio"])
        results["variants"][name] = figures
    write_json(work / "results.json", results)
    return results


def print_table(result):
    print(f"period = {result['period_ns']:g} ns, pairs = {result['pairs']}, chunks = {result['chunks']}")
    for name, figures in result["variants"].items():
        print(f"{name}: mismatches {figures['mismatches']}, dynamic {figures['dynamic_fj']:.1f} fJ "
              f"({figures['uw_per_mhz']:.3f} uW/MHz), drivers {figures['driver_fj']:.1f} fJ, "
              f"leakage {figures['leakage_nw']:.2f} nW, settling worst {figures['worst_settle_ns']:.3f} ns "
              f"mean {figures['mean_settle_ns']:.3f} ns, {figures['cells']} cells, core {figures['core_um2']:.1f} um2, "
              f"hand {figures['hand_fj']:.1f} fJ (ratio {figures['hand_ratio']:.2f}), "
              f"ngspice {figures['ngspice_s']:.0f} s")


# THE HAND ENERGY CHECK
# The block's dynamic energy per multiply against the charge VDD puts on the capacitance that switches:
# every node's capacitance times VDD squared, once for each rise. The rises of a net between cells are
# those of the same net in a zero-delay Icarus run of the same pairs, sampled once each pair has settled,
# so glitches are not counted. A node inside a cell rises as often as the cell's outputs, on average. A
# node's capacitance is every extracted capacitor on it and the gate capacitance (BSIM4's cgg) of each
# device it drives and the junction capacitance (capbd, capbs) of each device it is a drain or source
# of, the mean of two DC operating points; the product nets add the load inverters' gates. The operand
# nets are charged by the drivers, outside the block's supply, and are left out.
HAND_FACTOR = 1.5
OUTPUT_PINS = {"X", "Y", "SUM", "COUT", "HI", "LO"}
INSTANCE_LINE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def within(ratio, factor=HAND_FACTOR):
    return 1 / factor <= ratio <= factor


def read_routed(path):
    """Instance name to its cell and {pin: net} from a structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such routed netlist")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    instances = {}
    for master, name, body in INSTANCE_LINE.findall(text):
        if master in ("module", "input", "output", "wire", "assign"):
            continue
        pins = {pin: net.lstrip("\\").strip() for pin, net in PIN.findall(body)}
        instances[name.lstrip("\\")] = (master, pins)
    if not instances:
        raise StudyError(f"{path}: no cell instance")
    return instances


def activity(netlist, top, pairs, kit, work):
    """Each net's rises over the transitions, from a zero-delay Icarus run sampled at each pair's end."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import mult8_check  # noqa: E402
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    count = len(pairs)
    (work / "pairs.hex").write_text("".join(f"{a & 0xFF:02x}{b & 0xFF:02x}\n" for a, b in pairs))
    (work / "study_tb.v").write_text(f"""// The study's pairs in zero delay, each held 100 ns; written by scripts/study.py
`timescale 1ns / 1ps
module study_tb;
    reg [7:0] a;
    reg [7:0] b;
    wire [15:0] p;
    reg [15:0] pairs [0:{count - 1}];
    integer k;
    {top} dut (.A(a), .B(b), .P(p));
    initial begin
        $readmemh("pairs.hex", pairs);
        $dumpfile("activity.vcd");
        $dumpvars(1, dut);
        for (k = 0; k < {count}; k = k + 1) begin
            {{a, b}} = pairs[k];
            #100;
        end
        $finish;
    end
endmodule
""")
    try:
        models = mult8_check.kit_models() if kit else sorted((ROOT / "verilog").glob("*.v"))
    except mult8_check.CheckError as error:
        raise StudyError(str(error)) from None
    command = ["iverilog", "-g2012", "-o", "study_tb.vvp"]
    if kit:
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command += ["study_tb.v", str(Path(netlist).resolve())] + [str(model) for model in models]
    (work / "activity.vcd").unlink(missing_ok=True)
    compiled = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0 or not (work / "study_tb.vvp").is_file():
        raise StudyError(f"iverilog failed on {netlist}: {compiled.stderr.strip()[-300:]}")
    ran = subprocess.run(["vvp", "-n", "study_tb.vvp"], cwd=work, capture_output=True, text=True)
    if ran.returncode != 0 or not (work / "activity.vcd").is_file():
        raise StudyError(f"vvp failed on {netlist}: {ran.stderr.strip()[-300:]}")
    return rises_from_vcd(work / "activity.vcd", count, 100000)


def rises_from_vcd(path, count, window):
    """Net (bus bits as NAME[i]) to its rises between the settled values of consecutive windows."""
    names, widths = {}, {}
    states = []
    current = {}
    now = 0
    text = Path(path).read_text(errors="replace")
    header, _, body = text.partition("$enddefinitions")
    for match in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+):(\d+)\])?\s+\$end", header):
        width, code, name = int(match[1]), match[2], match[3].lstrip("\\")
        low = int(match[5]) if match[5] is not None else 0
        names.setdefault(code, []).append((name, width, low, match[4] is not None))
        widths[code] = width
    if not names:
        raise StudyError(f"{path}: no variable")

    def settle_until(limit):
        while len(states) < count and (len(states) + 1) * window <= limit:
            states.append(dict(current))

    pending = None
    comment = False
    for token in body.split()[1:]:
        if comment:
            comment = token != "$end"
        elif token == "$comment":
            comment = True
        elif pending is not None:
            if token not in names:
                raise StudyError(f"{path}: a vector value for an unknown variable {token!r}")
            current[token] = pending.rjust(widths[token], "0")
            pending = None
        elif token[0] in "bB":
            pending = token[1:]
        elif token[0] in "01xzXZ" and token[1:] in names:
            current[token[1:]] = token[0].lower()
        elif token.startswith("#") and token[1:].isdigit():
            now = int(token[1:])
            if now < 0:
                raise StudyError(f"{path}: time {now} is negative")
            settle_until(now)
        elif not token.startswith("$"):
            raise StudyError(f"{path}: unexpected token {token!r}")
    if pending is not None:
        raise StudyError(f"{path}: the last vector value has no variable")
    if now < count * window:
        raise StudyError(f"{path}: the run ends at {now}, before the {count} windows of {window} end")
    settle_until(count * window)
    if len(states) != count:
        raise StudyError(f"{path}: {len(states)} settled states, not {count}")
    rises = {}
    for code, entries in names.items():
        for name, width, low, is_bus in entries:
            for bit in range(width):
                key = f"{name}[{low + bit}]" if is_bus else name
                values = [state.get(code, "x" * width)[width - 1 - bit] for state in states]
                rises[key] = sum(1 for before, after in zip(values, values[1:]) if before == "0" and after == "1")
    return rises


def capacitance_asks(settings, block_file, bits):
    """(node, ngspice vector) for every device capacitance the hand check counts: each block device's gate
    (cgg), drain (capbd) and source (capbs), and the gates of the load inverters on the product nets."""
    asks = []
    for line in Path(block_file).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            models = [word for word in words if DEVICE_MODEL.fullmatch(word) and "fet" in word]
            if models:
                drain, gate, source = words[1:4]
                vector = f"@m.xblock.{words[0].lower()}.m{models[0]}"
                asks += [(gate, f"{vector}[cgg]"), (drain, f"{vector}[capbd]"), (source, f"{vector}[capbs]")]
    if not asks:
        raise StudyError(f"{block_file}: no device")
    load = Path(kit_path(settings["bench"]["kit_cells"])).read_text(errors="replace")
    body = re.search(rf"(?ms)^\.subckt {settings['bench']['load']} (.*?)^\.ends", load)
    if not body:
        raise StudyError(f"no subcircuit {settings['bench']['load']} in the kit's cells")
    gates = [words for words in (line.split() for line in body.group(1).splitlines()[1:])
             if len(words) > 5 and words[0].upper().startswith("X") and words[2] == "A"]
    if not gates:
        raise StudyError(f"{settings['bench']['load']} has no device on A")
    for words in gates:
        for bit in range(2 * bits):
            asks.append((f"P[{bit}]", f"@m.xl{bit}.{words[0].lower()}.m{words[5]}[cgg]"))
    return asks


def driver_asks(settings, bits):
    """(operand node, ngspice vector) for the junction of each driver's output device, which VDRV charges
    with the operand net."""
    kit = Path(kit_path(settings["bench"]["kit_cells"])).read_text(errors="replace")
    body = re.search(rf"(?ms)^\.subckt {settings['bench']['driver']} (.*?)^\.ends", kit)
    if not body:
        raise StudyError(f"no subcircuit {settings['bench']['driver']} in the kit's cells")
    asks = []
    for words in (line.split() for line in body.group(1).splitlines()[1:]):
        if len(words) > 5 and words[0].upper().startswith("X") and "Y" in (words[1], words[3]):
            side = "capbd" if words[1] == "Y" else "capbs"
            for operand in "AB":
                for bit in range(bits):
                    asks.append((f"{operand}[{bit}]",
                                 f"@m.xd{operand.lower()}{bit}.{words[0].lower()}.m{words[5]}[{side}]"))
    if not asks:
        raise StudyError(f"{settings['bench']['driver']} has no device on Y")
    return asks


def capacitance_lines(asks, tag):
    return [f"echo \"capacitance {tag}\""] + [f"print {vector}" for _, vector in asks]


def capacitance_values(output, asks, tags):
    """Node to capacitance in fF, the mean over the operating points the tags name. Every asked vector
    must be printed once in each tag's section."""
    sections = re.split(r"(?m)^capacitance (\w+)\s*$", output)
    found = {sections[index]: sections[index + 1] for index in range(1, len(sections) - 1, 2)}
    nodes = {}
    for tag in tags:
        if tag not in found:
            raise StudyError(f"ngspice printed no capacitance section {tag}")
        printed = {}
        for vector, value in re.findall(r"(?m)^(@\S+) = (\S+)\s*$", found[tag]):
            try:
                printed[vector.lower()] = float(value)
            except ValueError:
                raise StudyError(f"ngspice gave {vector} = {value!r}, not a number") from None
        for node, vector in asks:
            if vector.lower() not in printed:
                raise StudyError(f"ngspice gave no {vector} at operating point {tag}")
            nodes[node] = nodes.get(node, 0.0) + printed[vector.lower()] / len(tags) * 1e15
    return nodes


def device_capacitance(name, settings, block_file, bits, pairs, work):
    """Each block node's device capacitance in fF, the mean over the DC operating points of the first two
    pairs."""
    asks = capacitance_asks(settings, block_file, bits)
    vdd = settings["corner"]["vdd"]
    lines = head(f"study {name}, device capacitance", settings, block_file, bits) + held_sources(pairs[0], bits, vdd)
    lines += [".control", "op"] + capacitance_lines(asks, "c0")
    lines += held_sources(pairs[1], bits, vdd, alter=True) + ["op"] + capacitance_lines(asks, "c1")
    lines += [f"echo \"{DONE_MARK}\"", "quit 0", ".endc", ".end", ""]
    output, _ = run_ngspice("\n".join(lines), Path(work) / "capacitance")
    read_measures(output, [])
    return capacitance_values(output, asks, ("c0", "c1"))


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)[a-zA-Z]*", text.lower())
    if not match:
        raise StudyError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE[match[2]]


def wire_capacitance(block_file):
    """Each node's extracted capacitance in fF: every capacitor counts whole on both its nodes."""
    nodes = {}
    for words in (line.split() for line in Path(block_file).read_text().splitlines()):
        if len(words) >= 4 and words[0][0] in "Cc":
            value = spice_number(words[3]) * 1e15
            for node in words[1:3]:
                nodes[node] = nodes.get(node, 0.0) + value
    return nodes


def hand_energy(name, variant, settings, block_file, pairs, work):
    routed = ROOT / variant["routed"]
    rises = activity(routed, variant["top"], pairs, variant.get("kit", False), Path(work) / "icarus")
    capacitance = wire_capacitance(block_file)
    for node, value in device_capacitance(name, settings, block_file, 8, pairs, work).items():
        capacitance[node] = capacitance.get(node, 0.0) + value
    return zero_delay_energy(capacitance, read_routed(routed), rises, settings["corner"]["vdd"], len(pairs) - 1)


def zero_delay_energy(capacitance, routed, rises, vdd, transitions):
    """The hand figure per transition in fJ from node capacitances in fF and the Icarus run's rises."""
    counted, left_out = {"nets": 0.0, "inside": 0.0}, {"operands": 0.0, "unknown": 0.0}
    energy = 0.0
    for node, value in capacitance.items():
        if node in ("VPWR", "VGND", "0"):
            continue
        if re.fullmatch(r"[AB]\[\d+\]", node):
            left_out["operands"] += value
            continue
        instance, _, pin = node.partition("/")
        if node in rises:
            switched, kind = rises[node], "nets"
        elif pin and instance in routed and pin in routed[instance][1]:
            net = routed[instance][1][pin]
            if net not in rises:
                raise StudyError(f"{node}: net {net} is not in the Icarus run")
            if re.fullmatch(r"[AB]\[\d+\]", net):
                left_out["operands"] += value
                continue
            switched, kind = rises[net], "nets"
        elif pin and instance in routed:
            outputs = [net for port, net in routed[instance][1].items() if port in OUTPUT_PINS and net in rises]
            if not outputs:
                raise StudyError(f"{node}: the cell {instance} drives no net of the Icarus run")
            switched, kind = sum(rises[net] for net in outputs) / len(outputs), "inside"
        else:
            left_out["unknown"] += value
            continue
        counted[kind] += value
        energy += value * switched * vdd ** 2
    return {"energy_fj": energy / transitions, "counted_ff": counted, "left_out_ff": left_out,
            "transitions": transitions}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the study's ngspice runs of the extracted blocks")
    parser.add_argument("command", choices=["probe", "run", "short"])
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--netlist", help="short: the extracted block")
    parser.add_argument("--pairs", type=int, help="short: transitions")
    parser.add_argument("--chunks", type=int, help="short: chunks")
    parser.add_argument("--period", type=float, help="short: the period in ns")
    parser.add_argument("--nodes", action="store_true", help="short: also the node charge check")
    parser.add_argument("--routed", help="short, with --nodes: the routed netlist, for the zero-delay figure")
    parser.add_argument("--top", default="mult8", help="short: the routed netlist's module")
    args = parser.parse_args(argv)
    # A failed run leaves no result, so the last run's result goes first.
    result = {"probe": "period.json", "run": "results.json", "short": "short.json"}[args.command]
    (Path(args.work) / result).unlink(missing_ok=True)
    try:
        settings = load_settings(args.settings)
        whole_count(args.jobs, "jobs")
        if args.command == "probe":
            result = probe(settings, args.work, args.jobs)
            for name, found in result["variants"].items():
                print(f"{name}: worst settling {found['worst_settle_ns']:.3f} ns over {result['probe_pairs']} pairs")
            print(f"period = {result['period_ns']:g}")
        elif args.command == "short":
            result = short(settings, args)
            print_short(result)
        else:
            result = full_run(settings, args.work, args.jobs)
            print_table(result)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
