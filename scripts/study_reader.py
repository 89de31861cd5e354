import array
import bisect
import re
import sys
from pathlib import Path

from study_decks import DONE_MARK
from study_settings import StudyError

MEASURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")
INSTANCE_LINE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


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


# NODE VOLTAGES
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


# CAPACITANCE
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


# NETLISTS AND ACTIVITY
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

