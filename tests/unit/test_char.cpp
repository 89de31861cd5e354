#include <gtest/gtest.h>

#include "char.h"

#include <algorithm>
#include <regex>
#include <set>
#include <stdexcept>

using namespace em12t::character;

namespace {

std::string cases(const std::string &name) { return std::string(SOURCE_DIR) + "/tests/cases/" + name; }

Settings small() {
    Settings settings;
    settings.slews = {0.01, 0.1};
    settings.loads = {0.001, 0.01};
    settings.functions["test_adder"] = {{"COUT", "(A&B)|(A&CIN)|(B&CIN)"}, {"SUM", "A^B^CIN"}};
    return settings;
}

Table filled(double first) { return {{first, first + 1}, {first + 2, first + 3}}; }

}  // namespace

// FUNCTIONS
TEST(Character, ExpressionEvaluatesTheAdder) {
    Expression sum("A^B^CIN"), carry("(A&B)|(A&CIN)|(B&CIN)"), inverse("!A");
    EXPECT_TRUE(sum.evaluate({{"A", true}, {"B", false}, {"CIN", false}}));
    EXPECT_FALSE(sum.evaluate({{"A", true}, {"B", true}, {"CIN", false}}));
    EXPECT_TRUE(carry.evaluate({{"A", false}, {"B", true}, {"CIN", true}}));
    EXPECT_FALSE(inverse.evaluate({{"A", true}}));
    EXPECT_EQ(carry.names(), (std::vector<std::string>{"A", "B", "CIN"}));
}

TEST(Character, GarbledFunctionFails) {
    EXPECT_THROW(Expression("A&&B"), std::runtime_error);
    EXPECT_THROW(Expression("(A|B"), std::runtime_error);
    EXPECT_THROW(Expression("A&"), std::runtime_error);
    EXPECT_THROW(Expression("A B"), std::runtime_error);
}

// SIDE STATES
TEST(Character, NonUnateArcHasOneStatePerSideWithItsSense) {
    Cell cell = read_cell(cases("char_adder.spice"), "test_adder", small());
    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B", "CIN"}));
    std::vector<State> from_a;
    for (const auto &state : side_states(cell))
        if (state.pin == "A")
            from_a.push_back(state);
    ASSERT_EQ(from_a.size(), 4u);
    // SUM follows A when B equals CIN and inverts it otherwise; COUT follows A only when they differ.
    std::vector<std::string> whens;
    for (const auto &state : from_a) {
        whens.push_back(when(state.sides));
        bool equal = state.sides.at("B") == state.sides.at("CIN");
        ASSERT_EQ(state.toggled.size(), equal ? 1u : 2u);
        for (const auto &[output, rises] : state.toggled)
            EXPECT_EQ(rises, output == "COUT" ? true : equal) << output << " under " << when(state.sides);
    }
    EXPECT_EQ(whens, (std::vector<std::string>{"!B&!CIN", "!B&CIN", "B&!CIN", "B&CIN"}));
}

TEST(Character, OutputNotAPortOrReadingAnUnknownInputFails) {
    Settings settings = small();
    settings.functions["test_adder"] = {{"CARRY", "A&B"}};
    EXPECT_THROW(read_cell(cases("char_adder.spice"), "test_adder", settings), std::runtime_error);
    settings.functions["test_adder"] = {{"COUT", "A&D"}, {"SUM", "A"}};
    EXPECT_THROW(read_cell(cases("char_adder.spice"), "test_adder", settings), std::runtime_error);
    EXPECT_THROW(read_cell(cases("no_such_netlist.spice"), "test_adder", small()), std::runtime_error);
}

// NGSPICE OUTPUT
TEST(Character, ReaderReadsEveryNamedMeasure) {
    auto values = read_measures("Circuit: x\nM s0t0c0o0m1 1.55248E-10\nM v0 2.8E-10\nother line\n", {"s0t0c0o0m1", "v0"});
    EXPECT_DOUBLE_EQ(values.at("s0t0c0o0m1"), 1.55248e-10);
    EXPECT_DOUBLE_EQ(values.at("v0"), 2.8e-10);
}

