#include "multiplier.h"

#include <algorithm>
#include <deque>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace em12t::multgen {

namespace {

struct Dot {
    std::string net;
    bool one = false;  // the Baugh-Wooley constant
};

using Column = std::deque<Dot>;

std::string bit(const std::string &bus, int index) { return bus + "[" + std::to_string(index) + "]"; }

class Builder {
public:
    explicit Builder(Multiplier &multiplier) : multiplier_(multiplier) {}

    void add(Kind kind, const std::string &name, std::vector<std::pair<std::string, std::string>> pins) {
        multiplier_.instances.push_back({kind, name, std::move(pins), stage_});
    }

    void set_stage(int stage) { stage_ = stage; }

    // SUM = AOI21(A, B, NOR2(A, B)), COUT = AND2(A, B)
    std::pair<std::string, std::string> half_adder(const std::string &prefix, const std::string &a,
                                                   const std::string &b, const std::string &sum) {
        std::string carry = prefix + "_carry";
        add(Kind::Nor2, prefix + "_nor2", {{"A", a}, {"B", b}, {"Y", prefix + "_nor"}});
        add(Kind::Aoi21, prefix + "_aoi21", {{"A1", a}, {"A2", b}, {"B1", prefix + "_nor"}, {"Y", sum}});
        add(Kind::And2, prefix + "_and2", {{"A", a}, {"B", b}, {"X", carry}});
        return {sum, carry};
    }

    // A + B + 1: SUM = OAI21(A, B, NAND2(A, B)), COUT = INV(NOR2(A, B))
    std::pair<std::string, std::string> plus_one_adder(const std::string &prefix, const std::string &a,
                                                       const std::string &b, const std::string &sum,
                                                       const std::string &carry) {
        add(Kind::Nand2, prefix + "_nand2", {{"A", a}, {"B", b}, {"Y", prefix + "_nand"}});
        add(Kind::Oai21, prefix + "_oai21", {{"A1", a}, {"A2", b}, {"B1", prefix + "_nand"}, {"Y", sum}});
        add(Kind::Nor2, prefix + "_nor2", {{"A", a}, {"B", b}, {"Y", prefix + "_nor"}});
        add(Kind::Inv, prefix + "_inv", {{"A", prefix + "_nor"}, {"Y", carry}});
        return {sum, carry};
    }

    std::pair<std::string, std::string> full_adder(Kind kind, const std::string &name, const std::string &a,
                                                   const std::string &b, const std::string &c,
                                                   const std::string &sum, const std::string &carry) {
        add(kind, name, {{"A", a}, {"B", b}, {"CIN", c}, {"COUT", carry}, {"SUM", sum}});
        return {sum, carry};
    }

private:
    Multiplier &multiplier_;
    int stage_ = 0;
};

Dot take(Column &column, bool allow_one, int col) {
    auto found = std::find_if(column.begin(), column.end(), [&](const Dot &dot) { return allow_one || !dot.one; });
    if (found == column.end())
        throw std::logic_error("column " + std::to_string(col) + " ran out of bits for its adders");
    Dot dot = *found;
    column.erase(found);
    return dot;
}

std::vector<int> heights(const std::vector<Column> &columns) {
    std::vector<int> result;
    for (const auto &column : columns)
        result.push_back(static_cast<int>(column.size()));
    return result;
}

void rename_net(Multiplier &multiplier, const std::string &from, const std::string &to) {
    for (auto &instance : multiplier.instances)
        for (auto &pin : instance.pins)
            if (pin.second == from)
                pin.second = to;
}

}  // namespace

CellSet em12t_cells() {
    return {"em12t",
            {"em12t_and2_1", "em12t_nand2_1", "em12t_nor2_1", "em12t_aoi21_1", "em12t_oai21_1", "em12t_inv_1",
             "em12t_buf_1", "em12t_tie_1", "em12t_fatg_1", "em12t_fa_1"}};
}

CellSet em12t_cells(const std::string &tree_adder) {
    CellSet cells = em12t_cells();
    if (tree_adder == "fa")
        cells.names[static_cast<int>(Kind::TreeAdder)] = "em12t_fa_1";
    else if (tree_adder != "fatg")
        throw std::invalid_argument("unknown tree adder '" + tree_adder + "': give fatg or fa");
    return cells;
}

CellSet kit_cells() {
    return {"sky130_fd_sc_hd",
            {"sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1",
             "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__fa_1",
             "sky130_fd_sc_hd__fa_1"}};
}

std::vector<int> dadda_targets(int tallest) {
    std::vector<int> targets;
    for (int height = 2; height < tallest; height = height * 3 / 2)
        targets.push_back(height);
    std::reverse(targets.begin(), targets.end());
    return targets;
}

std::vector<std::string> outputs(Kind kind) {
    switch (kind) {
    case Kind::And2:
    case Kind::Buf:
        return {"X"};
    case Kind::Tie:
        return {"HI", "LO"};
    case Kind::TreeAdder:
    case Kind::FinalAdder:
        return {"COUT", "SUM"};
    default:
        return {"Y"};
    }
}

