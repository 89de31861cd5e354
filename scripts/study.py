import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study_figures import core_figures, period_from, summarise, worst
from study_hand import activity, hand_energy, within, zero_delay_energy
from study_leakage import run_leakage
from study_reader import read_routed
from study_runs import block_file_for, simulate, write_block, write_json
from study_settings import ROOT, SETTINGS, StudyError, load_settings, sequence, variants_of, whole_count

# One fixed-seed sequence of signed pairs is cut into a fixed number of chunks; each chunk is one
# single-threaded ngspice run in a folder of its own and starts from the operating point of the previous
# chunk's last pair, so every pair is one simulated transition. probe sets the period from a first short
# run of every variant, run simulates every variant at that period, short runs a few pairs of one
# extracted block, and leakage solves the held states of one block or of every variant.


# COMMANDS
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
    block, devices = write_block(args.netlist, work)
    runs = simulate([("short", block)], settings, pairs, args.chunks, args.period, work, args.jobs,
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
    leaks = run_leakage([(name, block) for name, (block, _) in blocks.items()], settings, work / "run", jobs)
    variants = {variant["name"]: variant for variant in settings["variant"]}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        checking = {name: pool.submit(hand_energy, name, variants[name], settings, blocks[name][0], pairs,
                                      work / "run" / name / "hand") for name in blocks}
        hands = {name: future.result() for name, future in checking.items()}
    results = {"period_ns": period, "probe": probed, "pairs": len(pairs) - 1, "chunks": sequence_settings["chunks"],
               "seed": sequence_settings["seed"], "corner": settings["corner"]["name"], "variants": {}}
    for variant in settings["variant"]:
        name = variant["name"]
        # The transient runs at ngspice's default gmin, so the leakage at that gmin comes off its charge.
        leak = leaks[name]
        figures = summarise(runs[name], leak["default_gmin_w"], vdd, period)
        figures.update(leakage_figures(leak))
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


def leakage_figures(leak):
    return {"leakage_low_gmin_nw": leak["low_gmin_w"] * 1e9, "gmin_share_nw": leak["gmin_share_w"] * 1e9,
            "gmin_share": leak["gmin_share_w"] / leak["default_gmin_w"], "leakage_solve_gap": leak["solve_gap"],
            "leakage_states": leak["states"], "leakage_ngspice_s": leak["ngspice_s"]}


def leakage_only(settings, args):
    """The checked leakage of one extracted block, or of every variant."""
    work = Path(args.work)
    if args.netlist:
        name = Path(args.netlist).stem
        blocks = [(name, write_block(args.netlist, work / name)[0])]
    else:
        blocks = [(variant["name"], block_file_for(variant["name"], variant, work)[0])
                  for variant in variants_of(settings)]
    leaks = run_leakage(blocks, settings, work, args.jobs)
    result = {"corner": settings["corner"]["name"], "blocks": {}}
    for name, leak in leaks.items():
        result["blocks"][name] = {"leakage_nw": leak["default_gmin_w"] * 1e9, **leakage_figures(leak)}
    write_json(work / "leakage.json", result)
    return result


def print_leakage(result):
    for name, figures in result["blocks"].items():
        print(f"{name}: leakage {figures['leakage_nw']:.3f} nW, at low gmin {figures['leakage_low_gmin_nw']:.3f} nW, "
              f"gmin share {figures['gmin_share_nw']:.3f} nW ({figures['gmin_share']:.1%}), "
              f"solves within {figures['leakage_solve_gap']:.2e}")


def print_table(result):
    print(f"period = {result['period_ns']:g} ns, pairs = {result['pairs']}, chunks = {result['chunks']}")
    for name, figures in result["variants"].items():
        print(f"{name}: mismatches {figures['mismatches']}, dynamic {figures['dynamic_fj']:.1f} fJ "
              f"({figures['uw_per_mhz']:.3f} uW/MHz), drivers {figures['driver_fj']:.1f} fJ, "
              f"leakage {figures['leakage_nw']:.2f} nW (low gmin {figures['leakage_low_gmin_nw']:.2f} nW), settling worst {figures['worst_settle_ns']:.3f} ns "
              f"mean {figures['mean_settle_ns']:.3f} ns, {figures['cells']} cells, core {figures['core_um2']:.1f} um2, "
              f"hand {figures['hand_fj']:.1f} fJ (ratio {figures['hand_ratio']:.2f}), "
              f"ngspice {figures['ngspice_s']:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the study's ngspice runs of the extracted blocks")
    parser.add_argument("command", choices=["probe", "run", "short", "leakage"])
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--netlist", help="short and leakage: the extracted block")
    parser.add_argument("--pairs", type=int, help="short: transitions")
    parser.add_argument("--chunks", type=int, help="short: chunks")
    parser.add_argument("--period", type=float, help="short: the period in ns")
    parser.add_argument("--nodes", action="store_true", help="short: also the node charge check")
    parser.add_argument("--routed", help="short, with --nodes: the routed netlist, for the zero-delay figure")
    parser.add_argument("--top", default="mult8", help="short: the routed netlist's module")
    args = parser.parse_args(argv)
    # A failed run leaves no result, so the last run's result goes first.
    result = {"probe": "period.json", "run": "results.json", "short": "short.json", "leakage": "leakage.json"}[args.command]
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
        elif args.command == "leakage":
            print_leakage(leakage_only(settings, args))
        else:
            result = full_run(settings, args.work, args.jobs)
            print_table(result)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
