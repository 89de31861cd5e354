#include <gtest/gtest.h>

#include "multiplier.h"

#include <map>
#include <numeric>
#include <regex>
#include <set>
#include <stdexcept>

using namespace em12t::multgen;

namespace {

std::map<Kind, int> kinds(const Multiplier &multiplier) {
    std::map<Kind, int> counts;
    for (const auto &instance : multiplier.instances)
        ++counts[instance.kind];
    return counts;
}

bool is_output(const Instance &instance, const std::string &pin) {
    for (const auto &name : outputs(instance.kind))
        if (name == pin)
            return true;
    return false;
}

}  // namespace

// DADDA SCHEDULE
TEST(Multgen, DaddaTargets) {
    EXPECT_EQ(dadda_targets(8), (std::vector<int>{6, 4, 3, 2}));
    EXPECT_EQ(dadda_targets(16), (std::vector<int>{13, 9, 6, 4, 3, 2}));
    EXPECT_EQ(dadda_targets(9), (std::vector<int>{6, 4, 3, 2}));
    EXPECT_EQ(dadda_targets(10), (std::vector<int>{9, 6, 4, 3, 2}));
    EXPECT_TRUE(dadda_targets(2).empty());
    EXPECT_EQ(dadda_targets(3), (std::vector<int>{2}));
}

// Column heights worked out column by column from the plan's stage heights: columns 0 to 2N-1, the constant
// at column N counted as a bit, the one at column 2N-1 not.
TEST(Multgen, HeightsAfterEachStage8) {
    Multiplier multiplier = build(8);
    std::vector<std::vector<int>> hand{
        {1, 2, 3, 4, 5, 6, 7, 8, 8, 6, 5, 4, 3, 2, 1, 0},
        {1, 2, 3, 4, 5, 6, 6, 6, 6, 6, 6, 4, 3, 2, 1, 0},
        {1, 2, 3, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 2, 1, 0},
        {1, 2, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 1, 0},
        {1, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 0},
    };
    EXPECT_EQ(multiplier.targets, (std::vector<int>{6, 4, 3, 2}));
    EXPECT_EQ(multiplier.heights, hand);
}

TEST(Multgen, HeightsAfterEachStage16) {
    Multiplier multiplier = build(16);
    std::vector<std::vector<int>> hand{
        {1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 16, 14, 13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0},
        {1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 13, 13, 13, 13, 13, 13, 13, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0},
        {1, 2, 3, 4, 5, 6, 7, 8, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 9, 7, 6, 5, 4, 3, 2, 1, 0},
        {1, 2, 3, 4, 5, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 6, 4, 3, 2, 1, 0},
        {1, 2, 3, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 2, 1, 0},
        {1, 2, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 3, 1, 0},
        {1, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 0},
    };
    EXPECT_EQ(multiplier.targets, (std::vector<int>{13, 9, 6, 4, 3, 2}));
    EXPECT_EQ(multiplier.heights, hand);
}

// CELL COUNTS
// Hand count for N = 8: 6 half adders, 35 full adders and one plus-one half adder in the tree,
// 14 ripple adders, 16 operand buffers, and the inverter of the top bit.
TEST(Multgen, CellCounts8) {
    std::map<Kind, int> hand{
        {Kind::And2, 50 + 6}, {Kind::Nand2, 14 + 1}, {Kind::Nor2, 6 + 1}, {Kind::Aoi21, 6},
        {Kind::Oai21, 1},     {Kind::Inv, 1 + 1},    {Kind::Buf, 16},     {Kind::Tie, 1},
        {Kind::TreeAdder, 35}, {Kind::FinalAdder, 14},
    };
    EXPECT_EQ(kinds(build(8)), hand);
}

// N = 16: 14 half adders, 195 full adders and one plus-one half adder, 30 ripple adders.
TEST(Multgen, CellCounts16) {
    std::map<Kind, int> hand{
        {Kind::And2, 226 + 14}, {Kind::Nand2, 30 + 1}, {Kind::Nor2, 14 + 1}, {Kind::Aoi21, 14},
        {Kind::Oai21, 1},       {Kind::Inv, 1 + 1},    {Kind::Buf, 32},      {Kind::Tie, 1},
        {Kind::TreeAdder, 195}, {Kind::FinalAdder, 30},
    };
    EXPECT_EQ(kinds(build(16)), hand);
}

TEST(Multgen, CellsPerStage8) {
    Multiplier multiplier = build(8);
    std::map<int, int> adders;
    for (const auto &instance : multiplier.instances)
        if (instance.kind == Kind::TreeAdder || instance.kind == Kind::Oai21)
            ++adders[instance.stage];
    EXPECT_EQ(adders, (std::map<int, int>{{1, 4}, {2, 12}, {3, 9}, {4, 11}}));
}

