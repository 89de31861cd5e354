import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from case_runner import ROOT, Cases, expect_failure, ngspice

CHAR = ROOT / "build" / "tools" / "em12t-char"
LIBERTY = ROOT / "build" / "lib" / "em12t__tt_025C_1v80.lib"
EXTRACTED = ROOT / "build" / "extracted"
HAND_FACTOR = 1.5
SLEW, LOAD = 0, 5                       # 10 ps and 60 fF, where the load outweighs the cell's own nets
POWER = ("internal_power", "energy_7x7")


def table(text, cell, group, related, block="timing", template="delay_7x7"):
    """The first table of this group in the cell's timing (or internal_power) group from the related pin."""
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[:body.index("\n    cell (") if "\n    cell (" in body else len(body)]
    for found in re.finditer(rf"{block} \(\) \{{(.*?)\n                \}}\n            \}}", body, re.S):
        chunk = found.group(0)
        if f'related_pin : "{related}"' not in chunk:
            continue
        values = re.search(rf"{group} \(\"{template}\"\) \{{.*?values \((.*?)\);", chunk, re.S).group(1)
        return [[float(number) for number in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]
    raise ValueError(f"{cell}: no {group} from {related}")


def index(text, name):
    return [float(number) for number in re.search(rf'{name} \("([^"]+)"\)', text).group(1).split(",")]


def saturation_current(width):
    """Drain current of the nfet at Vgs = Vds = 1.8 V, from a DC operating point."""
    deck = (f"nfet saturation current\n.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp 25\nVd d 0 1.8\nVg g 0 1.8\nXn d g 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15\n"
            ".control\nop\necho \"idsat = $&i(vd)\"\nquit 0\n.endc\n.end\n")
    done = ngspice(deck)
    found = re.search(r"idsat = (\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"ngspice gave no current (exit {done.returncode})")
    return abs(float(found.group(1)))


def wire_capacitance(netlist):
    """Extracted capacitors in fF, summed per unordered pair of nodes."""
    pairs = {}
    for words in (line.split() for line in netlist.read_text().splitlines()):
        if words and words[0].upper().startswith("C"):
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + float(words[3]) * 1e15
    return pairs


# The inverter's fall at 10 ps and 60 fF against 0.69 R C. R is the nfet's effective on-resistance,
# 0.75 Vdd / Idsat, and C the load plus the extracted wire capacitance on Y. Junctions are left out.
def hand_fall_delay():
    text = LIBERTY.read_text()
    delay = table(text, "em12t_inv_1", "cell_fall", "A")[SLEW][LOAD]
    load = index(text, "index_2")[LOAD]
    width = re.search(r"Xpull_down .* w=([0-9.]+)", (ROOT / "cells" / "em12t_inv_1.spice").read_text()).group(1)
    wire = sum(value for pair, value in wire_capacitance(EXTRACTED / "em12t_inv_1.spice").items() if "Y" in pair) * 1e-3
    resistance = 0.75 * 1.8 / saturation_current(width)
    hand = 0.69 * resistance * (load + wire) * 1e-12 * 1e9
    ratio = delay / hand
    print(f"  em12t_inv_1 fall at {index(text, 'index_1')[SLEW]} ns, {load} pF: table {delay * 1e3:.1f} ps, "
          f"hand {hand * 1e3:.1f} ps (R {resistance / 1e3:.2f} kohm, C {(load + wire) * 1e3:.2f} fF)")
    return "" if 1 / HAND_FACTOR < ratio < HAND_FACTOR else f"ratio {ratio:.2f} outside {HAND_FACTOR}"


def device_capacitance(netlist, input_level):
    """Each device's gate-to-Y, gate-to-source, gate-to-bulk and Y-to-bulk capacitance in fF at a DC
    operating point of the inverter with its input at input_level, read from ngspice's BSIM4 parameters."""
    devices, asks, ports = {}, [], None
    for words in (line.split() for line in netlist.read_text().splitlines()):
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "em12t_inv_1":
            ports = words[2:]
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, _, source, _, model = words[1:6]
        if "Y" not in (drain, source):
            raise ValueError(f"{words[0]} does not touch Y")
        side, other = ("d", "s") if drain == "Y" else ("s", "d")
        vector = f"@m.xcell.{words[0].lower()}.m{model}"
        kind = "pfet" if "pfet" in model else "nfet"
        for name, parameter in (("gate_y", f"cg{side}"), ("gate_source", f"cg{other}"), ("gate_bulk", "cgb"),
                                ("y_bulk", f"capb{side}")):
            asks.append((kind, name, f"{vector}[{parameter}]"))
        devices[kind] = {}
    if sorted(devices) != ["nfet", "pfet"]:
        raise ValueError(f"{netlist}: expected one nfet and one pfet, found {sorted(devices)}")
    nodes = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    if ports is None or sorted(ports) != sorted(nodes):
        raise ValueError(f"{netlist}: the subcircuit's ports are {ports}, not {sorted(nodes)}")
    lines = "".join(f"let c{index} = {vector}\necho \"M c{index} $&c{index}\"\n"
                    for index, (kind, name, vector) in enumerate(asks))
    deck = (f"inverter capacitances\n.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".include {netlist}\n.temp 25\nVdd vdd 0 1.8\nVa a 0 {input_level}\n"
            f"Xcell {' '.join(nodes[port] for port in ports)} em12t_inv_1\n.control\nop\n" + lines + "quit 0\n.endc\n.end\n")
    done = ngspice(deck)
    found = dict(re.findall(r"(?m)^M (c\d+) (\S+)$", done.stdout))
    if done.returncode != 0 or len(found) != len(asks):
        raise RuntimeError(f"ngspice gave {len(found)} of {len(asks)} capacitances (exit {done.returncode})")
    for index, (kind, name, vector) in enumerate(asks):
        value = float(found[f"c{index}"]) * 1e15
        # BSIM4 gives the gate's cross terms as -dQg/dV, so a capacitance reads negative.
        devices[kind][name] = value if name == "y_bulk" else -value
    return devices


# The inverter's internal energy at 10 ps and 0.5 fF against the charge the supply puts on the switched
# capacitances. When Y rises and A falls, the supply charges Y's capacitance to VGND and VNB, twice the
# capacitance between A and Y (Miller), and A's capacitance to VPWR and VPB; when Y falls and A rises, it
# charges Y's capacitance to VPWR and VPB and takes back A's. Device capacitances are the mean of the
# two operating points. Short-circuit current is left out. The rise must lie within the hand factor of
# the hand figure and the fall within a quarter of the hand rise of its own hand figure, so a factor of 2
# or the two edges swapped fails.
def hand_internal_energy():
    text = LIBERTY.read_text()
    rise = table(text, "em12t_inv_1", "rise_power", "A", *POWER)[0][0] * 1e3
    fall = table(text, "em12t_inv_1", "fall_power", "A", *POWER)[0][0] * 1e3
    netlist = EXTRACTED / "em12t_inv_1.spice"
    wires = wire_capacitance(netlist)

    def wire(first, *others):
        return sum(wires.get(frozenset((first, other)), 0.0) for other in others)

    low, high = device_capacitance(netlist, 0.0), device_capacitance(netlist, 1.8)
    mean = {kind: {name: (low[kind][name] + high[kind][name]) / 2 for name in low[kind]} for kind in low}
    miller = wire("A", "Y") + mean["nfet"]["gate_y"] + mean["pfet"]["gate_y"]
    input_to_supply = wire("A", "VPWR", "VPB") + mean["pfet"]["gate_source"] + mean["pfet"]["gate_bulk"]
    rising = wire("Y", "VGND", "VNB") + mean["nfet"]["y_bulk"] + 2 * miller + input_to_supply
    falling = wire("Y", "VPWR", "VPB") + mean["pfet"]["y_bulk"] - input_to_supply
    hand_rise, hand_fall = rising * 1.8 ** 2, falling * 1.8 ** 2
    print(f"  em12t_inv_1 internal energy at 10 ps and 0.5 fF: rise table {rise:.2f} fJ, hand {hand_rise:.2f} fJ "
          f"({rising:.3f} fF); fall table {fall:.2f} fJ, hand {hand_fall:.2f} fJ ({falling:.3f} fF)")
    if not 1 / HAND_FACTOR < rise / hand_rise < HAND_FACTOR:
        return f"rise ratio {rise / hand_rise:.2f} outside {HAND_FACTOR}"
    if abs(fall - hand_fall) > hand_rise / 4:
        return f"fall {fall:.2f} fJ more than {hand_rise / 4:.2f} fJ from {hand_fall:.2f} fJ"
    return ""


# Failed runs: each must end with a clear error and leave no library or model, a stale one included.
def failed_run(settings_text, netlists, message, corner="tt_025C_1v80"):
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        settings = work / "char.toml"
        settings.write_text(settings_text)
        (work / "lib").mkdir()
        stale = work / "lib" / "em12t__tt_025C_1v80.lib"
        stale.write_text("stale\n")
        done = subprocess.run([str(CHAR), "--settings", str(settings), "--netlists", str(netlists), "--lef",
                               str(ROOT / "lef"), "--verilog", str(ROOT / "cells"), "--lib-dir", str(work / "lib"),
                               "--verilog-dir", str(work / "verilog"), "--work", str(work / "char"),
                               "--corner", corner, "--jobs", "1", "em12t_inv_1"],
                              cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        problem = expect_failure(done, "wrote", 1, message)
        left = sorted(path.name for path in work.rglob("*") if path.suffix in (".lib", ".v"))
        return problem or (f"left {left}" if left else "")


def settings_with(old, new):
    text = (ROOT / "benches" / "char.toml").read_text()
    if old not in text:
        raise ValueError(f"{old!r} is not in benches/char.toml")
    return text.replace(old, new)


def main():
    cases = Cases("char")
    cases.record("hand_fall_delay", hand_fall_delay)
    cases.record("hand_internal_energy", hand_internal_energy)
    settings = (ROOT / "benches" / "char.toml").read_text()
    with tempfile.TemporaryDirectory() as folder:
        cases.record("missing_netlist", failed_run, settings, Path(folder), "cannot read")
    broken_models = settings_with('models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"',
                                  'models = "$PDK_ROOT/sky130A/libs.tech/combined/nokit.lib.spice"')
    cases.record("ngspice_fails", failed_run, broken_models, EXTRACTED, "ngspice exited")
    cases.record("garbled_settings", failed_run, settings.replace("[tables]", "[tables"), EXTRACTED, "char.toml")
    cases.record("unknown_corner", failed_run, settings, EXTRACTED, "corner nocorner is not in", "nocorner")
    # A load so light and a settle so short that the output cannot cross in time: the measure fails.
    unsettled = settings_with("settle_ns = 1.0", "settle_ns = 0.001").replace("settle_kohm = 60.0", "settle_kohm = 0.0")
    cases.record("measure_fails", failed_run, unsettled, EXTRACTED, "ngspice output: cannot read")
    return cases.summary()


if __name__ == "__main__":
    sys.exit(main())
