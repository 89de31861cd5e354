#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "netlist.h"
#include "template.h"

namespace em12t {

struct PlacementRequest {
    int minLastColumn = 0;                        // widening: the last gate column is at least this
    std::vector<std::vector<int>> excluded;       // column vectors already tried
    std::map<int, int> fixedColumn;               // device index to gate column
    std::map<int, int> fixedGateTrack;            // device index to band track
};

struct Placement {
    std::vector<int> column;                      // gate column of each device, from 1
    std::vector<bool> flipped;                    // drain on the left
    std::vector<int> gateTrack;                   // band track of each device's poly contact
    std::map<std::string, int> trunk;             // horizontal track of each net that spans columns
    int lastColumn = 0;
    int sites = 0;
    long long tracksUsed = 0;
    long long wireLength = 0;
    unsigned long long rlimitUsed = 0;

    const std::string &leftNet(const Device &device, size_t index) const {
        return flipped[index] ? device.drain : device.source;
    }
    const std::string &rightNet(const Device &device, size_t index) const {
        return flipped[index] ? device.source : device.drain;
    }
};

// Device order, orientation, poly contact tracks and net trunks as one z3 Optimize problem:
// width first, then tracks used, then wire length. Returns nothing when the problem is
// unsatisfiable or the rlimit ran out before a model was found; why says which.
std::optional<Placement> place(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request,
                               std::string &why);

bool isSupply(const std::string &net);

}  // namespace em12t