TEST(Character, GarbledOrMissingMeasureFails) {
    EXPECT_THROW(read_measures("M s0t0c0o0m1 \n", {"s0t0c0o0m1"}), std::runtime_error);        // a failed meas
    EXPECT_THROW(read_measures("M s0t0c0o0m1 1.2e-10x\n", {"s0t0c0o0m1"}), std::runtime_error);
    EXPECT_THROW(read_measures("M s0t0c0o0m1 nan\n", {"s0t0c0o0m1"}), std::runtime_error);
    EXPECT_THROW(read_measures("M v0 1e-9\n", {"s0t0c0o0m1", "v0"}), std::runtime_error);
    EXPECT_THROW(read_measures("M v0 1e-9\nM v0 2e-9\n", {"v0"}), std::runtime_error);
    EXPECT_THROW(read_measures("", {"v0"}), std::runtime_error);
}

TEST(Character, DeckNamesEveryMeasureOnce) {
    Settings settings = small();
    settings.functions["test_adder"] = {{"COUT", "A&B"}, {"SUM", "A^B"}};
    Cell cell = read_cell(cases("char_adder.spice"), "test_adder", settings);
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    settings.models = "models.spice";
    // CIN changes neither output, so no deck can be written.
    EXPECT_THROW(write_deck(cell, corner, settings, "netlist.spice"), std::runtime_error);
    settings.functions["test_adder"] = {{"COUT", "A&B&CIN"}, {"SUM", "A^B^CIN"}};
    cell = read_cell(cases("char_adder.spice"), "test_adder", settings);
    Deck deck = write_deck(cell, corner, settings, "netlist.spice");
    size_t arcs = 0, states = side_states(cell).size(), points = 4;
    for (const auto &state : side_states(cell))
        arcs += state.toggled.size();
    // Per point and edge: the supply and input charge, and three crossings per output switched;
    // then the 8 leakage states.
    EXPECT_EQ(deck.names.size(), points * 2 * (2 * states + 3 * arcs) + 8);
    std::set<std::string> unique(deck.names.begin(), deck.names.end());
    EXPECT_EQ(unique.size(), deck.names.size());
    EXPECT_NE(deck.text.find(".option noinit"), std::string::npos);
}

// LEAKAGE
TEST(Character, WorstLeakageIsTheGreatestInEitherOrder) {
    std::vector<Leakage> states = {{{{"A", false}}, 1.5}, {{{"A", true}}, 4.0}};
    EXPECT_DOUBLE_EQ(worst_leakage(states).nW, 4.0);
    std::reverse(states.begin(), states.end());
    EXPECT_DOUBLE_EQ(worst_leakage(states).nW, 4.0);
    EXPECT_THROW(worst_leakage({}), std::runtime_error);
}

// VIEWS
TEST(Character, LibertyHoldsEveryGroupAndConditionalArcs) {
    Settings settings = small();
    Cell cell = read_cell(cases("char_adder.spice"), "test_adder", settings);
    cell.area = 28.152;
    Characterised entry{cell, {"tt_025C_1v80", "tt", 1.8, 25}, {}, {}, {}};
    entry.arcs.push_back({"SUM", "A", {{"B", false}, {"CIN", true}}, false, true,
                          filled(0.1), filled(0.2), filled(0.3), filled(0.4), filled(0.5), filled(0.6)});
    entry.arcs.push_back({"COUT", "A", {{"B", false}, {"CIN", true}}, true, false,
                          filled(1.1), filled(1.2), filled(1.3), filled(1.4), filled(1.5), filled(1.6)});
    for (const auto &pin : cell.inputs)
        entry.capacitance[pin] = {0.002, 0.003};
    entry.leakage = {{{{"A", false}, {"B", false}, {"CIN", false}}, 0.25}, {{{"A", true}, {"B", true}, {"CIN", true}}, 0.75}};
    std::string text = liberty({entry}, entry.corner, settings, "em12t__tt_025C_1v80");
    auto has = [&](const std::string &part) { return text.find(part) != std::string::npos; };
    EXPECT_TRUE(has("library (\"em12t__tt_025C_1v80\")"));
    EXPECT_TRUE(has("cell (\"test_adder\")"));
    EXPECT_TRUE(has("area : 28.152000;"));
    EXPECT_TRUE(has("cell_leakage_power : 0.75;"));
    EXPECT_TRUE(has("when : \"A&B&CIN\";"));
    EXPECT_TRUE(has("pg_type : primary_power;"));
    EXPECT_TRUE(has("capacitance : 0.003000;"));
    EXPECT_TRUE(has("function : \"A^B^CIN\";"));
    EXPECT_TRUE(has("timing_sense : negative_unate;\n                timing_type : combinational;\n                when : \"!B&CIN\";"));
    EXPECT_TRUE(has("timing_sense : positive_unate;\n                timing_type : combinational;\n                cell_rise"));
    EXPECT_TRUE(has("values (\"0.100000, 1.100000\", \\\n"));
    EXPECT_TRUE(has("slew_lower_threshold_pct_rise : 20;"));

    std::string functional = "// An adder.\nmodule test_adder (input A, input B, input CIN, output COUT, output SUM);\n"
                             "    assign SUM = A ^ B ^ CIN;\nendmodule\n";
    std::string model = verilog(functional, entry, settings);
    EXPECT_NE(model.find("if (B == 1'b0 && CIN == 1'b1) (A -=> SUM) = (0.1000, 0.2000);"), std::string::npos) << model;
    EXPECT_NE(model.find("(A +=> COUT) = (1.1000, 1.2000);"), std::string::npos) << model;
    EXPECT_LT(model.find("endspecify"), model.rfind("endmodule"));
    EXPECT_THROW(verilog("module test_adder;\n", entry, settings), std::runtime_error);
}

