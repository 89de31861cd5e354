import re
import subprocess
import sys
from pathlib import Path

from study_decks import DONE_MARK, capacitance_asks, capacitance_lines, head, held_sources
from study_reader import capacitance_values, read_measures, read_routed, rises_from_vcd, wire_capacitance
from study_runs import run_ngspice
from study_settings import ROOT, StudyError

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


def within(ratio, factor=HAND_FACTOR):
    return 1 / factor <= ratio <= factor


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

