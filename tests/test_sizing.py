import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import size_cell  # noqa: E402
from size_cell import BenchError, Candidate, Figures, Input, Size, Stage  # noqa: E402

SECOND_DECK = ROOT / "tests" / "cases" / "sizing_second.sp"
SECOND_ADDER_DECK = ROOT / "tests" / "cases" / "sizing_second_adder.sp"
SECOND_TG_DECK = ROOT / "tests" / "cases" / "sizing_second_tg.sp"
OXIDE_fF_PER_UM2 = 3.9 * 8.854e-3 / 4.148e-3   # sky130 01v8 toxe 4.148 nm
HAND_FACTOR = 1.5
SECOND_TOLERANCE = 0.05
SECOND_REACH_PS = 2.0

results = []


def record(name, passed, detail=""):
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'} {name} {detail}".rstrip())


def fails(function, *arguments):
    try:
        function(*arguments)
    except BenchError as error:
        return str(error)
    return ""


def single(edges, input_fF, energy):
    return Input([Figures(edges, input_fF, energy)])


def candidate(energy, rise, fall, mean=None, widths=(0.42, 0.42)):
    """One input A whose energy and edges are given; mean overrides the edges' mean."""
    if mean is not None:
        rise, fall = mean, mean
    return Candidate(Size(widths, (1, 1)), {"A": single({"Y": (rise, fall)}, 1.0, energy)})


# SELECTION
def selection_cases():
    kit = {"A": single({"Y": (80.0, 80.0)}, 2.0, 40.0)}
    band = 0.02

    just_over = candidate(30.0, 80.0, 80.02)
    just_under = candidate(31.0, 80.0, 79.98)
    record("delay_just_over_is_rejected", not size_cell.admissible(just_over, kit))
    record("delay_just_under_is_admitted", size_cell.admissible(just_under, kit))
    picked = size_cell.choose([just_over, just_under], kit, band)
    record("over_is_never_picked", picked is just_under)

    # Both edges are under the mean bar; only the worse edge differs.
    cheap_skewed = candidate(30.0, 75.0, 60.0, widths=(0.42, 0.50))
    inside = candidate(30.0 * 1.0199, 68.0, 67.0, widths=(0.42, 0.60))
    outside = candidate(30.0 * 1.0201, 68.0, 67.0, widths=(0.42, 0.60))
    for order, pair in (("forward", [cheap_skewed, inside]), ("reverse", [inside, cheap_skewed])):
        record(f"inside_band_smaller_worse_edge_{order}", size_cell.choose(pair, kit, band) is inside)
    for order, pair in (("forward", [cheap_skewed, outside]), ("reverse", [outside, cheap_skewed])):
        record(f"outside_band_less_energy_{order}", size_cell.choose(pair, kit, band) is cheap_skewed)

    record("none_admissible_fails", bool(fails(size_cell.choose, [just_over], kit, band)))

    # The mean is half the sum: rise 80 ps and fall 70 ps give 75 ps, on one state and over two.
    record("mean_of_rise_and_fall", abs(Figures({"Y": (80.0, 70.0)}, 1.0, 1.0).mean_ps("Y") - 75.0) < 1e-9)
    two_states = Input([Figures({"Y": (70.0, 80.0)}, 1.0, 1.0), Figures({"Y": (90.0, 60.0)}, 1.0, 1.0)])
    record("mean_of_rise_and_fall_over_states", abs(two_states.mean_ps("Y") - 75.0) < 1e-9
           and two_states.edges["Y"] == (80.0, 70.0))

    # Two outputs: one arc just over the kit's fails the size, whichever output it is.
    two_kit = {"A": single({"SUM": (80.0, 80.0), "COUT": (60.0, 60.0)}, 2.0, 40.0)}
    for name, edges in (("sum_over", {"SUM": (80.0, 80.02), "COUT": (50.0, 50.0)}),
                        ("cout_over", {"SUM": (70.0, 70.0), "COUT": (60.0, 60.02)})):
        over = Candidate(Size((0.42, 0.42), (1, 1)), {"A": single(edges, 1.0, 30.0)})
        record(f"two_outputs_{name}_is_rejected", not size_cell.admissible(over, two_kit))
    under = Candidate(Size((0.42, 0.42), (1, 1)), {"A": single({"SUM": (80.0, 79.98), "COUT": (59.0, 60.0)}, 1.0, 30.0)})
    record("two_outputs_both_under_is_admitted", size_cell.admissible(under, two_kit))

    # Within the band, a two-output size is ranked by its slower output's worse edge. SUM is the
    # slower output of both; taking the least output would pick slow_sum for its faster COUT.
    wide_kit = {"A": single({"SUM": (110.0, 110.0), "COUT": (70.0, 70.0)}, 2.0, 40.0)}
    for order in ("sum_first", "cout_first"):
        def arcs(sum_edges, cout_edges):
            pairs = [("SUM", sum_edges), ("COUT", cout_edges)]
            return dict(pairs if order == "sum_first" else pairs[::-1])
        slow_sum = Candidate(Size((0.42, 0.42), (1, 1)), {"A": single(arcs((100.0, 90.0), (50.0, 40.0)), 1.0, 30.0)})
        fast_sum = Candidate(Size((0.42, 0.50), (1, 1)), {"A": single(arcs((95.0, 90.0), (60.0, 60.0)), 1.0, 30.3)})
        for listing, pair in (("forward", [slow_sum, fast_sum]), ("reverse", [fast_sum, slow_sum])):
            record(f"two_outputs_ranked_by_slower_output_{order}_{listing}",
                   size_cell.choose(pair, wide_kit, band) is fast_sum)


