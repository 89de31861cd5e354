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

Placement placeWithRetries(const Template &tech, const Subcircuit &circuit,
                           const std::function<bool(const Placement &, std::string &)> &accept, PlacementLog &log) {
    PlacementRequest request;
    StageReport total;                            // the first run's widths, every run's counts
    int triesHere = 0;
    std::string why;

    auto fail = [&](const std::string &reason) {
        std::ostringstream message;
        message << "no routable layout (" << reason << ")";
        for (const std::string &failure : log.failures) message << "\n  " << failure;
        throw PlacerError(message.str());
    };

    while (true) {
        auto placement = placeColumns(tech, circuit, request, why);
        if (!placement) {
            if (request.width == 0) fail("width stage: " + why);
            // Widen only once the width stage is unsat at this width with every exclusion (R16).
            if (log.widened == tech.maxWiden) fail("widened " + std::to_string(log.widened) + " times");
            ++log.widened;
            ++request.width;
            triesHere = 0;
            continue;
        }
        if (request.width == 0) {
            total.eulerBound = placement->report.eulerBound;
            total.leastWidth = placement->report.leastWidth;
            total.provenBelow = placement->report.provenBelow;
            request.width = placement->lastColumn;
        }

        ++log.attempts;
        ++triesHere;
        std::string rejection;
        bool placed = assignTracks(tech, circuit, request, *placement, rejection);
        total.addCounts(placement->report);
        if (placed && accept(*placement, rejection)) {
            total.undecided = placement->report.undecided;
            placement->report = total;
            return *placement;
        }
        log.failures.push_back(std::to_string(placement->sites) + " sites, placement " + std::to_string(log.attempts) +
                               (placed ? ": " : ": track stage: ") + rejection);
        if (triesHere == tech.placementsPerWidth)
            fail(std::to_string(triesHere) + " placements tried at " + std::to_string(request.width) + " columns");
        request.excluded.push_back(placement->column);
    }
}

}  // namespace

Placement placeUntilAccepted(const Template &tech, const Subcircuit &circuit,
                             const std::function<bool(const Placement &, std::string &)> &accept, PlacementLog &log) {
    try {
        return placeWithRetries(tech, circuit, accept, log);
    } catch (const PlacerError &error) {
        throw PlacerError(circuit.name + ": " + error.what());
    }
}

}  // namespace em12t