// TABLES
namespace {

// Measures for every name of the inverter's deck: each output crossing a given time after the
// input's own 50 % point, charges of 1 fC and leakage of 1 nA.
std::map<std::string, double> inverter_measures(const Settings &settings, const Deck &deck, double delay_ns) {
    std::map<std::string, double> values;
    for (const auto &name : deck.names) {
        std::smatch parts;
        std::regex pattern(R"(s\d+t(\d+)c\d+o\d+([mlh])\d)");
        double value = 1e-15;
        if (std::regex_match(name, parts, pattern)) {
            Transient run = transient(settings, std::stoi(parts[1]), 0);
            double middle = run.start + settings.delay_point * run.ramp + delay_ns;
            value = (parts[2] == "m" ? middle : parts[2] == "l" ? middle - 0.01 : middle + 0.01) * 1e-9;
        } else if (name[0] == 'v') {
            value = 1e-9;
        }
        values[name] = value;
    }
    return values;
}

}  // namespace

TEST(Character, OutputMayCrossBeforeItsInputButNotBeforeTheRampStarts) {
    Settings settings = small();
    settings.functions["test_inv"] = {{"Y", "!A"}};
    settings.models = "models.spice";
    Cell cell = read_cell(cases("char_inverter.spice"), "test_inv", settings);
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    Deck deck = write_deck(cell, corner, settings, "netlist.spice");
    // The fastest ramp is 0.01 / 0.6 ns, so nothing may cross more than half of it before the input.
    double limit = settings.delay_point * settings.slews[0] / (settings.slew_high - settings.slew_low);
    Characterised early = gather(cell, corner, settings, inverter_measures(settings, deck, -limit + 1e-4));
    EXPECT_NEAR(early.arcs.at(0).fall_delay[0][0], -limit + 1e-4, 1e-9);
    EXPECT_NEAR(early.arcs.at(0).fall_slew[0][0], 0.02, 1e-9);
    EXPECT_THROW(gather(cell, corner, settings, inverter_measures(settings, deck, -limit - 1e-4)), std::runtime_error);
}

// ENERGY PER EDGE
namespace {

// Supply charge per edge (ngspice's integral of i(vsupply), negative while the supply delivers) and
// leakage current per input state; every other measure as in inverter_measures.
std::map<std::string, double> energy_measures(const Settings &settings, const Deck &deck, double first_charge,
                                              double second_charge, const std::vector<double> &leakage) {
    auto values = inverter_measures(settings, deck, 0.05);
    std::regex charge(R"(s\d+t\d+c\d+q([12]))"), state(R"(v(\d+))");
    for (auto &[name, value] : values) {
        std::smatch parts;
        if (std::regex_match(name, parts, charge))
            value = parts[1] == "1" ? first_charge : second_charge;
        else if (std::regex_match(name, parts, state))
            value = leakage.at(std::stoul(parts[1]));
    }
    return values;
}

Characterised energies(const std::string &netlist, const std::string &name,
                       const std::vector<std::pair<std::string, std::string>> &outputs, double first_charge,
                       double second_charge, const std::vector<double> &leakage) {
    Settings settings = small();
    settings.functions[name] = outputs;
    settings.models = "models.spice";
    Cell cell = read_cell(cases(netlist), name, settings);
    Corner corner{"tt_025C_1v80", "tt", 1.8, 25};
    Deck deck = write_deck(cell, corner, settings, "netlist.spice");
    return gather(cell, corner, settings, energy_measures(settings, deck, first_charge, second_charge, leakage));
}

const Arc &arc_of(const Characterised &result, const std::string &output, const std::map<std::string, bool> &sides) {
    for (const auto &arc : result.arcs)
        if (arc.output == output && arc.pin == "A" && arc.sides == sides)
            return arc;
    throw std::runtime_error("no arc to " + output);
}

}  // namespace

