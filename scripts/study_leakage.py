import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from study_decks import leakage_deck
from study_reader import read_measures
from study_runs import run_ngspice
from study_settings import StudyError, sequence, whole_count

AGREEMENT = 0.01                    # the two solves of a state, as a share of the smaller
GMINS = ("default", "low")
SOLVES = ("first", "check")


# Each state is solved twice, first with KLU and then as a check with Sparse 1.3, at the tolerances the
# settings give for its gmin. Each pair of solves runs at ngspice's default gmin and again at low_gmin,
# which leaves the junctions' own leakage without the conductance ngspice puts across them.
def deck_options(settings):
    """(gmin, solve) to the .options of its deck."""
    leakage = settings["leakage"]
    found = {}
    for gmin_name, gmin, table in (("default", leakage["gmin"], "tolerances"),
                                   ("low", leakage["low_gmin"], "low_gmin_tolerances")):
        tolerances = leakage[table]
        for solve, solver in (("first", "klu"), ("check", "sparse")):
            found[(gmin_name, solve)] = (f"{solver} reltol={tolerances['reltol']:g} vntol={tolerances['vntol']:g} "
                                        f"abstol={tolerances['abstol']:g} gmin={gmin:g}")
    return found


def states_of(settings, bits=8):
    leakage = settings["leakage"]
    return sequence(leakage["seed"], leakage["states"] - 1, bits)


# THE CHECK
def checked(first, check, states, agreement=AGREEMENT):
    """Each state's supply current from its first solve, once its check solve agrees within the given
    share of the smaller of the two. first and check map a state's index to its current in A. A state
    missing from either, a current that is not positive, or two solves further apart fail, naming the
    state."""
    currents, gaps = [], []
    for index, state in enumerate(states):
        for solve, found in (("first", first), ("check", check)):
            if index not in found:
                raise StudyError(f"state {index} {tuple(state)}: no {solve} solve")
        one, other = first[index], check[index]
        if not (one > 0 and other > 0):
            raise StudyError(f"state {index} {tuple(state)}: supply currents of {one:.6g} and {other:.6g} A, "
                             "not both positive")
        gap = abs(one - other) / min(one, other)
        if gap > agreement:
            raise StudyError(f"state {index} {tuple(state)}: the two solves give {one:.6g} and {other:.6g} A, "
                             f"{gap:.2%} apart, more than {agreement:.0%}")
        currents.append(one)
        gaps.append(gap)
    return currents, max(gaps)


def state_currents(output, states):
    """Each state's supply current in A from one leakage deck's output, by index. A failed op leaves its
    leakN empty, which fails naming the state; an error line or an unfinished deck fails too. A state
    that is not printed at all is left for checked to name."""
    found = {}
    for index, state in enumerate(states):
        printed = re.findall(rf"(?m)^leak{index} = (.*)$", output)
        if len(printed) > 1:
            raise StudyError(f"state {index} {tuple(state)}: ngspice gave leak{index} {len(printed)} times")
        if not printed:
            continue
        try:
            found[index] = float(printed[0])
        except ValueError:
            raise StudyError(f"state {index} {tuple(state)}: no operating point "
                             f"(leak{index} = {printed[0].strip()!r})") from None
    read_measures(output, [])
    return found


# THE RUNS
def run_leakage(blocks, settings, work, jobs, states=None, bits=8):
    """Every block's leakage at both gmins, each state solved and checked, as many ngspice runs at once as
    jobs. blocks holds (name, subcircuit file) pairs; the figures of each name come back in W."""
    whole_count(jobs, "jobs")
    states = states_of(settings, bits) if states is None else states
    if not states:
        raise StudyError("no state to solve")
    options = deck_options(settings)
    tasks = []
    for name, block_file in blocks:
        for (gmin_name, solve), line in options.items():
            title = f"study {name}, leakage over {len(states)} states, {gmin_name} gmin, {solve} solve"
            deck = leakage_deck(title, settings, block_file, bits, states, line)
            tasks.append(((name, gmin_name, solve), deck, Path(work) / name / f"leakage_{gmin_name}_{solve}"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda task: run_ngspice(task[1], task[2]), tasks))
    outputs = {key: result for (key, _, _), result in zip(tasks, done)}

    vdd = settings["corner"]["vdd"]
    figures = {}
    for name, _ in blocks:
        found = {"states": [{"a": a, "b": b} for a, b in states], "ngspice_s": 0.0, "solve_gap": 0.0}
        for gmin_name in GMINS:
            solved = {}
            for solve in SOLVES:
                output, seconds = outputs[(name, gmin_name, solve)]
                found["ngspice_s"] += seconds
                try:
                    solved[solve] = state_currents(output, states)
                except StudyError as error:
                    raise StudyError(f"{name}, {gmin_name} gmin, {solve} solve: {error}") from None
            try:
                currents, gap = checked(solved["first"], solved["check"], states)
            except StudyError as error:
                raise StudyError(f"{name}, {gmin_name} gmin: {error}") from None
            found["solve_gap"] = max(found["solve_gap"], gap)
            found[f"{gmin_name}_gmin_w"] = sum(currents) / len(currents) * vdd
            for entry, current in zip(found["states"], currents):
                entry[f"{gmin_name}_gmin_nw"] = current * vdd * 1e9
        found["gmin_share_w"] = found["default_gmin_w"] - found["low_gmin_w"]
        figures[name] = found
    return figures
