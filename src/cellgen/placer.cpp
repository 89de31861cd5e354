#include "placer.h"

#include <algorithm>
#include <functional>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

namespace em12t {

bool isSupply(const std::string &net) {
    return net == "VGND" || net == "VPWR" || net == "VNB" || net == "VPB";
}

// EULER BOUND
int eulerBound(const Template &tech, const Subcircuit &circuit) {
    int bound = 1;
    for (Row row : {Row::N, Row::P}) {
        // Devices of unequal width never share a diffusion (R11), so each width is its own graph.
        std::map<Coord, std::vector<const Device *>> byWidth;
        for (const Device &device : circuit.devices)
            if (device.row == row) byWidth[device.width].push_back(&device);
        int devices = 0, chains = 0;
        for (const auto &[width, members] : byWidth) {
            std::map<std::string, int> index;
            for (const Device *device : members)
                for (const std::string *net : {&device->drain, &device->source}) index.emplace(*net, static_cast<int>(index.size()));
            std::vector<int> parent(index.size()), degree(index.size(), 0);
            std::iota(parent.begin(), parent.end(), 0);
            std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
            for (const Device *device : members) {
                int a = index[device->drain], b = index[device->source];
                ++degree[a];
                ++degree[b];
                parent[root(a)] = root(b);
            }
            std::map<int, int> odd;
            for (size_t i = 0; i < parent.size(); ++i) odd[root(static_cast<int>(i))] += degree[i] % 2;
            for (const auto &[component, oddNets] : odd) chains += std::max(1, oddNets / 2);
            devices += static_cast<int>(members.size());
        }
        if (devices > 0) bound = std::max(bound, devices + tech.diffBreakColumns * (chains - 1));
    }
    return bound;
}

// TERMINALS AND OWN COUNTS OF THE OBJECTIVES
std::map<std::string, std::vector<Terminal>> netTerminals(const Subcircuit &circuit, const Placement &placement) {
    std::map<std::string, std::vector<Terminal>> terminals;
    for (size_t d = 0; d < circuit.devices.size(); ++d) {
        const Device &device = circuit.devices[d];
        int c = placement.column[d], index = static_cast<int>(d);
        terminals[placement.leftNet(device, d)].push_back({2 * c, index, false});
        terminals[device.gate].push_back({2 * c + 1, index, true});
        terminals[placement.rightNet(device, d)].push_back({2 * c + 2, index, false});
    }
    return terminals;
}

std::map<std::string, std::pair<int, int>> signalExtents(const std::map<std::string, std::vector<Terminal>> &terminals) {
    std::map<std::string, std::pair<int, int>> extent;
    for (const auto &[net, list] : terminals) {
        if (isSupply(net)) continue;
        auto [low, high] = std::minmax_element(list.begin(), list.end(),
                                               [](const Terminal &a, const Terminal &b) { return a.half < b.half; });
        extent[net] = {low->half, high->half};
    }
    return extent;
}

int crossingDensity(const Subcircuit &circuit, const Placement &placement) {
    auto extent = signalExtents(netTerminals(circuit, placement));
    int width = *std::max_element(placement.column.begin(), placement.column.end());
    int most = 0;
    for (int c = 1; c < width; ++c) {
        int cut = 2 * c + 2, here = 0;
        for (const auto &[net, range] : extent) here += range.first < cut && cut < range.second;
        most = std::max(most, here);
    }
    return most;
}

int totalSpan(const Subcircuit &circuit, const Placement &placement) {
    int total = 0;
    for (const auto &[net, range] : signalExtents(netTerminals(circuit, placement))) total += range.second - range.first;
    return total;
}

// BOTH STAGES
std::optional<Placement> place(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request,
                               std::string &why) {
    auto placement = placeColumns(tech, circuit, request, why);
    if (!placement || !assignTracks(tech, circuit, request, *placement, why)) return std::nullopt;
    return placement;
}

namespace {

// Gaps to try a spare column in: the right edge, the left edge, then each side of the failing net.
std::vector<int> spareGaps(const Subcircuit &circuit, const Placement &placement, const std::string &net) {
    const std::vector<int> occupied = occupiedColumns(placement.column);
    const int last = static_cast<int>(occupied.size());
    std::vector<int> gaps = {last, 0};
    auto terminals = netTerminals(circuit, placement);
    auto found = terminals.find(net);
    if (found != terminals.end()) {
        int low = last, high = 0;
        for (const Terminal &terminal : found->second) {
            int rank = static_cast<int>(std::lower_bound(occupied.begin(), occupied.end(), placement.column[terminal.device]) -
                                        occupied.begin());
            low = std::min(low, rank);
            high = std::max(high, rank + 1);
        }
        for (int gap : {low, high})
            if (std::find(gaps.begin(), gaps.end(), gap) == gaps.end()) gaps.push_back(gap);
    }
    return gaps;
}

Placement placeWithRetries(const Template &tech, const Subcircuit &circuit, const Acceptance &accept, PlacementLog &log) {
    PlacementRequest request;
    StageReport total;                            // the first run's widths, every run's counts
    std::vector<std::pair<Placement, std::string>> routedHere;   // placements the track stage took, each with its failing net
    int triesHere = 0;
    std::string why;

    auto fail = [&](const std::string &reason) {
        std::ostringstream message;
        message << "no routable layout (" << reason << ")";
        for (const std::string &failure : log.failures) message << "\n  " << failure;
        throw PlacerError(message.str());
    };
    // rejection holds the track stage's reason where placed is false.
    auto tryPlacement = [&](Placement &placement, bool placed, std::string rejection, std::string &net) {
        ++log.attempts;
        net.clear();
        if (placed && accept(placement, rejection, net)) {
            total.undecided = placement.report.undecided;
            placement.report = total;
            log.spares = static_cast<int>(placement.spares.size());
            return true;
        }
        log.failures.push_back(std::to_string(placement.lastColumn) + " columns, " +
                               (placement.spares.empty() ? "" : std::to_string(placement.spares.size()) + " spare, ") +
                               std::to_string(placement.sites) + " sites, placement " + std::to_string(log.attempts) +
                               (placed ? ": " : ": track stage: ") + rejection);
        return false;
    };

    while (true) {
        std::optional<Placement> placement;
        if (triesHere < tech.placementsPerWidth) placement = placeColumns(tech, circuit, request, why);
        if (request.width == 0 && !placement) fail("width stage: " + why);
        if (placement && request.width == 0) {
            total.eulerBound = placement->report.eulerBound;
            total.leastWidth = placement->report.leastWidth;
            total.provenBelow = placement->report.provenBelow;
            request.width = placement->lastColumn;
        }

        if (placement) {
            ++triesHere;
            std::string rejection, net;
            bool placed = assignTracks(tech, circuit, request, *placement, rejection);
            total.addCounts(placement->report);
            if (tryPlacement(*placement, placed, rejection, net)) return *placement;
            if (placed) routedHere.push_back({*placement, net});
            request.excluded.push_back(placement->column);
            continue;
        }

        // This width is exhausted: a kept spare column on each routed placement, first at an edge and then
        // beside the net it failed on, and only then one more column (R16, R29).
        for (auto &[tried, failedNet] : routedHere)
            for (int gap : spareGaps(circuit, tried, failedNet)) {
                Placement wider = tried;
                wider.spares = {gap};
                compact(tech, circuit, wider);
                std::string net;
                if (tryPlacement(wider, true, "", net)) return wider;
            }
        if (log.widened == tech.maxWiden)
            fail("widened " + std::to_string(log.widened) + " times, " + std::to_string(triesHere) + " placements tried at " +
                 std::to_string(request.width) + " columns");
        ++log.widened;
        ++request.width;
        triesHere = 0;
        routedHere.clear();
    }
}

}  // namespace

Placement placeUntilAccepted(const Template &tech, const Subcircuit &circuit, const Acceptance &accept, PlacementLog &log) {
    try {
        return placeWithRetries(tech, circuit, accept, log);
    } catch (const PlacerError &error) {
        throw PlacerError(circuit.name + ": " + error.what());
    }
}

}  // namespace em12t