Multiplier build(int bits) {
    if (bits < 2)
        throw std::invalid_argument("the operands need at least 2 bits, not " + std::to_string(bits));

    Multiplier multiplier;
    multiplier.bits = bits;
    const int width = 2 * bits;
    const int sign = bits - 1;
    Builder builder(multiplier);
    std::vector<Column> columns(width);

    // OPERAND BUFFERS
    for (const char *operand : {"A", "B"}) {
        std::string lower(1, static_cast<char>(operand[0] - 'A' + 'a'));
        for (int i = 0; i < bits; ++i)
            builder.add(Kind::Buf, "buf_" + lower + std::to_string(i),
                        {{"A", bit(operand, i)}, {"X", lower + std::to_string(i) + "_buf"}});
    }

    // PARTIAL PRODUCTS
    // The constant at column N goes in front, so that the column's first full adder takes it.
    columns[bits].push_back({"", true});
    for (int i = 0; i < bits; ++i)
        for (int j = 0; j < bits; ++j) {
            std::string term = "a" + std::to_string(i) + "_b" + std::to_string(j);
            std::string net = "pp_" + term;
            bool inverted = (i == sign) != (j == sign);
            builder.add(inverted ? Kind::Nand2 : Kind::And2, (inverted ? "nand_" : "and_") + term,
                        {{"A", "a" + std::to_string(i) + "_buf"},
                         {"B", "b" + std::to_string(j) + "_buf"},
                         {inverted ? "Y" : "X", net}});
            columns[i + j].push_back({net, false});
        }
    multiplier.heights.push_back(heights(columns));
    int tallest = *std::max_element(multiplier.heights[0].begin(), multiplier.heights[0].end());
    multiplier.targets = dadda_targets(tallest);

    // DADDA TREE
    for (std::size_t index = 0; index < multiplier.targets.size(); ++index) {
        const int stage = static_cast<int>(index) + 1;
        const int target = multiplier.targets[index];
        builder.set_stage(stage);
        std::vector<Column> sums(width), carries(width);
        int carries_in = 0;
        for (int col = 0; col < width; ++col) {
            Column &dots = columns[col];
            int height = static_cast<int>(dots.size()) + carries_in;
            int adders = 0;
            while (height > target) {
                if (col + 1 >= width)
                    throw std::logic_error("a carry would leave the product at stage " + std::to_string(stage));
                std::string prefix = "s" + std::to_string(stage) + "_c" + std::to_string(col) + "_" +
                                     std::to_string(adders);
                std::pair<std::string, std::string> out;
                if (height == target + 1) {
                    Dot a = take(dots, false, col);
                    Dot b = take(dots, false, col);
                    out = builder.half_adder(prefix, a.net, b.net, prefix + "_sum");
                    height -= 1;
                } else {
                    Dot a = take(dots, true, col);
                    Dot b = take(dots, true, col);
                    Dot c = take(dots, true, col);
                    if (a.one || b.one || c.one) {
                        std::vector<std::string> real;
                        for (const Dot *dot : {&a, &b, &c})
                            if (!dot->one)
                                real.push_back(dot->net);
                        out = builder.plus_one_adder(prefix, real[0], real[1], prefix + "_sum", prefix + "_carry");
                    } else {
                        out = builder.full_adder(Kind::TreeAdder, prefix + "_fa", a.net, b.net, c.net,
                                                 prefix + "_sum", prefix + "_carry");
                    }
                    height -= 2;
                }
                sums[col].push_back({out.first, false});
                carries[col + 1].push_back({out.second, false});
                ++adders;
            }
            carries_in = adders;
        }
        for (int col = 0; col < width; ++col) {
            columns[col].insert(columns[col].end(), sums[col].begin(), sums[col].end());
            columns[col].insert(columns[col].end(), carries[col].begin(), carries[col].end());
        }
        multiplier.heights.push_back(heights(columns));
    }

    // RIPPLE ADDER
    builder.set_stage(multiplier.final_stage());
    if (columns[0].size() != 1 || columns[0][0].one)
        throw std::logic_error("column 0 must leave the tree as one product bit");
    rename_net(multiplier, columns[0][0].net, bit("P", 0));

    builder.add(Kind::Tie, "tie_cin", {{"HI", ""}, {"LO", "cin"}});
    std::string carry = "cin";
    for (int col = 1; col < width - 1; ++col) {
        Column &dots = columns[col];
        if (dots.size() != 2)
            throw std::logic_error("column " + std::to_string(col) + " leaves the tree with " +
                                   std::to_string(dots.size()) + " bits, not 2");
        std::string prefix = "add_c" + std::to_string(col);
        if (dots[0].one || dots[1].one) {
            const Dot &real = dots[0].one ? dots[1] : dots[0];
            carry = builder.plus_one_adder(prefix, real.net, carry, bit("P", col), prefix + "_cout").second;
        } else {
            carry = builder.full_adder(Kind::FinalAdder, prefix + "_fa", dots[0].net, dots[1].net, carry,
                                       bit("P", col), prefix + "_cout").second;
        }
    }
    if (!columns[width - 1].empty())
        throw std::logic_error("column " + std::to_string(width - 1) + " holds bits beside its constant");

    // The constant at column 2N-1 inverts the top bit; the carry out of the product is dropped.
    builder.add(Kind::Inv, "inv_p" + std::to_string(width - 1), {{"A", carry}, {"Y", bit("P", width - 1)}});
    return multiplier;
}

