#include <algorithm>
#include <map>
#include <set>

#include "placer.h"

namespace em12t {

std::vector<int> occupiedColumns(const std::vector<int> &column) {
    std::set<int> occupied(column.begin(), column.end());
    return {occupied.begin(), occupied.end()};
}

bool isCutColumn(const Subcircuit &circuit, const std::vector<int> &column, int at) {
    std::set<std::string> nGates, pGates;
    for (size_t d = 0; d < circuit.devices.size(); ++d)
        if (column[d] == at) (circuit.devices[d].row == Row::N ? nGates : pGates).insert(circuit.devices[d].gate);
    for (const std::string &gate : nGates)
        for (const std::string &other : pGates)
            if (gate != other) return true;
    return false;
}

namespace {

// Column of each row's device, for the rows that have one there
std::map<int, std::map<Row, int>> byColumn(const Subcircuit &circuit, const std::vector<int> &column) {
    std::map<int, std::map<Row, int>> found;
    for (size_t d = 0; d < circuit.devices.size(); ++d) found[column[d]][circuit.devices[d].row] = static_cast<int>(d);
    return found;
}

}  // namespace

CompactedForm compactedForm(const Subcircuit &circuit, const std::vector<int> &column) {
    const std::vector<int> occupied = occupiedColumns(column);
    std::map<int, int> rankOf;
    for (size_t r = 0; r < occupied.size(); ++r) rankOf[occupied[r]] = static_cast<int>(r);
    const auto rows = byColumn(circuit, column);

    CompactedForm form;
    for (int c : column) form.rank.push_back(rankOf.at(c));
    for (size_t r = 0; r + 1 < occupied.size(); ++r) {
        const auto &left = rows.at(occupied[r]), &right = rows.at(occupied[r + 1]);
        bool bothSides = false;
        for (Row row : {Row::N, Row::P}) bothSides = bothSides || (left.count(row) && right.count(row));
        form.gaps.push_back(!bothSides ? Gap::Open : occupied[r + 1] == occupied[r] + 1 ? Gap::Shared : Gap::Break);
    }
    return form;
}

CompactedForm mirroredForm(const CompactedForm &form) {
    CompactedForm mirror;
    const int last = static_cast<int>(form.gaps.size());
    for (int r : form.rank) mirror.rank.push_back(last - r);
    mirror.gaps.assign(form.gaps.rbegin(), form.gaps.rend());
    return mirror;
}

// Each column takes the greatest of its distances: shared or open from its left neighbour (cut beside a
// cut column) and a diffusion break from the last device of each of its rows that it does not share a
// diffusion with. A spare column adds its width to its gap.
void compact(const Template &tech, const Subcircuit &circuit, Placement &placement) {
    const GatePlacement &gates = tech.gates;
    const std::vector<int> occupied = occupiedColumns(placement.column);
    const auto rows = byColumn(circuit, placement.column);
    auto spares = [&](int gap) { return static_cast<Coord>(std::count(placement.spares.begin(), placement.spares.end(), gap)); };

    placement.columnX.assign(placement.lastColumn + 1, 0);
    std::map<Row, int> lastOfRow;
    for (size_t r = 0; r < occupied.size(); ++r) {
        const int c = occupied[r];
        Coord x = gates.edge;
        if (r > 0) {
            const int previous = occupied[r - 1];
            bool cut = isCutColumn(circuit, placement.column, c) || isCutColumn(circuit, placement.column, previous);
            x = placement.columnX[previous] + (cut ? gates.cut : gates.shared);
        }
        for (const auto &[row, device] : rows.at(c)) {
            auto before = lastOfRow.find(row);
            if (before != lastOfRow.end() && before->second != c - 1)
                x = std::max(x, placement.columnX[before->second] + gates.diffusionBreak);
            lastOfRow[row] = c;
        }
        placement.columnX[c] = x + gates.spare * spares(static_cast<int>(r));
    }
    placement.width = placement.columnX[occupied.back()] + gates.edge + gates.spare * spares(static_cast<int>(occupied.size()));
    placement.sites = static_cast<int>((placement.width + tech.siteWidth - 1) / tech.siteWidth);
}

}  // namespace em12t
