#pragma once

#include <array>
#include <string>
#include <utility>
#include <vector>

namespace em12t::multgen {

enum class Kind { And2, Nand2, Nor2, Aoi21, Oai21, Inv, Buf, Tie, TreeAdder, FinalAdder };
constexpr int kind_count = 10;

struct Instance {
    Kind kind;
    std::string name;
    std::vector<std::pair<std::string, std::string>> pins;  // pin, net
    int stage;  // 0 operands, 1.. tree stages, last the final adder
};

struct Multiplier {
    int bits = 0;
    std::vector<int> targets;               // Dadda heights, one per tree stage
    std::vector<std::vector<int>> heights;  // per column: before the tree, then after each stage
    std::vector<Instance> instances;

    int final_stage() const { return static_cast<int>(targets.size()) + 1; }
};

struct CellSet {
    std::string library;
    std::array<std::string, kind_count> names;
};

CellSet em12t_cells();
CellSet kit_cells();

// em12t cells with the named tree adder: "fatg" (em12t_fatg_1, the TG-mult) or "fa" (em12t_fa_1, the
// Wallace variant). Any other name throws std::invalid_argument.
CellSet em12t_cells(const std::string &tree_adder);

// Dadda's sequence 2, 3, 4, 6, 9, 13 ... below the tallest column, tallest first.
std::vector<int> dadda_targets(int tallest);

Multiplier build(int bits);

// Signal pins that a cell of this kind drives.
std::vector<std::string> outputs(Kind kind);

std::string verilog(const Multiplier &multiplier, const CellSet &cells, const std::string &module,
                    const std::string &command);

// Instances of each kind per stage, as an RST table.
std::string count_table(const Multiplier &multiplier, const CellSet &cells);

}  // namespace em12t::multgen