# SIDE STATES
def side_state_cases():
    # Each arc is averaged over the states that toggle its output, and the worst is the greatest.
    both = Figures({"SUM": (100.0, 80.0), "COUT": (50.0, 40.0)}, 4.0, 10.0)
    sum_only = Figures({"SUM": (200.0, 60.0)}, 6.0, 20.0)
    for order, states in (("forward", [both, sum_only]), ("reverse", [sum_only, both])):
        pin = Input(states)
        record(f"arc_mean_over_toggling_states_{order}", pin.edges == {"SUM": (150.0, 70.0), "COUT": (50.0, 40.0)}
               or pin.edges == {"COUT": (50.0, 40.0), "SUM": (150.0, 70.0)}, str(pin.edges))
        record(f"arc_worst_{order}", pin.worst_edges["SUM"] == (200.0, 80.0) and pin.worst_edges["COUT"] == (50.0, 40.0))
        record(f"energy_mean_and_worst_{order}", pin.energy_fJ == 15.0 and pin.worst_energy_fJ == 20.0
               and pin.input_fF == 5.0)
    record("no_states_fails", bool(fails(lambda: Input([]).energy_fJ)))


# NGSPICE OUTPUT
def inverter_stage():
    return Stage("em12t_inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", {}, ["Y"], {"Y": False}, ["A"])


