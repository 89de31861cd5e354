import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "em12t.toml"
SETTINGS = ROOT / "benches" / "sizing.toml"
HEAD = ROOT / "benches" / "sizing_head.sp"
SIGNOFF_CONFIG = "signoff/em12t.toml"
SUPPLIES = {"VGND": "0", "VNB": "0"}
RAISED = ("VPWR", "VPB")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    row: str                # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    width: float            # total, um
    fingers: int = 1


@dataclass(frozen=True)
class Size:
    widths: tuple           # (n row, p row), um
    fingers: tuple          # per device, schematic order

    def label(self, devices):
        parts = [f"n={self.widths[0]:.2f}", f"p={self.widths[1]:.2f}"]
        parts += [f"{device.name}x{count}" for device, count in zip(devices, self.fingers) if count > 1]
        return " ".join(parts)


@dataclass
class Stage:
    cell: str               # subcircuit name in the deck
    ports: list
    pin: str                # switching input
    sides: dict             # other inputs and their states
    outputs: list           # every output, each loaded
    toggled: dict           # output -> rises with the input, for the outputs this stage switches
    inputs: list = field(default_factory=list)  # every input, each on its own driver


class Arcs:
    """Delay figures of whatever gives edges: output -> (rise ps, fall ps)."""

    def mean_ps(self, output):
        rise, fall = self.edges[output]
        return (rise + fall) / 2

    @property
    def worse_ps(self):
        return max(max(edges) for edges in self.edges.values())


@dataclass
class Figures(Arcs):
    """One input switching under one state of the others."""
    edges: dict             # output -> (rise ps, fall ps), for the outputs it toggles
    input_fF: float
    energy_fJ: float        # the cell's supply and every driver's supply, over one cycle
    slews: dict = field(default_factory=dict)   # output -> (rise ps, fall ps)
    sides: dict = field(default_factory=dict)


@dataclass
class Input(Arcs):
    """One input over every side state that toggles an output; arcs are averaged over the states
    that toggle their output."""
    states: list            # Figures, one per side state

    def _arcs(self, attribute, pick):
        outputs = []
        for figures in self.states:
            outputs += [output for output in getattr(figures, attribute) if output not in outputs]
        result = {}
        for output in outputs:
            pairs = [getattr(figures, attribute)[output] for figures in self.states
                     if output in getattr(figures, attribute)]
            result[output] = (pick([rise for rise, _ in pairs]), pick([fall for _, fall in pairs]))
        return result

    @property
    def edges(self):
        return self._arcs("edges", mean)

    @property
    def worst_edges(self):
        return self._arcs("edges", max)

    @property
    def slews(self):
        return self._arcs("slews", mean)

    @property
    def worst_slews(self):
        return self._arcs("slews", max)

    @property
    def energy_fJ(self):
        return mean([figures.energy_fJ for figures in self.states])

    @property
    def worst_energy_fJ(self):
        return max(figures.energy_fJ for figures in self.states)

    @property
    def input_fF(self):
        return mean([figures.input_fF for figures in self.states])


def mean(values):
    if not values:
        raise BenchError("no values to average")
    return sum(values) / len(values)


@dataclass
class Candidate:
    size: Size
    inputs: dict = field(default_factory=dict)  # pin -> Input

    @property
    def energy_fJ(self):
        return sum(figures.energy_fJ for figures in self.inputs.values())

    @property
    def worst_energy_fJ(self):
        return sum(figures.worst_energy_fJ for figures in self.inputs.values())

    @property
    def worse_ps(self):
        return max(figures.worse_ps for figures in self.inputs.values())


# SCHEMATIC
def read_subckt(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"{path}: continuation with no line before it")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 3:
        raise BenchError(f"{path}: expected exactly one .subckt with ports")
    return heads[0][1], heads[0][2:], lines


def length(value, where):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value.lower())
    try:
        number = float(match[1]) if match else math.nan
    except ValueError:
        number = math.nan
    if not number > 0:
        raise BenchError(f"{where}: cannot read length {value!r}")
    return number