// WORKING ROLES
// Every input is driven and every output read, but the tie's HI; every row cell but tap and fill appears.
TEST(Multgen, EveryCellWorks) {
    for (int bits : {2, 3, 4, 8, 16}) {
        Multiplier multiplier = build(bits);
        std::set<std::string> driven, read;
        for (int index = 0; index < bits; ++index) {
            driven.insert("A[" + std::to_string(index) + "]");
            driven.insert("B[" + std::to_string(index) + "]");
        }
        for (int index = 0; index < 2 * bits; ++index)
            read.insert("P[" + std::to_string(index) + "]");
        for (const auto &instance : multiplier.instances)
            for (const auto &[pin, net] : instance.pins) {
                if (is_output(instance, pin)) {
                    EXPECT_TRUE(driven.insert(net).second || net.empty()) << net << " has two drivers";
                } else {
                    read.insert(net);
                }
            }
        for (const auto &instance : multiplier.instances)
            for (const auto &[pin, net] : instance.pins) {
                if (!is_output(instance, pin)) {
                    EXPECT_TRUE(driven.count(net)) << instance.name << "." << pin << " is not driven";
                } else if (!(instance.kind == Kind::Tie && pin == "HI")) {
                    EXPECT_TRUE(read.count(net)) << instance.name << "." << pin << " is not read";
                }
            }
        for (int index = 0; index < 2 * bits; ++index)
            EXPECT_TRUE(driven.count("P[" + std::to_string(index) + "]")) << "P[" << index << "] is not driven";
        // Below 4 bits the tree has no full adder that is not the plus-one adder.
        if (bits >= 4) {
            EXPECT_EQ(kinds(multiplier).size(), static_cast<std::size_t>(kind_count)) << bits << " bits";
        }
    }
}

TEST(Multgen, TooFewBitsFail) {
    EXPECT_THROW(build(1), std::invalid_argument);
    EXPECT_THROW(build(0), std::invalid_argument);
    EXPECT_THROW(build(-4), std::invalid_argument);
    EXPECT_NO_THROW(build(2));
}

// WRITER
TEST(Multgen, NetlistNamesTheCommandAndCells) {
    Multiplier multiplier = build(8);
    std::string text = verilog(multiplier, em12t_cells(), "mult8", "em12t-multgen --bits 8");
    EXPECT_EQ(text.substr(0, text.find('\n')), "// Generated by em12t-multgen --bits 8; do not edit.");
    EXPECT_NE(text.find("em12t_and2_1 and_a0_b0 (.A(a0_buf), .B(b0_buf), .X(P[0]));"), std::string::npos);
    EXPECT_NE(text.find("em12t_inv_1 inv_p15 (.A(add_c14_cout), .Y(P[15]));"), std::string::npos);
    EXPECT_NE(text.find("em12t_fa_1 add_c1_fa (.A("), std::string::npos);
    EXPECT_NE(text.find(".CIN(cin)"), std::string::npos);

    std::string kit = verilog(multiplier, kit_cells(), "mult8_kit", "em12t-multgen --bits 8 --kit");
    EXPECT_EQ(kit.find("em12t_"), std::string::npos);
    EXPECT_NE(kit.find("sky130_fd_sc_hd__conb_1 tie_cin (.HI(), .LO(cin));"), std::string::npos);
    EXPECT_NE(kit.find("sky130_fd_sc_hd__a21oi_1 s"), std::string::npos);
}

// Each tree stage's heading names the height that stage reduces to.
TEST(Multgen, StageHeadingsNameTheirOwnHeight) {
    std::regex heading(R"(// TREE STAGE (\d+), HEIGHT (\d+))");
    for (const auto &[bits, hand] : std::map<int, std::vector<int>>{{8, {6, 4, 3, 2}}, {16, {13, 9, 6, 4, 3, 2}}}) {
        std::string text = verilog(build(bits), em12t_cells(), "mult", "em12t-multgen");
        std::vector<int> stages, heights;
        for (std::sregex_iterator match(text.begin(), text.end(), heading), end; match != end; ++match) {
            stages.push_back(std::stoi((*match)[1]));
            heights.push_back(std::stoi((*match)[2]));
        }
        std::vector<int> numbered(hand.size());
        std::iota(numbered.begin(), numbered.end(), 1);
        EXPECT_EQ(stages, numbered) << bits << " bits";
        EXPECT_EQ(heights, hand) << bits << " bits";
    }
}

TEST(Multgen, CountTableMergesTheKitAdders) {
    Multiplier multiplier = build(8);
    std::string ours = count_table(multiplier, em12t_cells());
    std::string kit = count_table(multiplier, kit_cells());
    EXPECT_NE(ours.find("em12t_fatg_1         0           3          12           9          11            0    35"),
              std::string::npos)
        << ours;
    EXPECT_NE(kit.find("sky130_fd_sc_hd__fa_1           0           3          12           9          11           14    49"),
              std::string::npos)
        << kit;
    EXPECT_NE(ours.find("all cells           80          13          18          12          14           16   153"),
              std::string::npos)
        << ours;
}

// The Wallace variant keeps every cell of the TG-mult but puts the mirror adder in the tree: 35 tree
// adders and 14 ripple adders, all em12t_fa_1.
TEST(Multgen, WallaceCountsPutTheMirrorAdderInTheTree) {
    Multiplier multiplier = build(8);
    std::string wallace = count_table(multiplier, em12t_cells("fa"));
    EXPECT_EQ(wallace.find("em12t_fatg_1"), std::string::npos) << wallace;
    EXPECT_NE(wallace.find("em12t_fa_1           0           3          12           9          11           14    49"),
              std::string::npos)
        << wallace;
    EXPECT_NE(wallace.find("all cells           80          13          18          12          14           16   153"),
              std::string::npos)
        << wallace;
    EXPECT_EQ(count_table(multiplier, em12t_cells("fatg")), count_table(multiplier, em12t_cells()));
}

TEST(Multgen, UnknownTreeAdderFails) {
    EXPECT_THROW(em12t_cells("fa_1"), std::invalid_argument);
    EXPECT_THROW(em12t_cells(""), std::invalid_argument);
    try {
        em12t_cells("tg");
        FAIL() << "no error";
    } catch (const std::invalid_argument &error) {
        EXPECT_STREQ(error.what(), "unknown tree adder 'tg': give fatg or fa");
    }
}