std::string verilog(const Multiplier &multiplier, const CellSet &cells, const std::string &module,
                    const std::string &command) {
    const int bits = multiplier.bits;
    std::ostringstream out;
    out << "// Generated by " << command << "; do not edit.\n"
        << "// Signed " << bits << "x" << bits << " multiplier in " << cells.library
        << " cells: Baugh-Wooley partial products, a Dadda tree and a ripple adder.\n"
        << "module " << module << " (A, B, P);\n"
        << "    input  [" << bits - 1 << ":0] A;\n"
        << "    input  [" << bits - 1 << ":0] B;\n"
        << "    output [" << 2 * bits - 1 << ":0] P;\n\n";

    std::vector<std::string> wires;
    std::set<std::string> seen;
    for (const auto &instance : multiplier.instances)
        for (const auto &pin : instance.pins) {
            const std::string &net = pin.second;
            if (net.empty() || net.find('[') != std::string::npos || !seen.insert(net).second)
                continue;
            wires.push_back(net);
        }
    for (const auto &wire : wires)
        out << "    wire " << wire << ";\n";

    static const char *headings[] = {"OPERANDS AND PARTIAL PRODUCTS", "TREE STAGE", "RIPPLE ADDER"};
    int stage = -1;
    for (const auto &instance : multiplier.instances) {
        if (instance.stage != stage) {
            stage = instance.stage;
            out << "\n    // ";
            if (stage == 0)
                out << headings[0];
            else if (stage == multiplier.final_stage())
                out << headings[2];
            else
                out << headings[1] << " " << stage << ", HEIGHT " << multiplier.targets[stage - 1];
            out << "\n";
        }
        out << "    " << cells.names[static_cast<int>(instance.kind)] << " " << instance.name << " (";
        for (std::size_t index = 0; index < instance.pins.size(); ++index)
            out << (index ? ", " : "") << "." << instance.pins[index].first << "(" << instance.pins[index].second
                << ")";
        out << ");\n";
    }
    out << "\nendmodule\n";
    return out.str();
}

std::string count_table(const Multiplier &multiplier, const CellSet &cells) {
    const int stages = multiplier.final_stage() + 1;
    // The kit's fa_1 stands for both adders, so rows are per cell name, in the order of the kinds.
    std::vector<std::pair<std::string, std::vector<int>>> counts;
    for (int kind = 0; kind < kind_count; ++kind) {
        std::vector<int> row(stages);
        for (const auto &instance : multiplier.instances)
            if (static_cast<int>(instance.kind) == kind)
                ++row[instance.stage];
        if (std::all_of(row.begin(), row.end(), [](int count) { return count == 0; }))
            continue;
        auto same = std::find_if(counts.begin(), counts.end(),
                                 [&](const auto &entry) { return entry.first == cells.names[kind]; });
        if (same == counts.end())
            counts.push_back({cells.names[kind], row});
        else
            for (int stage = 0; stage < stages; ++stage)
                same->second[stage] += row[stage];
    }

    std::vector<std::vector<std::string>> rows;
    std::vector<std::string> head{"cell", "operands"};
    for (int stage = 1; stage < multiplier.final_stage(); ++stage)
        head.push_back("stage " + std::to_string(stage) + " (" + std::to_string(multiplier.targets[stage - 1]) +
                       ")");
    head.push_back("ripple adder");
    head.push_back("total");
    rows.push_back(head);
    std::vector<int> totals(stages + 1);
    for (const auto &[name, row] : counts) {
        std::vector<std::string> line{name};
        int total = 0;
        for (int stage = 0; stage < stages; ++stage) {
            line.push_back(std::to_string(row[stage]));
            total += row[stage];
            totals[stage] += row[stage];
        }
        line.push_back(std::to_string(total));
        totals[stages] += total;
        rows.push_back(line);
    }
    std::vector<std::string> last{"all cells"};
    for (int value : totals)
        last.push_back(std::to_string(value));
    rows.push_back(last);

    std::vector<std::size_t> widths(head.size());
    for (const auto &row : rows)
        for (std::size_t index = 0; index < row.size(); ++index)
            widths[index] = std::max(widths[index], row[index].size());
    std::ostringstream out;
    auto rule = [&] {
        for (std::size_t index = 0; index < widths.size(); ++index)
            out << (index ? " " : "") << std::string(widths[index], '=');
        out << "\n";
    };
    rule();
    for (std::size_t line = 0; line < rows.size(); ++line) {
        for (std::size_t index = 0; index < rows[line].size(); ++index) {
            const std::string &cell = rows[line][index];
            std::string pad(widths[index] - cell.size(), ' ');
            out << (index ? " " : "") << (index ? pad + cell : cell + pad);
        }
        out << "\n";
        if (line == 0)
            rule();
    }
    rule();
    return out.str();
}

}  // namespace em12t::multgen