def read_schematic(path, template):
    name, ports, lines = read_subckt(path)
    models = {template["devices"]["nfet"]: "n", template["devices"]["pfet"]: "p"}
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or nodes[4] not in models:
            raise BenchError(f"{path}: {words[0]}: expected drain gate source body and an nfet or pfet model")
        fingers = parameters.get("nf", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise BenchError(f"{path}: {words[0]}: cannot read nf={fingers}")
        devices.append(Device(words[0], models[nodes[4]], nodes[0], nodes[1], nodes[2], nodes[3],
                              length(parameters.get("w", ""), f"{path}: {words[0]} w"), int(fingers)))
    if not devices:
        raise BenchError(f"{path}: no devices")
    return name, ports, devices


# JUNCTIONS
# Diffusion lengths beside a gate in a compacted cell: a chain end runs from the gate to 0.135 um short of
# the cell edge, and a strip between two gates is their distance less a gate.
def geometry(template):
    rules = template["rules"]
    gates = template["gate_placement"]
    end = gates["edge"] - rules["diff_space"] / 2 - rules["poly_width"] / 2
    shared = gates["shared"] - rules["poly_width"]
    return {"end": round(end, 4), "shared": round(shared, 4)}


def junctions(fingers, lengths):
    """Source and drain areas and perimeters per finger, as Magic reports them.

    Each row is taken as one diffusion chain: its two ends go to the nets of odd
    terminal count (or to the row's supply when none is odd), every other terminal
    gets half of a shared strip between two gates.
    """
    supply = {"n": "VGND", "p": "VPWR"}
    result = {}
    for row in ("n", "p"):
        members = [finger for finger in fingers if finger[1] == row]
        counts = {}
        for finger in members:
            for net in (finger[2], finger[4]):
                counts[net] = counts.get(net, 0) + 1
        odd = [net for net in counts if counts[net] % 2]
        ends = {net: 1 for net in odd}
        if len(odd) < 2 and members:
            spare = supply[row] if supply[row] in counts else next(iter(counts))
            ends[spare] = ends.get(spare, 0) + 2 - len(odd)
        for finger in members:
            width = finger[6]
            shapes = []
            for net in (finger[2], finger[4]):
                if ends.get(net, 0) > 0:
                    ends[net] -= 1
                    shapes.append((width * lengths["end"], 2 * width + 2 * lengths["end"]))
                else:
                    shapes.append((width * lengths["shared"] / 2, width + lengths["shared"]))
            result[finger[0]] = shapes
    return result


def fold(devices, size):
    fingers = []
    for device, count in zip(devices, size.fingers):
        width = size.widths[0 if device.row == "n" else 1]
        for index in range(count):
            name = device.name if count == 1 else f"{device.name}_f{index + 1}"
            fingers.append((name, device.row, device.drain, device.gate, device.source, device.body, width))
    return fingers


def read_wiring(path, nets):
    """Wire capacitances of an extracted netlist, to be carried over to every candidate."""
    _, _, lines = read_subckt(path)
    wiring = []
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) != 4 or not set(words[1:3]) <= nets:
            raise BenchError(f"{path}: cannot carry over {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise BenchError(f"{path}: cannot read capacitance {words[3]!r}") from None
        wiring.append((words[1], words[2], value))
    if not wiring:
        raise BenchError(f"{path}: no wire capacitances")
    return wiring


def candidate_subckt(name, ports, devices, size, template, lengths, wiring=()):
    fingers = fold(devices, size)
    areas = junctions(fingers, lengths)
    models = {"n": template["devices"]["nfet"], "p": template["devices"]["pfet"]}
    lines = [f".subckt {name} {' '.join(ports)}"]
    for finger in fingers:
        (drain_area, drain_perimeter), (source_area, source_perimeter) = areas[finger[0]]
        lines.append(f"{finger[0]} {finger[2]} {finger[3]} {finger[4]} {finger[5]} {models[finger[1]]} "
                     f"w={finger[6]:.2f} l={template['devices']['length']} "
                     f"ad={drain_area:.5f} pd={drain_perimeter:.4f} as={source_area:.5f} ps={source_perimeter:.4f}")
    for index, (first, second, value) in enumerate(wiring):
        lines.append(f"Cwire{index} {first} {second} {value:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


# FUNCTION
def evaluate(function, values):
    try:
        return bool(eval(function, {"__builtins__": {}}, dict(values)))
    except Exception as error:
        raise BenchError(f"cannot evaluate function {function!r}: {error}") from None


def side_states(functions, inputs):
    """Per input, every state of the other inputs under which it toggles an output, each with the
    outputs it toggles and whether they rise with the input."""
    result = {}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        found = []
        for states in itertools.product((0, 1), repeat=len(others)):
            sides = dict(zip(others, states))
            toggled = {}
            for output, function in functions.items():
                high = evaluate(function, {**sides, pin: 1})
                if evaluate(function, {**sides, pin: 0}) != high:
                    toggled[output] = high
            if toggled:
                found.append((sides, toggled))
        if not found:
            raise BenchError(f"input {pin} never changes {', '.join(functions.values())}")
        result[pin] = found
    return result


# DECK
def stage_lines(index, stage, bench):
    """The stage's netlist and measures. Every input has its own kit inverter on its own supply;
    a still input's inverter takes the rail that gives the input its state."""
    half = bench["supply"] / 2
    low, high = (bench["supply"] * fraction for fraction in bench["slew_points"])
    settle, period = 100e-12, bench["period_ns"] * 1e-9
    lines = [f"* STAGE {index}: {stage.cell}, {stage.pin} switching"
             + "".join(f", {pin}={state}" for pin, state in stage.sides.items())]
    names = []
    inputs = {}
    for number, pin in enumerate(stage.inputs):
        if pin == stage.pin:
            source, inputs[pin] = "source", f"in{index}"
            lines.append(f"Vsense{index} drive{index}_{number} in{index} 0")
        elif pin in stage.sides:
            source, inputs[pin] = ("0" if stage.sides[pin] else "vpwr"), f"drive{index}_{number}"
        else:
            raise BenchError(f"{stage.cell}: input {pin} has no state")
        lines += [f"Vdrive{index}_{number} dsupply{index}_{number} 0 {bench['supply']}",
                  f"Xdriver{index}_{number} {source} 0 0 dsupply{index}_{number} dsupply{index}_{number} "
                  f"drive{index}_{number} {bench['driver']}",
                  f".meas tran drive{index}d{number} integ i(vdrive{index}_{number}) from={settle:g} "
                  f"to={settle + period:g}"]
        names.append(f"drive{index}d{number}")
    nodes = []
    for port in stage.ports:
        if port in inputs:
            nodes.append(inputs[port])
        elif port in stage.outputs:
            nodes.append(f"out{index}_{port}")
        elif port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in RAISED:
            nodes.append(f"supply{index}")
        else:
            raise BenchError(f"{stage.cell}: port {port} is neither an input, an output nor a supply")
    lines += [f"Vsupply{index} supply{index} 0 {bench['supply']}",
              f"Xcell{index} {' '.join(nodes)} {stage.cell}"]
    lines += [f"Cload{index}_{output} out{index}_{output} 0 {bench['load_fF']}f" for output in stage.outputs]
    for number, (output, positive) in enumerate(stage.toggled.items()):
        rising_input = "rise" if positive else "fall"
        falling_input = "fall" if positive else "rise"
        node = f"out{index}_{output}"
        lines += [
            f".meas tran rise{index}o{number} trig v(in{index}) val={half} {rising_input}=1 targ v({node}) val={half} rise=1",
            f".meas tran fall{index}o{number} trig v(in{index}) val={half} {falling_input}=1 targ v({node}) val={half} fall=1",
            f".meas tran rslew{index}o{number} trig v({node}) val={low:g} rise=1 targ v({node}) val={high:g} rise=1",
            f".meas tran fslew{index}o{number} trig v({node}) val={high:g} fall=1 targ v({node}) val={low:g} fall=1",
        ]
        names += [f"{kind}{index}o{number}" for kind in ("rise", "fall", "rslew", "fslew")]
    lines += [
        f".meas tran supply{index} integ i(vsupply{index}) from={settle:g} to={settle + period:g}",
        f".meas tran input{index} integ i(vsense{index}) from={settle:g} to={settle + period / 2:g}",
    ]
    names += [f"supply{index}", f"input{index}"]
    return lines, names


def deck(title, stages, subckts, includes, bench):
    period_ps = bench["period_ns"] * 1000
    text = HEAD.read_text().format(
        title=title, corner=bench["corner"], temperature=bench["temperature"], supply=bench["supply"],
        includes="\n".join(f".include {path}" for path in includes), ramp=bench["ramp_ps"],
        width=period_ps / 2 - bench["ramp_ps"], period=period_ps)
    body = list(subckts)
    for index, stage in enumerate(stages):
        body += stage_lines(index, stage, bench)[0]
    stop = bench["period_ns"] * 1e-9 + 200e-12
    return text + "\n".join(body) + f"\n.tran 1p {stop:g}\n.end\n"


# NGSPICE OUTPUT
def read_measures(text, names):
    """The named measures from ngspice's output; a missing, doubled or garbled one fails."""
    values = {}
    for match in re.finditer(r"(?m)^((?:rise|fall|rslew|fslew|supply|input|drive)\d+(?:[od]\d+)?)\s*=\s*(\S+)", text):
        name = match[1]
        try:
            number = float(match[2])
        except ValueError:
            raise BenchError(f"ngspice output: {name} = {match[2]!r} is not a number") from None
        if name in values:
            raise BenchError(f"ngspice output: {name} is given twice")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice output: no value for {', '.join(missing[:6])}"
                         + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return values


def figures(values, index, stage, supply):
    edges, slews = {}, {}
    for number, output in enumerate(stage.toggled):
        rise, fall = values[f"rise{index}o{number}"], values[f"fall{index}o{number}"]
        rising, falling = values[f"rslew{index}o{number}"], values[f"fslew{index}o{number}"]
        if not (rise > 0 and fall > 0 and rising > 0 and falling > 0):
            raise BenchError(f"stage {index}: {output} delays {rise:g} and {fall:g} s and slews {rising:g} and "
                             f"{falling:g} s are not all positive")
        edges[output] = (rise * 1e12, fall * 1e12)
        slews[output] = (rising * 1e12, falling * 1e12)
    drivers = [values[f"drive{index}d{number}"] for number in range(len(stage.inputs))]
    drawn, charged = -values[f"supply{index}"] - sum(drivers), values[f"input{index}"]
    if not (drawn > 0 and charged > 0):
        raise BenchError(f"stage {index}: charges {drawn:g} and {charged:g} C are not both positive")
    return Figures(edges, charged / supply * 1e15, drawn * supply * 1e15, slews, dict(stage.sides))


def single_thread(folder):
    """ngspice's own init sets two OpenMP threads and overrides OMP_NUM_THREADS; a .spiceinit in the
    run folder sets one. Two-thread runs on as many cores as runs spun for minutes in libgomp."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    single_thread(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{path}: ngspice exited with {done.returncode} (see {name}.log)")
    return done.stdout


def simulate(batches, folder, jobs):
    """Runs each batch (title, stages, subckts, includes, bench) as one deck; one folder per worker."""
    slices = [batches[worker::jobs] for worker in range(jobs)]

    def work(worker):
        results = []
        for number, batch in enumerate(slices[worker]):
            title, stages, subckts, includes, bench = batch
            output = run_deck(deck(title, stages, subckts, includes, bench), folder / f"worker{worker}", f"run{number}")
            names = [name for index, stage in enumerate(stages) for name in stage_lines(index, stage, bench)[1]]
            values = read_measures(output, names)
            results.append([figures(values, index, stage, bench["supply"]) for index, stage in enumerate(stages)])
        return results

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(work, range(jobs)))
    ordered = [None] * len(batches)
    for worker, results in enumerate(done):
        for number, result in enumerate(results):
            ordered[worker + number * jobs] = result
    return ordered


# SELECTION
def admissible(candidate, kit):
    return all(candidate.inputs[pin].mean_ps(output) <= kit[pin].mean_ps(output) for pin in kit for output in kit[pin].edges)


def choose(candidates, kit, band):
    """Least energy over the admissible sizes; within the band the smaller worse edge wins (R12, R13)."""
    allowed = [candidate for candidate in candidates if admissible(candidate, kit)]
    if not allowed:
        raise BenchError("no size meets the kit cell's mean delay on every input")
    least = min(candidate.energy_fJ for candidate in allowed)
    equal = [candidate for candidate in allowed if candidate.energy_fJ <= least * (1 + band)]
    return min(equal, key=lambda candidate: (candidate.worse_ps, candidate.energy_fJ,
                                             candidate.size.widths, candidate.size.fingers))


# PLAN
def patterns(devices, sweep):
    return list(itertools.product(sweep["fingers"], repeat=len(devices)))


def coarse_sizes(drawable, sweep):
    for fingers in drawable:
        for n in sweep["coarse_n"]:
            for p in sweep["coarse_p"]:
                yield Size((n, p), fingers)


def fine_sizes(centre, sweep, limits):
    reach = round(sweep["fine_reach"] * 100)
    axes = []
    for width, (least, most) in zip(centre.widths, limits):
        first = min(max(round(width * 100) - reach, round(least * 100)), round(most * 100) - 2 * reach)
        axes.append([(first + step) / 100 for step in range(2 * reach + 1)])
    for n in axes[0]:
        for p in axes[1]:
            yield Size((n, p), centre.fingers)


def cell_stages(name, ports, outputs, states):
    inputs = list(states)
    return [Stage(name, ports, pin, sides, outputs, toggled, inputs)
            for pin, found in states.items() for sides, toggled in found]


def stage_count(states):
    return sum(len(found) for found in states.values())


def gather(results, states):
    """Figures in stage order, back into one Input per pin."""
    gathered, start = {}, 0
    for pin, found in states.items():
        gathered[pin] = Input(list(results[start:start + len(found)]))
        start += len(found)
    if start != len(results):
        raise BenchError(f"{len(results)} stage results for {start} stages")
    return gathered


def batch_stages(stages, size):
    return [stages[start:start + size] for start in range(0, len(stages), size)]


def extract(cells, folder, variables=None):
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on PATH")
    definitions = [word for name, value in (variables or {}).items() for word in ("-D", f"{name}={value}")]
    done = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, *definitions, *cells, "--to", str(folder),
                           "--out", str(folder.parent / f"{folder.name}_log")],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    for cell in cells:
        if done.returncode != 0 or not (folder / f"{cell}.spice").is_file():
            raise BenchError(f"signoff extract {cell} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return {cell: folder / f"{cell}.spice" for cell in cells}


# TRIAL LAYOUTS
def schematic_text(name, ports, devices, size, template):
    models = {"n": template["devices"]["nfet"], "p": template["devices"]["pfet"]}
    lines = [f"* trial layout of the sizing bench: {size.label(devices)}", f".subckt {name} {' '.join(ports)}"]
    for device, count in zip(devices, size.fingers):
        width = size.widths[0 if device.row == "n" else 1] * count
        finger = f" nf={count}" if count > 1 else ""
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {models[device.row]} "
                     f"w={width:.2f} l={template['devices']['length']}{finger}")
    return "\n".join(lines + [".ends", ""])


def draw_trial(cell, ports, devices, size, template, folder):
    """Draws, streams and extracts one trial layout. Returns (sites, netlist), or (None, why) when the
    generator cannot draw it."""
    cellgen = ROOT / "build" / "tools" / "em12t-cellgen"
    if not cellgen.is_file():
        raise BenchError(f"{cellgen} is not built (make tools)")
    schematics = folder / "schematic"
    schematics.mkdir(parents=True, exist_ok=True)
    (schematics / f"{cell}.spice").write_text(schematic_text(cell, ports, devices, size, template))
    drawn = subprocess.run([str(cellgen), "--tech", str(TEMPLATE), "--out", str(folder), str(schematics / f"{cell}.spice")],
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if drawn.returncode != 0:
        return None, (drawn.stderr.strip().splitlines() or ["no message"])[-1]
    sites = re.search(rf"(?m)^{cell}: (\d+) sites", drawn.stdout)
    if not sites:
        raise BenchError(f"em12t-cellgen printed no site count for {cell}: {drawn.stdout.strip()[-200:]}")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    streamed = subprocess.run([python, str(ROOT / "scripts" / "stream_gds.py"), str(folder / "cells" / f"{cell}.json"),
                               "--out", str(folder / "gds")], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if streamed.returncode != 0:
        raise BenchError(f"stream_gds failed on {folder}: {streamed.stderr.strip()[-300:]}")
    netlist = extract([cell], folder / "extracted", {"layouts": folder / "gds", "schematics": schematics})[cell]
    return int(sites[1]), netlist


def trial_layouts(cell, ports, devices, patterns, widths, template, folder, jobs, nets):
    """One trial layout per finger pattern, at fixed widths; one folder per worker."""
    slices = [list(enumerate(patterns))[worker::jobs] for worker in range(jobs)]

    def work(worker):
        found = {}
        for index, pattern in slices[worker]:
            sites, netlist = draw_trial(cell, ports, devices, Size(tuple(widths), pattern), template,
                                        folder / f"worker{worker}" / f"pattern{index}")
            found[pattern] = (sites, read_wiring(netlist, nets) if sites is not None else netlist)
        return found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        layouts = {}
        for found in pool.map(work, range(jobs)):
            layouts.update(found)
    return {pattern: layouts[pattern] for pattern in patterns}


def run_plan(cell, settings, template, work, jobs, confirm_netlist=None):
    bench, sweep = settings["bench"], settings["sweep"]
    spec = settings["cell"][cell]
    schematic = ROOT / "cells" / f"{cell}.spice"
    name, ports, devices = read_schematic(schematic, template)
    outputs = list(spec["outputs"])
    inputs = [port for port in ports if port not in SUPPLIES and port not in RAISED and port not in outputs]
    states = side_states(spec["outputs"], inputs)

    netlists = extract([bench["driver"], spec["kit"]] if bench["driver"] != spec["kit"] else [spec["kit"]],
                       work / "kit")
    kit_name, kit_ports, _ = read_subckt(netlists[spec["kit"]])
    reference = cell_stages(kit_name, kit_ports, outputs, states)
    includes = sorted(str(path.resolve()) for path in netlists.values())
    lengths = geometry(template)
    nets = set(ports) | {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    wiring = {}
    per_run = bench["stages_per_run"]

    def evaluate_sizes(sizes, folder):
        sizes = list(sizes)
        stages, subckts = [], {}
        for number, size in enumerate(sizes):
            label = f"candidate{number}"
            subckts[label] = candidate_subckt(label, ports, devices, size, template, lengths, wiring[size.fingers])
            stages += cell_stages(label, ports, outputs, states)
        groups = batch_stages(stages, per_run - len(reference))
        batches = []
        for group in groups:
            used = sorted({stage.cell for stage in group})
            batches.append((f"{cell} sweep", reference + group, [subckts[label] for label in used], includes, bench))
        results = simulate(batches, folder, jobs)
        kits, measured = [], []
        for batch, result in zip(batches, results):
            kits.append(result[:len(reference)])
            measured += result[len(reference):]
        kit = gather(kits[0], states)
        for other in kits[1:]:
            for pin, figures_here in gather(other, states).items():
                for output in figures_here.edges:
                    here, first = figures_here.mean_ps(output), kit[pin].mean_ps(output)
                    if abs(here - first) > 1e-3 * first:
                        raise BenchError(f"kit {pin} to {output} mean delay differs between runs: {here:.2f} and {first:.2f} ps")
        candidates = []
        count = stage_count(states)
        for number, size in enumerate(sizes):
            candidates.append(Candidate(size, gather(measured[number * count:(number + 1) * count], states)))
        return candidates, kit, len(batches)

    started = time.monotonic()
    if confirm_netlist is not None:
        extracted_name, extracted_ports, _ = read_subckt(confirm_netlist)
        if extracted_name != cell:
            raise BenchError(f"{confirm_netlist}: holds {extracted_name}, not {cell}")
        stages = reference + cell_stages(cell, extracted_ports, outputs, states)
        result = simulate([(f"{cell} confirmation", stages, [], includes + [str(Path(confirm_netlist).resolve())],
                            bench)], work / "confirm", 1)[0]
        kit = gather(result[:len(reference)], states)
        ours = Candidate(None, gather(result[len(reference):], states))
        return {"kit": kit, "ours": ours, "runs": 1, "seconds": time.monotonic() - started, "devices": devices}

    limits = [(sweep["least_width"], template["template"]["ndiff_max_width"]),
              (sweep["least_width"], template["template"]["pdiff_max_width"])]
    layouts = trial_layouts(cell, ports, devices, patterns(devices, {"fingers": spec.get("fingers", sweep["fingers"])}),
                            sweep["layout_widths"], template, work / "layouts", jobs, nets)
    drawable = [pattern for pattern, (sites, _) in layouts.items() if sites is not None]
    if not drawable:
        raise BenchError(f"{cell}: the generator draws no finger pattern")
    wiring.update({pattern: layouts[pattern][1] for pattern in drawable})
    coarse, kit, coarse_runs = evaluate_sizes(coarse_sizes(drawable, sweep), work / "coarse")
    centre = choose(coarse, kit, bench["band"])
    fine, _, fine_runs = evaluate_sizes(fine_sizes(centre.size, sweep, limits), work / "fine")
    chosen = choose(coarse + fine, kit, bench["band"])
    return {"kit": kit, "ours": chosen, "coarse": coarse, "fine": fine, "centre": centre, "layouts": layouts,
            "runs": coarse_runs + fine_runs, "seconds": time.monotonic() - started, "devices": devices, "ports": ports}


# REPORT
def table(cell, outcome, kit_name):
    kit, ours = outcome["kit"], outcome["ours"]
    rows = []
    for pin in kit:
        mine, theirs = ours.inputs[pin], kit[pin]
        for output in theirs.edges:
            verdict = "met" if mine.mean_ps(output) <= theirs.mean_ps(output) else "OVER the kit's"
            rise, fall = mine.edges[output]
            kit_rise, kit_fall = theirs.edges[output]
            worst, kit_worst = mine.worst_edges[output], theirs.worst_edges[output]
            slew, kit_slew = mine.slews[output], theirs.slews[output]
            rows.append(f"{cell} {pin} to {output}: rise {rise:.1f} fall {fall:.1f} mean {mine.mean_ps(output):.1f} ps, "
                        f"worst {worst[0]:.1f} {worst[1]:.1f}, slew {slew[0]:.1f} {slew[1]:.1f} "
                        f"(kit {kit_rise:.1f} {kit_fall:.1f} {theirs.mean_ps(output):.1f}, worst {kit_worst[0]:.1f} "
                        f"{kit_worst[1]:.1f}, slew {kit_slew[0]:.1f} {kit_slew[1]:.1f}; {verdict})")
        rows.append(f"{cell} {pin}: {len(mine.states)} side states, input {mine.input_fF:.2f} fF (kit {theirs.input_fF:.2f}), "
                    f"energy mean {mine.energy_fJ:.2f} worst {mine.worst_energy_fJ:.2f} fJ "
                    f"(kit {theirs.energy_fJ:.2f} {theirs.worst_energy_fJ:.2f}, ratio {mine.energy_fJ / theirs.energy_fJ:.3f} "
                    f"{mine.worst_energy_fJ / theirs.worst_energy_fJ:.3f})")
    total_kit = sum(figures.energy_fJ for figures in kit.values())
    worst_kit = sum(figures.worst_energy_fJ for figures in kit.values())
    rows.append(f"{cell} energy per cycle, all inputs: mean {ours.energy_fJ:.2f} fJ, {kit_name} {total_kit:.2f} fJ, "
                f"ratio {ours.energy_fJ / total_kit:.3f}; worst {ours.worst_energy_fJ:.2f} fJ, {kit_name} {worst_kit:.2f} fJ, "
                f"ratio {ours.worst_energy_fJ / worst_kit:.3f}")
    return rows


def record(figures):
    """An Input as JSON: means and worsts per arc, and every side state."""
    arcs = {}
    for output, (rise, fall) in figures.edges.items():
        worst, slew, worst_slew = figures.worst_edges[output], figures.slews[output], figures.worst_slews[output]
        arcs[output] = {"rise_ps": rise, "fall_ps": fall, "mean_ps": figures.mean_ps(output),
                        "worst_rise_ps": worst[0], "worst_fall_ps": worst[1],
                        "slew_rise_ps": slew[0], "slew_fall_ps": slew[1],
                        "worst_slew_rise_ps": worst_slew[0], "worst_slew_fall_ps": worst_slew[1]}
    states = [{"sides": state.sides, "energy_fJ": state.energy_fJ, "input_fF": state.input_fF,
               "edges": {output: list(pair) for output, pair in state.edges.items()},
               "slews": {output: list(pair) for output, pair in state.slews.items()}} for state in figures.states]
    return {"edges": arcs, "input_fF": figures.input_fF, "energy_fJ": figures.energy_fJ,
            "worst_energy_fJ": figures.worst_energy_fJ, "states": states}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size an em12t cell for least energy at the kit cell's delay.")
    parser.add_argument("mode", choices=("sweep", "confirm"))
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="confirm: the netlist signoff extract wrote (build/extracted/CELL.spice)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)

    try:
        template = tomllib.loads(TEMPLATE.read_text())
        settings = tomllib.loads(SETTINGS.read_text())
        if options.cell not in settings["cell"]:
            raise BenchError(f"{options.cell}: not in {SETTINGS.name}")
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")
        if options.mode == "confirm" and options.netlist is None:
            options.netlist = ROOT / "build" / "extracted" / f"{options.cell}.spice"
        work = options.work / options.cell / options.mode
        if work.exists():
            shutil.rmtree(work)
        outcome = run_plan(options.cell, settings, template, work, max(1, options.jobs),
                           options.netlist if options.mode == "confirm" else None)
    except (BenchError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"size_cell: {error}", file=sys.stderr)
        return 1

    kit_name = settings["cell"][options.cell]["kit"]
    if options.mode == "sweep":
        for pattern, (sites, detail) in outcome["layouts"].items():
            size = Size(tuple(settings["sweep"]["layout_widths"]), pattern)
            state = f"{sites} sites" if sites is not None else f"not drawn: {detail}"
            print(f"layout: {size.label(outcome['devices'])}: {state}")
        print(f"trial layouts = {len(outcome['layouts'])}")
        print(f"candidates = {len(outcome['coarse'])} coarse + {len(outcome['fine'])} fine")
        print(f"coarse pick = {outcome['centre'].size.label(outcome['devices'])}")
        print(f"chosen = {outcome['ours'].size.label(outcome['devices'])}")
        text = schematic_text(options.cell, outcome["ports"], outcome["devices"], outcome["ours"].size, template)
        for line in text.splitlines()[1:]:
            print(f"schematic: {line}")
    print(f"runs = {outcome['runs']}")
    print(f"seconds = {outcome['seconds']:.0f}")
    for row in table(options.cell, outcome, kit_name):
        print(row)
    summary = {pin: record(figures) for pin, figures in outcome["ours"].inputs.items()}
    kit = {pin: record(figures) for pin, figures in outcome["kit"].items()}
    (work / "result.json").write_text(json.dumps({"cell": options.cell, "mode": options.mode, "ours": summary,
                                                  "kit": kit, "runs": outcome["runs"]}, indent=1) + "\n")
    if options.mode == "sweep":
        rows = []
        for candidate in outcome["coarse"] + outcome["fine"]:
            edges = " ".join(f"{pin}>{output} {rise:.2f} {fall:.2f} {figures.mean_ps(output):.2f}"
                             for pin, figures in candidate.inputs.items() for output, (rise, fall) in figures.edges.items())
            mark = "admissible" if admissible(candidate, outcome["kit"]) else "slow"
            rows.append(f"{candidate.energy_fJ:.3f} fJ  {mark:10}  {edges}  {candidate.size.label(outcome['devices'])}")
        (work / "candidates.txt").write_text("\n".join(sorted(rows)) + "\n")
    over = [f"{pin}>{output}" for pin, theirs in outcome["kit"].items() for output in theirs.edges
            if outcome["ours"].inputs[pin].mean_ps(output) > theirs.mean_ps(output)]
    if over:
        print(f"over the kit's mean delay: {' '.join(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
