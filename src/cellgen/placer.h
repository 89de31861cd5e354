#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "netlist.h"
#include "template.h"

namespace em12t {

// An undecided check (rlimit reached) or an exhausted retry limit. Never a placement.
struct PlacerError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PlacementRequest {
    int width = 0;                                // last gate column; 0 searches upward from the Euler bound
    std::vector<std::vector<int>> excluded;       // the compacted forms of these column vectors, each with its mirror image
    std::map<int, int> fixedColumn;               // device index to gate column
    std::map<int, int> fixedGateTrack;            // device index to band track
    bool objectives = true;                       // false takes the first placement at the least width
};

struct StageReport {
    int eulerBound = 0;
    int leastWidth = 0;
    bool provenBelow = false;                     // unsat one column below, rather than the bound met
    int widthChecks = 0, objectiveChecks = 0;
    unsigned long long widthRlimit = 0, objectiveRlimit = 0, trackRlimit = 0;
    std::string undecided;                        // the first objective step the rlimit left open

    void addCounts(const StageReport &other) {
        widthChecks += other.widthChecks;
        objectiveChecks += other.objectiveChecks;
        widthRlimit += other.widthRlimit;
        objectiveRlimit += other.objectiveRlimit;
        trackRlimit += other.trackRlimit;
    }
};

struct Placement {
    std::vector<int> column;                      // gate column of each device, from 1
    std::vector<bool> flipped;                    // drain on the left
    std::vector<int> gateTrack;                   // band track of each device's poly contact
    std::map<std::string, int> trunk;             // horizontal track of each net that spans columns
    int lastColumn = 0;
    int sites = 0;                                // of the compacted cell
    Coord width = 0;                              // last gate plus its edge distance, before rounding to sites
    std::vector<Coord> columnX;                   // compacted gate x of each column, 0 where it is empty
    std::vector<int> spares;                      // gaps that keep a spare column: 0 the left edge, k after the k-th occupied column
    int crossingDensity = 0;
    int totalSpan = 0;                            // half columns, signal nets
    long long tracksUsed = 0;
    long long wireLength = 0;
    StageReport report;

    const std::string &leftNet(const Device &device, size_t index) const {
        return flipped[index] ? device.drain : device.source;
    }
    const std::string &rightNet(const Device &device, size_t index) const {
        return flipped[index] ? device.source : device.drain;
    }
};

bool isSupply(const std::string &net);

// COMPACTION
// A gap between two occupied columns is shared where a row's diffusion runs across it, a break where a
// row's diffusion ends on both sides, and open where no row has devices on both sides.
enum class Gap { Shared, Break, Open };

// The layout a column vector stands for: the rank of each device's column among the occupied ones and
// the kind of each gap. Column vectors that differ in empty columns alone have one form.
struct CompactedForm {
    std::vector<int> rank;
    std::vector<Gap> gaps;                        // gaps[r] lies between ranks r and r + 1
    bool operator==(const CompactedForm &other) const { return rank == other.rank && gaps == other.gaps; }
};

CompactedForm compactedForm(const Subcircuit &circuit, const std::vector<int> &column);
CompactedForm mirroredForm(const CompactedForm &form);
// Columns of a placement that hold a device, in order
std::vector<int> occupiedColumns(const std::vector<int> &column);
// True where the column's N and P devices have different gates, so that each has its own poly
bool isCutColumn(const Subcircuit &circuit, const std::vector<int> &column, int at);

// Sets each occupied column at the least distance from its left neighbour that the template's gate
// placement allows, keeps the placement's spare columns and rounds the width up to whole sites.
void compact(const Template &tech, const Subcircuit &circuit, Placement &placement);

// A device in column c has its left diffusion at half column 2c, its gate at 2c + 1 and its
// right diffusion at 2c + 2.
struct Terminal {
    int half;
    int device;
    bool gate;
};

std::map<std::string, std::vector<Terminal>> netTerminals(const Subcircuit &circuit, const Placement &placement);
// Outermost half columns of every signal net
std::map<std::string, std::pair<int, int>> signalExtents(const std::map<std::string, std::vector<Terminal>> &terminals);

// Least columns for the rows alone: each row's devices plus the break columns between the
// diffusion chains that an Euler path decomposition of the row needs.
int eulerBound(const Template &tech, const Subcircuit &circuit);

// Columns and flips. At the least width (or request.width) the crossing density, then the total
// span, is minimised and ties go to the least column vector. Returns nothing when no width up to
// the trivial one is satisfiable; throws PlacerError when the width search is undecided. An
// objective step that its own rlimit leaves undecided keeps the best placement found and is
// named in the report.
std::optional<Placement> placeColumns(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request,
                                      std::string &why);

// Every column vector at one width, one of each mirror pair, up to limit, objectives left aside.
// The width stage's rlimit bounds the whole walk.
std::vector<Placement> enumeratePlacements(const Template &tech, const Subcircuit &circuit, int width, int limit);

// Gate contact tracks and net trunks for fixed columns: tracks used, then wire length. Returns
// false with why set when no assignment exists; throws PlacerError when a check is undecided.
bool assignTracks(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request, Placement &placement,
                  std::string &why);

// Both stages once, at the least width.
std::optional<Placement> place(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request,
                               std::string &why);

// Crossing density and total span of a placement, counted apart from the solver's encoding.
int crossingDensity(const Subcircuit &circuit, const Placement &placement);
int totalSpan(const Subcircuit &circuit, const Placement &placement);

struct PlacementLog {
    int attempts = 0;                             // placements handed to accept
    int widened = 0;                              // columns added past the least width
    int spares = 0;                               // spare columns in the accepted placement
    std::vector<std::string> failures;
};

// Takes a placement, or sets why and the net that failed where it can name one.
using Acceptance = std::function<bool(const Placement &, std::string &why, std::string &net)>;

// Places until accept takes a placement. A placement that the track stage or accept rejects is
// excluded by its compacted form with its mirror image and the width stage asked again at the same
// width. Once that width is unsat or its placements are used up, each rejected placement is tried
// with a kept spare column, and only then does the cell widen by a column. Throws PlacerError when
// a limit of the template is reached.
Placement placeUntilAccepted(const Template &tech, const Subcircuit &circuit, const Acceptance &accept, PlacementLog &log);

}  // namespace em12t
