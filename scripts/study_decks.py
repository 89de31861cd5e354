import re
from pathlib import Path

from study_settings import StudyError, kit_path

DONE_MARK = "study: deck finished"
DEVICE_MODEL = re.compile(r"sky130_fd_pr__\w+")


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
            if len(words) < 4:
                raise StudyError(f"{extracted}: capacitor {words[0]} has no value")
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
    # Magic writes the same capacitors in another order, with other names and either node first, from one
    # extraction to the next, and ngspice's figures move with that order. They are written sorted.
    device_lines = [line for line in lines if line.strip() and not line.startswith("*") and line[0] not in "Cc"]
    capacitors = sorted((*sorted(words[1:3]), " ".join(words[3:])) for words in (line.split() for line in lines)
                        if words and words[0][0] in "Cc")
    body = "\n".join(device_lines + [f"C{index} {first} {second} {value}"
                                     for index, (first, second, value) in enumerate(capacitors)])
    return (f"* {extracted.name} as a subcircuit, written by scripts/study.py\n"
            f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"), devices


def ports_of(bits):
    return ([f"A[{bit}]" for bit in range(bits)] + [f"B[{bit}]" for bit in range(bits)]
            + [f"P[{bit}]" for bit in range(2 * bits)] + ["VPWR", "VGND"])


# The block on its own VPWR, a kit inverter driving each operand bit and a kit inverter input loading each
# product bit, the drivers and loads on supplies of their own.
def head(title, settings, block_file, bits, options="klu"):
    bench, corner = settings["bench"], settings["corner"]
    vdd = corner["vdd"]
    lines = [f"* {title}; written by scripts/study.py",
             f".lib {kit_path(bench['models'])} {corner['process']}",
             f".include {kit_path(bench['kit_cells'])}",
             f".include {block_file}",
             f".temp {corner['temp']}",
             # KLU unless the caller asks otherwise: it factors the block's matrix about ten times faster
             # than Sparse 1.3, with the same charges.
             f".options {options}",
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


# THE DECKS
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


# Each state held at a DC operating point at the given options, the block's supply current of each
# printed as leakN. ngspice's last resort for an operating point, a transient from the supplies (optran),
# is turned off, because it ends with no Newton test and prints its currents as if solved. Every plot
# goes before each op, so a failed op leaves leakN unset rather than the previous state's.
def leakage_deck(title, settings, block_file, bits, states, options):
    vdd = settings["corner"]["vdd"]
    lines = head(title, settings, block_file, bits, options) + held_sources(states[0], bits, vdd)
    lines += [".control", "optran 1 1 1 0 0 0"]
    for index, state in enumerate(states):
        lines += held_sources(state, bits, vdd, alter=True)
        lines += ["destroy all", "op", f"let leak{index} = -i(vblk)", f"echo \"leak{index} = $&leak{index}\""]
    lines += [f"echo \"{DONE_MARK}\"", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


# THE HAND CHECKS' VECTORS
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

