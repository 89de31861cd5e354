import json
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study_decks import block_subckt, capacitance_asks, chunk_deck, driver_asks
from study_reader import capacitance_values, judge, node_charge, read_measures, read_products, wire_capacitance
from study_settings import ROOT, StudyError, chunk_bounds, product_bits, whole_count


# NGSPICE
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


# THE SEQUENCE'S RUNS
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


# FILES
def write_block(extracted, folder, bits=8):
    """The extracted netlist as the decks' block subcircuit, in folder/block.spice."""
    text, devices = block_subckt(extracted, bits)
    path = Path(folder) / "block.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.resolve(), devices


def block_file_for(name, variant, work, bits=8):
    return write_block(ROOT / variant["extracted"], Path(work) / name, bits)


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    partial.replace(path)