def reader_cases(settings):
    bench = settings["bench"]
    stage = inverter_stage()
    names = size_cell.stage_lines(0, stage, bench)[1]
    good = ("rise0o0             =  7.8e-11 targ=  1e-09 trig=  9e-10\n"
            "fall0o0             =  7.7e-11 targ=  2e-10 trig=  1e-10\n"
            "rslew0o0            =  9.1e-11 targ=  1e-09 trig=  9e-10\n"
            "fslew0o0            =  6.7e-11 targ=  2e-10 trig=  1e-10\n"
            "drive0d0            =   -4.1e-15 from=  1e-10 to=  2.1e-09\n"
            "supply0             =   -1.3e-14 from=  1e-10 to=  2.1e-09\n"
            "input0              =   2.9e-15 from=  1e-10 to=  1.1e-09\n")
    values = size_cell.read_measures(good, names)
    figures = size_cell.figures(values, 0, stage, 1.8)
    record("reader_reads", figures.edges["Y"] == (78.0, 77.0) and figures.slews["Y"] == (91.0, 67.0)
           and abs(figures.energy_fJ - (13.0 + 4.1) * 1.8) < 1e-9 and abs(figures.input_fF - 2.9 / 1.8) < 1e-9,
           f"{figures}")
    missing = "\n".join(line for line in good.splitlines() if not line.startswith("fall0"))
    garbled = good.replace("7.7e-11", "failed")
    no_driver = "\n".join(line for line in good.splitlines() if not line.startswith("drive0"))
    no_slew = "\n".join(line for line in good.splitlines() if not line.startswith("fslew0"))
    for name, text in (("reader_missing", missing), ("reader_garbled", garbled), ("reader_empty", ""),
                       ("reader_driver_missing", no_driver), ("reader_slew_missing", no_slew)):
        error = fails(size_cell.read_measures, text, names)
        record(name, bool(error), error)

    # Two outputs and a still input: both drivers' charge is counted.
    adder = Stage("em12t_fatg_1", ["A", "B", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"], "A", {"B": 1},
                  ["COUT", "SUM"], {"COUT": True, "SUM": False}, ["A", "B"])
    adder_names = size_cell.stage_lines(0, adder, bench)[1]
    second = good + "rise0o1 = 9.1e-11\nfall0o1 = 9.2e-11\nrslew0o1 = 1e-10\nfslew0o1 = 1.1e-10\ndrive0d1 = -2e-15\n"
    both = size_cell.figures(size_cell.read_measures(second, adder_names), 0, adder, 1.8)
    record("reader_two_outputs", abs(both.edges["SUM"][0] - 91.0) < 1e-9 and abs(both.edges["COUT"][1] - 77.0) < 1e-9
           and abs(both.slews["SUM"][1] - 110.0) < 1e-9)
    record("reader_still_driver_counted", abs(both.energy_fJ - (13.0 + 4.1 + 2.0) * 1.8) < 1e-9, f"{both.energy_fJ:.3f} fJ")
    record("reader_second_output_missing", bool(fails(size_cell.read_measures, good, adder_names)))
    twice = good + "rise0o0 = 8e-11\n"
    record("reader_twice", bool(fails(size_cell.read_measures, twice, names)))
    wrong_sign = size_cell.read_measures(good.replace("-1.3e-14", "1.3e-14").replace("-4.1e-15", "4.1e-15"), names)
    record("supply_sense_checked", bool(fails(size_cell.figures, wrong_sign, 0, stage, 1.8)))

    with tempfile.TemporaryDirectory() as folder:
        threads = ("em12t sizing bench, thread count\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"threads = $num_threads\"\n"
                   "quit 0\n.endc\n.end\n")
        output = size_cell.run_deck(threads, Path(folder), "threads")
        record("ngspice_runs_one_thread", "threads = 1" in output, output.strip().splitlines()[-1] if output.strip() else "")
        broken = "em12t sizing bench, broken deck\n.include no_such_file.spice\nXcell a b no_such_cell\n.end\n"
        error = fails(lambda: size_cell.read_measures(size_cell.run_deck(broken, Path(folder), "broken"), names))
        record("ngspice_broken_deck_fails", bool(error), error)


# DECK
def deck_cases(settings):
    bench = settings["bench"]
    ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    for state, rail in ((1, "0"), (0, "vpwr")):
        stage = Stage("em12t_and2_1", ports, "A", {"B": state}, ["X"], {"X": True}, ["A", "B"])
        lines = size_cell.stage_lines(3, stage, bench)[0]
        still = [line for line in lines if line.startswith("Xdriver3_1 ")]
        record(f"still_input_{state}_driven_from_{rail}", still == [f"Xdriver3_1 {rail} 0 0 dsupply3_1 dsupply3_1 "
                                                                   f"drive3_1 {bench['driver']}"], str(still))
    cell = [line for line in lines if line.startswith("Xcell3 ")]
    supplies = [line.split()[0] for line in lines if line.startswith("Vdrive")]
    record("every_input_on_its_own_driver_supply", supplies == ["Vdrive3_0", "Vdrive3_1"]
           and cell == ["Xcell3 in3 drive3_1 0 0 supply3 supply3 out3_X em12t_and2_1"], f"{supplies} {cell}")
    unknown = Stage("em12t_and2_1", ports, "A", {}, ["X"], {"X": True}, ["A", "B"])
    record("input_without_state_fails", bool(fails(size_cell.stage_lines, 0, unknown, bench)))


# SCHEMATIC AND PLAN
def plan_cases(template, settings):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "bad.spice"
        for name, parameters in (("nf_garbled", "w=0.84 l=0.15 nf=two"), ("nf_zero", "w=0.84 l=0.15 nf=0"),
                                 ("w_garbled", "w=wide l=0.15")):
            path.write_text(f".subckt bad A VGND VNB Y\nXn Y A VGND VNB sky130_fd_pr__nfet_01v8 {parameters}\n.ends\n")
            record(f"schematic_{name}_fails", bool(fails(size_cell.read_schematic, path, template)))
        record("schematic_missing_fails", bool(fails(size_cell.read_schematic, Path(folder) / "none.spice", template)))

    record("function_never_toggles_fails", bool(fails(size_cell.side_states, {"Y": "A or True"}, ["A", "B"])))
    record("function_garbled_fails", bool(fails(size_cell.side_states, {"Y": "A andd B"}, ["A", "B"])))
    states = size_cell.side_states({"Y": "not (A and B)"}, ["A", "B"])
    record("side_states_nand", states == {"A": [({"B": 1}, {"Y": False})], "B": [({"A": 1}, {"Y": False})]})
    # Every state that toggles an output counts, however many outputs it toggles.
    adder = size_cell.side_states(settings["cell"]["em12t_fa_1"]["outputs"], ["A", "B", "CIN"])
    expected = [({"B": 0, "CIN": 0}, {"SUM": True}),
                ({"B": 0, "CIN": 1}, {"COUT": True, "SUM": False}),
                ({"B": 1, "CIN": 0}, {"COUT": True, "SUM": False}),
                ({"B": 1, "CIN": 1}, {"SUM": True})]
    record("side_states_full_adder", adder["A"] == expected and len(adder["CIN"]) == 4, str(adder["A"]))

    # Magic's convention for the inverter at 0.49/1.25 um: both terminals are chain ends, 0.265 um long in a
    # compacted cell. Magic gave ad=0.14045 pd=1.59 for the extracted inverter's 0.53 um nfet at commit
    # 68450cd, which is 0.53 x 0.265 and 2 x (0.53 + 0.265).
    _, ports, devices = size_cell.read_schematic(ROOT / "tests" / "cases" / "sizing_inverter.spice", template)
    areas = size_cell.junctions(size_cell.fold(devices, Size((0.49, 1.25), (1, 1))), size_cell.geometry(template))
    record("junctions_of_ends", all(abs(a - b) < 1e-9 for a, b in
                                    zip(areas["Xpull_down"][0] + areas["Xpull_up"][0], (0.12985, 1.51, 0.33125, 3.03))))
    two = size_cell.junctions(size_cell.fold(devices, Size((0.42, 0.42), (2, 1))), size_cell.geometry(template))
    # Two fingers: Y between them (two shared halves of 0.28 um), VGND at both ends.
    record("junctions_of_two_fingers", abs(two["Xpull_down_f1"][0][0] - 0.42 * 0.14) < 1e-9
           and abs(two["Xpull_down_f1"][1][0] - 0.42 * 0.265) < 1e-9 and abs(two["Xpull_down_f2"][1][0] - 0.42 * 0.265) < 1e-9)

    sweep = settings["sweep"]
    limits = [(0.42, 1.00), (0.42, 1.25)]
    counts = {len(list(size_cell.fine_sizes(Size(widths, (1, 1)), sweep, limits)))
              for widths in ((0.42, 0.42), (1.00, 1.25), (0.70, 0.85))}
    low_corner = list(size_cell.fine_sizes(Size((0.42, 1.25), (1, 1)), sweep, limits))
    record("fine_box_fixed_count", counts == {169}, str(counts))
    record("fine_box_within_limits", min(size.widths[0] for size in low_corner) == 0.42
           and max(size.widths[1] for size in low_corner) == 1.25)


# HAND CALCULATION AND SECOND SIMULATION
def capacitance_to(netlist, net):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and net in words[1:3]:
            total += float(words[3]) * 1e15
    return total


def gate_area(netlist, net):
    area = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 2 and words[2] == net:
            values = dict(word.split("=") for word in words if "=" in word)
            area += float(values["w"]) * float(values["l"])
    return area


def trial_layout_cases(template):
    _, ports, devices = size_cell.read_schematic(ROOT / "tests" / "cases" / "sizing_inverter.spice", template)
    nets = {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}
    with tempfile.TemporaryDirectory() as folder:
        try:
            sites, netlist = size_cell.draw_trial("em12t_inv_1", ports, devices, Size((0.55, 0.70), (1, 2)), template,
                                                  Path(folder) / "drawn")
            wiring = size_cell.read_wiring(netlist, nets) if sites is not None else []
            # Two pull-up fingers and one pull-down: two gate columns, 1.38 um once compacted.
            record("trial_layout_two_fingers", sites == 3 and len(wiring) > 0, f"{sites} sites, {len(wiring)} capacitors")
        except BenchError as error:
            record("trial_layout_two_fingers", False, str(error))
        try:
            sites, why = size_cell.draw_trial("em12t_inv_1", ports, devices, Size((0.30, 0.70), (1, 1)), template,
                                              Path(folder) / "narrow")
            record("trial_layout_too_narrow_is_not_drawn", sites is None and "contact" in why, str(why))
        except BenchError as error:
            record("trial_layout_too_narrow_is_not_drawn", False, str(error))
        garbled = Path(folder) / "garbled.spice"
        garbled.write_text(".subckt em12t_inv_1 A VGND VNB VPB VPWR Y\nCw0 A Y lots\n.ends\n")
        record("wiring_garbled_fails", bool(fails(size_cell.read_wiring, garbled, nets)))
        garbled.write_text(".subckt em12t_inv_1 A VGND VNB VPB VPWR Y\nCw0 A elsewhere 1e-16\n.ends\n")
        record("wiring_foreign_net_fails", bool(fails(size_cell.read_wiring, garbled, nets)))


def second_deck(deck, work, names, **includes):
    """Runs a deck written apart from the bench; returns its echoed figures, or why it gave none."""
    size_cell.single_thread(work)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1", **{k: str(v) for k, v in includes.items()}))
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    if done.returncode != 0 or set(names) - set(found):
        return None, f"second deck gave {found} (exit {done.returncode})"
    return found, ""


def extracted_cases(template, settings):
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        try:
            ours = size_cell.extract(["em12t_inv_1"], work / "ours")["em12t_inv_1"]
            outcome = size_cell.run_plan("em12t_inv_1", settings, template, work / "bench", 1, ours)
        except BenchError as error:
            record("confirmation_runs", False, str(error))
            return
        record("confirmation_runs", True, f"{outcome['runs']} run")
        bench = settings["bench"]
        volts = bench["supply"]
        measured = outcome["ours"].inputs["A"]

        driver = work / "bench" / "kit" / f"{bench['driver']}.spice"
        gate = gate_area(ours, "A") * OXIDE_fF_PER_UM2
        hand_input = gate + capacitance_to(ours, "A")
        hand_energy = volts ** 2 * (bench["load_fF"] + capacitance_to(ours, "Y") + hand_input + capacitance_to(driver, "Y"))
        ratio = measured.energy_fJ / hand_energy
        record("energy_against_hand", 1 / HAND_FACTOR < ratio < HAND_FACTOR,
               f"bench {measured.energy_fJ:.2f} fJ, hand {hand_energy:.2f} fJ")
        ratio = measured.input_fF / hand_input
        record("input_capacitance_against_hand", 1 / HAND_FACTOR < ratio < HAND_FACTOR,
               f"bench {measured.input_fF:.2f} fF, hand {hand_input:.2f} fF")

        # The kit inverter's edges differ by a third, so a swapped edge cannot pass.
        kit_rise, kit_fall = outcome["kit"]["A"].edges["Y"]
        found, why = second_deck(SECOND_DECK, work, ("rise_ps", "fall_ps"), KIT_INVERTER=driver)
        if found is None:
            record("edges_against_second_simulation", False, why)
            return
        rise, fall = found["rise_ps"], found["fall_ps"]
        close = abs(rise / kit_rise - 1) < SECOND_TOLERANCE and abs(fall / kit_fall - 1) < SECOND_TOLERANCE
        record("edges_against_second_simulation", close,
               f"bench {kit_rise:.1f}/{kit_fall:.1f} ps, second {rise:.1f}/{fall:.1f} ps")


def state_figures(outcome, side, pin, sides):
    for figures in outcome[side][pin].states if side == "kit" else outcome[side].inputs[pin].states:
        if figures.sides == sides:
            return figures
    raise BenchError(f"no {side} stage for {pin} under {sides}")


def agrees(first, second):
    return abs(second - first) <= SECOND_REACH_PS or abs(second / first - 1) < SECOND_TOLERANCE


def switching_charge_fC(netlists, bench):
    """Loads, wire and gate capacitance on the nets that switch, times the supply. Junctions and
    short-circuit current are left out."""
    wire = sum(capacitance_to(netlist, net) for netlist, switching in netlists for net in switching)
    # A capacitor between two switching nets was added from both ends.
    for netlist, switching in netlists:
        for line in netlist.read_text().splitlines():
            words = line.split()
            if words and words[0].startswith("C") and words[1] in switching and words[2] in switching:
                wire -= float(words[3]) * 1e15
    gate = sum(gate_area(netlist, net) for netlist, switching in netlists for net in switching) * OXIDE_fF_PER_UM2
    return (2 * bench["load_fF"] + wire + gate) * bench["supply"]


# The TG adder at the state B low, CIN high, A switching: our delays, slews and energy against a
# deck written apart, and the energy against a hand count of charge. COUT follows A and SUM inverts
# it, so a swapped output or edge cannot pass. The same run holds the kit fa_1, whose edges are
# timed against a second deck too.
def adder_cases(template, settings):
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        try:
            ours = size_cell.extract(["em12t_fatg_1"], work / "ours")["em12t_fatg_1"]
            outcome = size_cell.run_plan("em12t_fatg_1", settings, template, work / "bench", 1, ours)
            bench_state = state_figures(outcome, "ours", "A", {"B": 0, "CIN": 1})
            kit_state = state_figures(outcome, "kit", "A", {"B": 0, "CIN": 1})
        except BenchError as error:
            record("adder_confirmation_runs", False, str(error))
            return
        bench = settings["bench"]
        driver = work / "bench" / "kit" / f"{bench['driver']}.spice"
        adder = work / "bench" / "kit" / "sky130_fd_sc_hd__fa_1.spice"

        names = ("cout_rise_ps", "cout_fall_ps", "sum_rise_ps", "sum_fall_ps")
        found, why = second_deck(SECOND_ADDER_DECK, work, names, KIT_INVERTER=driver, KIT_ADDER=adder)
        if found is None:
            record("kit_adder_edges_against_second_simulation", False, why)
        else:
            kit = kit_state.edges
            pairs = [(kit["COUT"][0], found["cout_rise_ps"]), (kit["COUT"][1], found["cout_fall_ps"]),
                     (kit["SUM"][0], found["sum_rise_ps"]), (kit["SUM"][1], found["sum_fall_ps"])]
            record("kit_adder_edges_against_second_simulation",
                   all(abs(second / first - 1) < SECOND_TOLERANCE for first, second in pairs),
                   "bench " + " ".join(f"{first:.1f}" for first, _ in pairs) +
                   " ps, second " + " ".join(f"{second:.1f}" for _, second in pairs) + " ps")

        slews = ("cout_slew_rise_ps", "cout_slew_fall_ps", "sum_slew_rise_ps", "sum_slew_fall_ps")
        found, why = second_deck(SECOND_TG_DECK, work, names + slews + ("energy_fJ",), KIT_INVERTER=driver,
                                 OUR_ADDER=ours)
        if found is None:
            record("tg_adder_against_second_simulation", False, why)
            return
        edges, slew = bench_state.edges, bench_state.slews
        pairs = [(edges["COUT"][0], found["cout_rise_ps"]), (edges["COUT"][1], found["cout_fall_ps"]),
                 (edges["SUM"][0], found["sum_rise_ps"]), (edges["SUM"][1], found["sum_fall_ps"])]
        record("tg_adder_edges_against_second_simulation", all(agrees(*pair) for pair in pairs),
               "bench " + " ".join(f"{first:.1f}" for first, _ in pairs) +
               " ps, second " + " ".join(f"{second:.1f}" for _, second in pairs) + " ps")
        pairs = [(slew["COUT"][0], found["cout_slew_rise_ps"]), (slew["COUT"][1], found["cout_slew_fall_ps"]),
                 (slew["SUM"][0], found["sum_slew_rise_ps"]), (slew["SUM"][1], found["sum_slew_fall_ps"])]
        record("tg_adder_slews_against_second_simulation", all(agrees(*pair) for pair in pairs),
               "bench " + " ".join(f"{first:.1f}" for first, _ in pairs) +
               " ps, second " + " ".join(f"{second:.1f}" for _, second in pairs) + " ps")
        record("tg_adder_energy_against_second_simulation",
               abs(found["energy_fJ"] / bench_state.energy_fJ - 1) < SECOND_TOLERANCE,
               f"bench {bench_state.energy_fJ:.2f} fJ, second {found['energy_fJ']:.2f} fJ")

        # A, a_b, h, h_b, COUT and SUM switch in the adder, and Y of A's driver.
        charge = bench_state.energy_fJ / bench["supply"]
        hand = switching_charge_fC([(ours, {"A", "a_b", "h", "h_b", "COUT", "SUM"}), (driver, {"Y"})], bench)
        ratio = charge / hand
        record("tg_adder_charge_against_hand", 1 / HAND_FACTOR < ratio < HAND_FACTOR,
               f"bench {charge:.1f} fC, hand {hand:.1f} fC")


def main():
    template = tomllib.loads((ROOT / "tech" / "em12t.toml").read_text())
    settings = tomllib.loads((ROOT / "benches" / "sizing.toml").read_text())
    selection_cases()
    side_state_cases()
    reader_cases(settings)
    deck_cases(settings)
    plan_cases(template, settings)
    trial_layout_cases(template)
    extracted_cases(template, settings)
    adder_cases(template, settings)
    passed = results.count(True)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