// Expected values worked out from the convention. Windows: 0.01 / 0.6 + 1 + 60 * 0.001 = 1.0766667 ns at [0][0] and
// 0.1 / 0.6 + 1 + 60 * 0.01 = 1.7666667 ns at [1][1]. Leakage of 1 and 3 uA averages 2 uA, 3.6 uW,
// so 3.876 and 6.36 fJ. The load's CV2 is 3.24 fJ at 1 fF and 32.4 fJ at 10 fF. In pJ below.
TEST(Character, FallingOutputKeepsItsLoadEnergyAndEachEdgeItsOwnCharge) {
    // Input rise draws 20 fC (Y falls), input fall 50 fC (Y rises).
    auto result = energies("char_inverter.spice", "test_inv", {{"Y", "!A"}}, -20e-15, -50e-15, {1e-6, 3e-6});
    ASSERT_EQ(result.arcs.size(), 1u);
    const Arc &arc = result.arcs[0];
    EXPECT_FALSE(arc.positive);
    EXPECT_NEAR(arc.fall_energy[0][0], 0.036 - 0.003876, 1e-9);
    EXPECT_NEAR(arc.rise_energy[0][0], 0.090 - 0.003876 - 0.00324, 1e-9);
    EXPECT_NEAR(arc.fall_energy[1][1], 0.036 - 0.00636, 1e-9);
    EXPECT_NEAR(arc.rise_energy[1][1], 0.090 - 0.00636 - 0.0324, 1e-9);
}

TEST(Character, RisingOutputOnTheFirstEdgeLosesItsLoadEnergyThere) {
    // Input rise draws 60 fC (X rises), input fall 25 fC (X falls).
    auto result = energies("char_buffer.spice", "test_buf", {{"X", "A"}}, -60e-15, -25e-15, {1e-6, 3e-6});
    ASSERT_EQ(result.arcs.size(), 1u);
    const Arc &arc = result.arcs[0];
    EXPECT_TRUE(arc.positive);
    EXPECT_NEAR(arc.rise_energy[0][0], 0.108 - 0.003876 - 0.00324, 1e-9);
    EXPECT_NEAR(arc.fall_energy[0][0], 0.045 - 0.003876, 1e-9);
    EXPECT_NEAR(arc.rise_energy[1][1], 0.108 - 0.00636 - 0.0324, 1e-9);
    EXPECT_NEAR(arc.fall_energy[1][1], 0.045 - 0.00636, 1e-9);
}

// A from 0 to 1 under B = 0, CIN = 1 raises COUT and lowers SUM, so each output takes half of each
// edge. Leakage of 0.5 to 4 uA over the 8 states averages 2.25 uA, 4.05 uW, so 4.3605 fJ at [0][0].
TEST(Character, EdgeThatSwitchesTwoOutputsSharesItsEnergy) {
    std::vector<double> leakage;
    for (int state = 1; state <= 8; ++state)
        leakage.push_back(0.5e-6 * state);
    auto result = energies("char_adder.spice", "test_adder", {{"COUT", "(A&B)|(A&CIN)|(B&CIN)"}, {"SUM", "A^B^CIN"}},
                           -60e-15, -25e-15, leakage);
    const Arc &carry = arc_of(result, "COUT", {{"B", false}, {"CIN", true}});
    const Arc &sum = arc_of(result, "SUM", {{"B", false}, {"CIN", true}});
    EXPECT_TRUE(carry.positive);
    EXPECT_FALSE(sum.positive);
    double first = 0.108 - 0.0043605, second = 0.045 - 0.0043605;
    EXPECT_NEAR(carry.rise_energy[0][0], first / 2 - 0.00324, 1e-9);
    EXPECT_NEAR(carry.fall_energy[0][0], second / 2, 1e-9);
    EXPECT_NEAR(sum.fall_energy[0][0], first / 2, 1e-9);
    EXPECT_NEAR(sum.rise_energy[0][0], second / 2 - 0.00324, 1e-9);
}
