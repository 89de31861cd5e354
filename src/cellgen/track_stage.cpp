#include <cstdlib>
#include <map>
#include <string>

#include <z3++.h>

#include "placer.h"
#include "stage_solver.h"

namespace em12t {

namespace {

// The track stage for a fixed placement, its contacts included: a Boolean for each trunk net on
// each signal track. Every cost is a soft constraint with a whole weight, and the objectives are
// z3 Optimize's soft groups in priority order.
class TrackStage {
public:
    TrackStage(StageSolver<z3::optimize> &solver, const Template &tech, const Subcircuit &circuit, Placement &placement)
        : solver_(solver), context_(solver.context()), tech_(tech), circuit_(circuit), devices_(circuit.devices),
          placement_(placement),
          costLiterals_(context_), usedTracks_(context_) {}

    bool checkContacts(const PlacementRequest &request, std::string &why);
    void addTrunks();
    void addCosts();
    bool solve();
    void read();

private:
    int tracks() const { return tech_.lastSignalTrack - tech_.firstSignalTrack + 1; }
    void addCost(const z3::expr &literal, int weight);
    int cost() const;
    int used() const;

    StageSolver<z3::optimize> &solver_;
    z3::context &context_;
    const Template &tech_;
    const Subcircuit &circuit_;
    const std::vector<Device> &devices_;
    Placement &placement_;
    std::map<std::string, std::vector<Terminal>> terminals_;
    std::map<std::string, std::pair<int, int>> extent_;
    std::vector<std::string> trunkNets_;
    std::map<std::string, std::vector<z3::expr>> on_;   // net on signal track first + t
    z3::expr_vector costLiterals_, usedTracks_;
    std::vector<int> costWeights_;
    long long spans_ = 0;
};

// CONTACTS COME WITH THE PLACEMENT
bool TrackStage::checkContacts(const PlacementRequest &request, std::string &why) {
    for (const auto &[device, track] : request.fixedGateTrack)
        if (placement_.gateTrack.at(device) != track) {
            why = "the placement's contact of device " + std::to_string(device) + " is off its fixed track";
            return false;
        }
    return true;
}

// TRUNKS: ONE TRACK PER NET, NO TWO OVERLAPPING ON ONE TRACK
void TrackStage::addTrunks() {
    terminals_ = netTerminals(circuit_, placement_);
    extent_ = signalExtents(terminals_);
    for (const auto &[net, range] : extent_)
        if (range.second > range.first) trunkNets_.push_back(net);

    for (const std::string &net : trunkNets_) {
        std::vector<z3::expr> tracks;
        z3::expr_vector any(context_);
        for (int t = 0; t < this->tracks(); ++t) {
            tracks.push_back(context_.bool_const(("trunk_" + net + "_" + std::to_string(tech_.firstSignalTrack + t)).c_str()));
            any.push_back(tracks.back());
        }
        solver_.add(z3::mk_or(any));
        solver_.add(z3::atmost(any, 1));
        on_.emplace(net, tracks);
        spans_ += extent_[net].second - extent_[net].first;
    }
    for (size_t i = 0; i < trunkNets_.size(); ++i)
        for (size_t j = i + 1; j < trunkNets_.size(); ++j) {
            auto [lowA, highA] = extent_[trunkNets_[i]];
            auto [lowB, highB] = extent_[trunkNets_[j]];
            if (lowA <= highB + 1 && lowB <= highA + 1)
                for (int t = 0; t < tracks(); ++t) solver_.add(!on_.at(trunkNets_[i])[t] || !on_.at(trunkNets_[j])[t]);
        }
    for (int t = 0; t < tracks(); ++t) {
        z3::expr_vector here(context_);
        for (const std::string &net : trunkNets_) here.push_back(on_.at(net)[t]);
        if (!here.empty()) usedTracks_.push_back(z3::mk_or(here));
    }
}

// WIRE LENGTH: EACH TERMINAL'S STUB FROM ITS TRACK TO THE TRUNK
void TrackStage::addCost(const z3::expr &literal, int weight) {
    if (weight == 0) return;
    costLiterals_.push_back(literal);
    costWeights_.push_back(weight);
}

void TrackStage::addCosts() {
    for (const std::string &net : trunkNets_)
        for (const Terminal &terminal : terminals_[net]) {
            const Device &device = devices_[terminal.device];
            int from = terminal.gate ? placement_.gateTrack[terminal.device]
                                     : device.row == Row::N ? tech_.firstSignalTrack : tech_.lastSignalTrack - 1;
            for (int t = 0; t < tracks(); ++t) addCost(on_.at(net)[t], std::abs(tech_.firstSignalTrack + t - from));
        }
}

int TrackStage::cost() const {
    int total = 0;
    for (unsigned i = 0; i < costLiterals_.size(); ++i) total += solver_.isTrue(costLiterals_[i]) ? costWeights_[i] : 0;
    return total;
}

int TrackStage::used() const {
    int total = 0;
    for (unsigned i = 0; i < usedTracks_.size(); ++i) total += solver_.isTrue(usedTracks_[i]);
    return total;
}

// Tracks used, then wire length. Ties go to the lowest trunk in net order, so that every
// variable has one optimal value.
bool TrackStage::solve() {
    auto soft = [&](const z3::expr &literal, int weight, const std::string &group) {
        Z3_optimize_assert_soft(context_, solver_.engine(), !literal, std::to_string(weight).c_str(), context_.str_symbol(group.c_str()));
    };
    for (unsigned i = 0; i < usedTracks_.size(); ++i) soft(usedTracks_[i], 1, "tracks");
    for (unsigned i = 0; i < costLiterals_.size(); ++i) soft(costLiterals_[i], costWeights_[i], "length");
    for (const std::string &net : trunkNets_)
        for (int t = 1; t < tracks(); ++t) soft(on_.at(net)[t], t, "trunk " + net);
    return solver_.check();
}

void TrackStage::read() {
    placement_.trunk.clear();
    for (const std::string &net : trunkNets_)
        for (int t = 0; t < tracks(); ++t)
            if (solver_.isTrue(on_.at(net)[t])) placement_.trunk[net] = tech_.firstSignalTrack + t;
    placement_.tracksUsed = used();
    placement_.wireLength = cost() + spans_;
}

}  // namespace

bool assignTracks(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request, Placement &placement,
                  std::string &why) {
    StageSolver<z3::optimize> solver(tech, "track stage", tech.trackRlimit);
    TrackStage stage(solver, tech, circuit, placement);
    bool placed = stage.checkContacts(request, why);
    if (placed) {
        stage.addTrunks();
        stage.addCosts();
        placed = stage.solve();
        if (placed) stage.read();
        else why = "no track assignment fits the signal tracks";
    }
    placement.report.trackRlimit += solver.phaseUsed();
    return placed;
}

}  // namespace em12t
