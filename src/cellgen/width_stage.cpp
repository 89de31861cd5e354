#include <algorithm>
#include <set>

#include <z3++.h>

#include "placer.h"
#include "stage_solver.h"

namespace em12t {

namespace {

bool interchangeable(const Device &a, const Device &b) {
    bool sameEnds = (a.drain == b.drain && a.source == b.source) || (a.drain == b.source && a.source == b.drain);
    return a.row == b.row && a.gate == b.gate && a.width == b.width && sameEnds;
}

// The width stage at one width: a Boolean for each device at each gate column, a flip for each
// device and a contact track for each column. Columns 0 and width + 1 exist as constant false so
// that neighbours need no special case at the edges.
class WidthStage {
public:
    WidthStage(StageSolver<z3::solver> &solver, const Subcircuit &circuit, const Template &tech, int width)
        : solver_(solver), context_(solver.context()), devices_(circuit.devices), tech_(tech), width_(width) {}

    void addRules(const Subcircuit &circuit, const PlacementRequest &request);
    void addObjectives();

    bool satisfiable();
    void minimise();
    void breakTies();
    Placement read(const Subcircuit &circuit) const;
    void exclude(const Subcircuit &circuit, const std::vector<int> &column);
    void excludeColumns(const std::vector<int> &column);
    int density() const;
    int span() const;
    const std::string &undecided() const { return undecided_; }

private:
    void addVariables();
    void addRowRules();
    void addPolyRules();
    void addRequest(const Subcircuit &circuit, const PlacementRequest &request);
    void addSymmetryRules(const PlacementRequest &request);
    bool isTrue(const z3::expr &expression) const { return solver_.isTrue(expression); }
    int column(int device) const;
    z3::expr densityAtMost(int bound);
    z3::expr spanAtMost(int bound);
    z3::expr leftIs(int device, const std::string &net);
    z3::expr rightIs(int device, const std::string &net);
    z3::expr rowOccupied(Row row, int c);
    z3::expr sameColumn(int a, int b);
    z3::expr nextColumn(int a, int b);
    z3::expr before(int a, int b);

    StageSolver<z3::solver> &solver_;
    z3::context &context_;
    const std::vector<Device> &devices_;
    const Template &tech_;
    int width_;
    std::vector<std::vector<z3::expr>> at_;       // [device][column 0 .. width + 1]
    std::vector<z3::expr> flipped_, high_, occupied_, cut_;
    std::vector<z3::expr_vector> crossings_;      // per cut between columns c and c + 1
    z3::expr_vector covered_{context_};           // per net and half-column gap
    std::string undecided_;                       // first objective step left undecided
};

// VARIABLES
void WidthStage::addVariables() {
    const int count = static_cast<int>(devices_.size());
    for (int d = 0; d < count; ++d) {
        std::vector<z3::expr> row{context_.bool_val(false)};
        for (int c = 1; c <= width_; ++c)
            row.push_back(context_.bool_const(("at_" + std::to_string(d) + "_" + std::to_string(c)).c_str()));
        row.push_back(context_.bool_val(false));
        at_.push_back(row);
        flipped_.push_back(context_.bool_const(("flipped_" + std::to_string(d)).c_str()));
    }
    for (int c = 0; c <= width_ + 1; ++c) {
        high_.push_back(context_.bool_const(("high_" + std::to_string(c)).c_str()));
        z3::expr_vector here(context_);
        for (int d = 0; d < count; ++d) here.push_back(at_[d][c]);
        occupied_.push_back(here.empty() ? context_.bool_val(false) : z3::mk_or(here).simplify());
    }
}

z3::expr WidthStage::rowOccupied(Row row, int c) {
    z3::expr_vector here(context_);
    for (size_t d = 0; d < devices_.size(); ++d)
        if (devices_[d].row == row) here.push_back(at_[d][c]);
    return here.empty() ? context_.bool_val(false) : z3::mk_or(here).simplify();
}

// ROW RULES
void WidthStage::addRowRules() {
    const int count = static_cast<int>(devices_.size());

    // One column per device, one device per row and column
    for (int d = 0; d < count; ++d) {
        z3::expr_vector somewhere(context_);
        for (int c = 1; c <= width_; ++c) somewhere.push_back(at_[d][c]);
        solver_.add(z3::mk_or(somewhere));
        for (int c = 1; c <= width_; ++c)
            for (int k = c + 1; k <= width_; ++k) solver_.add(!at_[d][c] || !at_[d][k]);
    }
    for (int d = 0; d < count; ++d)
        for (int e = d + 1; e < count; ++e)
            if (devices_[d].row == devices_[e].row)
                for (int c = 1; c <= width_; ++c) solver_.add(!at_[d][c] || !at_[e][c]);

    // Neighbours share a diffusion: facing nets equal and one width (R11)
    for (int d = 0; d < count; ++d) {
        for (int e = 0; e < count; ++e) {
            if (d == e || devices_[d].row != devices_[e].row) continue;
            z3::expr_vector facing(context_);
            if (devices_[d].width == devices_[e].width)
                for (const std::string *net : {&devices_[d].drain, &devices_[d].source})
                    facing.push_back(rightIs(d, *net) && leftIs(e, *net));
            z3::expr allowed = facing.empty() ? context_.bool_val(false) : z3::mk_or(facing);
            for (int c = 1; c < width_; ++c) solver_.add(z3::implies(at_[d][c] && at_[e][c + 1], allowed));
        }
    }

    // A break leaves at least diffBreakColumns empty columns (R1)
    for (Row row : {Row::N, Row::P})
        for (int c = 1; c <= width_; ++c)
            for (int gap = 2; gap <= tech_.diffBreakColumns && c + gap <= width_; ++gap) {
                z3::expr_vector between(context_);
                for (int k = 1; k < gap; ++k) between.push_back(rowOccupied(row, c + k));
                solver_.add(z3::implies(rowOccupied(row, c) && rowOccupied(row, c + gap), z3::mk_and(between)));
            }

    // No empty leading column; its placements shifted left are the same layout
    solver_.add(occupied_[1]);
}

// CONTACTS
void WidthStage::addPolyRules() {
    const int count = static_cast<int>(devices_.size());
    for (int c = 0; c <= width_ + 1; ++c) {
        z3::expr_vector mismatched(context_);
        for (int n = 0; n < count; ++n)
            for (int p = 0; p < count; ++p)
                if (devices_[n].row == Row::N && devices_[p].row == Row::P && devices_[n].gate != devices_[p].gate)
                    mismatched.push_back(at_[n][c] && at_[p][c]);
        cut_.push_back(mismatched.empty() ? context_.bool_val(false) : z3::mk_or(mismatched).simplify());
    }
    for (int c = 1; c <= width_; ++c) {
        // A cut column's two contacts fill the band, so both neighbours stay empty (R2)
        solver_.add(z3::implies(cut_[c], !occupied_[c - 1] && !occupied_[c + 1]));
        // Contacted gates in neighbouring columns alternate between the band tracks (R2). Compaction
        // drops the empty columns between two occupied ones, so they alternate too.
        for (int next = c + 1; next <= width_; ++next) {
            z3::expr_vector between(context_);
            for (int k = c + 1; k < next; ++k) between.push_back(!occupied_[k]);
            z3::expr neighbours = occupied_[c] && occupied_[next];
            if (!between.empty()) neighbours = neighbours && z3::mk_and(between);
            solver_.add(z3::implies(neighbours, high_[c] != high_[next]));
        }
    }
}

void WidthStage::addRequest(const Subcircuit &circuit, const PlacementRequest &request) {
    for (const auto &[device, value] : request.fixedColumn)
        solver_.add(value >= 1 && value <= width_ ? at_.at(device)[value] : context_.bool_val(false));
    for (const auto &[device, track] : request.fixedGateTrack) {
        bool wantHigh = track == tech_.highBandTrack;
        bool rowHigh = devices_.at(device).row == Row::P;
        for (int c = 1; c <= width_; ++c)
            solver_.add(z3::implies(at_[device][c], z3::ite(cut_[c], context_.bool_val(rowHigh == wantHigh),
                                                            wantHigh ? high_[c] : !high_[c])));
    }
    for (const auto &previous : request.excluded) exclude(circuit, previous);
}

// SYMMETRY: only for requests that fix no column, since a fixed column may pick either image
void WidthStage::addSymmetryRules(const PlacementRequest &request) {
    if (!request.fixedColumn.empty()) return;
    const int count = static_cast<int>(devices_.size());

    // Interchangeable devices keep their netlist order
    for (int d = 0; d < count; ++d)
        for (int e = d + 1; e < count; ++e)
            if (interchangeable(devices_[d], devices_[e]))
                for (int c = 1; c <= width_; ++c) {
                    z3::expr_vector earlier(context_);
                    for (int k = 1; k < c; ++k) earlier.push_back(at_[d][k]);
                    solver_.add(z3::implies(at_[e][c], earlier.empty() ? context_.bool_val(false) : z3::mk_or(earlier)));
                }

    // Mirror images have equal density and span, and the least column vector puts device 0 no
    // further right than its mirror does, so device 0 can be held to the left half.
    z3::expr_vector left(context_);
    for (int c = 1; 2 * c <= width_ + 1; ++c) left.push_back(at_[0][c]);
    solver_.add(z3::mk_or(left));
}

void WidthStage::addRules(const Subcircuit &circuit, const PlacementRequest &request) {
    addVariables();
    addRowRules();
    addPolyRules();
    addRequest(circuit, request);
    addSymmetryRules(request);
}

// Every column vector of one compacted form, and of its mirror image's: the devices keep their order
// and sharing of columns, and each shared or break gap keeps its kind (R29).
void WidthStage::exclude(const Subcircuit &circuit, const std::vector<int> &column) {
    if (column.size() != devices_.size()) return;
    const CompactedForm form = compactedForm(circuit, column);
    for (const CompactedForm &image : {form, mirroredForm(form)}) {
        std::vector<int> order(devices_.size());
        for (size_t d = 0; d < order.size(); ++d) order[d] = static_cast<int>(d);
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return image.rank[a] < image.rank[b]; });

        z3::expr_vector same(context_);
        for (size_t i = 0; i + 1 < order.size(); ++i) {
            int a = order[i], b = order[i + 1];
            int rankA = image.rank[a], rankB = image.rank[b];
            if (rankA == rankB) {
                same.push_back(sameColumn(a, b));
                continue;
            }
            same.push_back(before(a, b));
            Gap gap = image.gaps[rankA];
            if (gap == Gap::Shared) same.push_back(nextColumn(a, b));
            else if (gap == Gap::Break) same.push_back(!nextColumn(a, b));
        }
        solver_.add(!z3::mk_and(same));
    }
}

// One column vector and its mirror image
void WidthStage::excludeColumns(const std::vector<int> &column) {
    if (column.size() != devices_.size()) return;
    int last = *std::max_element(column.begin(), column.end());
    for (bool mirrored : {false, true}) {
        z3::expr_vector same(context_);
        for (size_t d = 0; d < column.size(); ++d) {
            int c = mirrored ? last + 1 - column[d] : column[d];
            same.push_back(c >= 1 && c <= width_ ? at_[d][c] : context_.bool_val(false));
        }
        solver_.add(!z3::mk_and(same));
    }
}

z3::expr WidthStage::sameColumn(int a, int b) {
    z3::expr_vector any(context_);
    for (int c = 1; c <= width_; ++c) any.push_back(at_[a][c] && at_[b][c]);
    return z3::mk_or(any);
}

z3::expr WidthStage::nextColumn(int a, int b) {
    z3::expr_vector any(context_);
    for (int c = 1; c < width_; ++c) any.push_back(at_[a][c] && at_[b][c + 1]);
    return any.empty() ? context_.bool_val(false) : z3::mk_or(any);
}

z3::expr WidthStage::before(int a, int b) {
    z3::expr_vector any(context_);
    for (int c = 2; c <= width_; ++c) {
        z3::expr_vector earlier(context_);
        for (int k = 1; k < c; ++k) earlier.push_back(at_[a][k]);
        any.push_back(at_[b][c] && z3::mk_or(earlier));
    }
    return any.empty() ? context_.bool_val(false) : z3::mk_or(any);
}

// OBJECTIVES
z3::expr WidthStage::leftIs(int device, const std::string &net) {
    const Device &d = devices_[device];
    if (d.drain == net && d.source == net) return context_.bool_val(true);
    if (d.drain == net) return flipped_[device];
    if (d.source == net) return !flipped_[device];
    return context_.bool_val(false);
}

z3::expr WidthStage::rightIs(int device, const std::string &net) {
    const Device &d = devices_[device];
    if (d.drain == net && d.source == net) return context_.bool_val(true);
    if (d.drain == net) return !flipped_[device];
    if (d.source == net) return flipped_[device];
    return context_.bool_val(false);
}

// A device in column c has its left diffusion at half column 2c, its gate at 2c + 1 and its
// right diffusion at 2c + 2. A net crosses the cut between columns c and c + 1 when it has
// terminals on both sides of half column 2c + 2; its span is the half columns it covers.
void WidthStage::addObjectives() {
    const int count = static_cast<int>(devices_.size());
    std::set<std::string> nets;
    for (const Device &device : devices_)
        for (const std::string *net : {&device.drain, &device.gate, &device.source})
            if (!isSupply(*net)) nets.insert(*net);

    const int lastHalf = 2 * width_ + 2;
    for (int c = 0; c <= width_; ++c) crossings_.emplace_back(context_);
    for (const std::string &net : nets) {
        std::vector<z3::expr> here;
        for (int h = 0; h <= lastHalf + 1; ++h) {
            z3::expr_vector terms(context_);
            for (int d = 0; d < count; ++d) {
                if (h % 2 == 0) {
                    int c = h / 2;
                    if (c >= 1 && c <= width_) terms.push_back(at_[d][c] && leftIs(d, net));
                    if (c - 1 >= 1 && c - 1 <= width_) terms.push_back(at_[d][c - 1] && rightIs(d, net));
                } else if (devices_[d].gate == net) {
                    int c = (h - 1) / 2;
                    if (c >= 1 && c <= width_) terms.push_back(at_[d][c]);
                }
            }
            here.push_back(terms.empty() ? context_.bool_val(false) : z3::mk_or(terms).simplify());
        }
        std::vector<z3::expr> before(lastHalf + 2, context_.bool_val(false)), after(lastHalf + 2, context_.bool_val(false));
        for (int h = 1; h <= lastHalf; ++h) {
            before[h] = solver_.fresh("before");
            solver_.add(before[h] == (here[h] || before[h - 1]));
        }
        for (int h = lastHalf; h >= 1; --h) {
            after[h] = solver_.fresh("after");
            solver_.add(after[h] == (here[h] || after[h + 1]));
        }
        for (int c = 1; c < width_; ++c) crossings_[c].push_back(before[2 * c + 1] && after[2 * c + 3]);
        for (int h = 1; h < lastHalf; ++h) covered_.push_back(before[h] && after[h + 1]);
    }
}

z3::expr WidthStage::densityAtMost(int bound) {
    z3::expr_vector cuts(context_);
    for (int c = 1; c < width_; ++c)
        if (!crossings_[c].empty()) cuts.push_back(z3::atmost(crossings_[c], static_cast<unsigned>(bound)));
    return cuts.empty() ? context_.bool_val(true) : z3::mk_and(cuts);
}

z3::expr WidthStage::spanAtMost(int bound) {
    return covered_.empty() ? context_.bool_val(true) : z3::atmost(covered_, static_cast<unsigned>(bound));
}

bool WidthStage::satisfiable() { return solver_.check(); }

int WidthStage::column(int device) const {
    for (int c = 1; c <= width_; ++c)
        if (isTrue(at_[device][c])) return c;
    return 0;
}

int WidthStage::density() const {
    int most = 0;
    for (int c = 1; c < width_; ++c) {
        int here = 0;
        for (unsigned i = 0; i < crossings_[c].size(); ++i) here += isTrue(crossings_[c][i]);
        most = std::max(most, here);
    }
    return most;
}

int WidthStage::span() const {
    int total = 0;
    for (unsigned i = 0; i < covered_.size(); ++i) total += isTrue(covered_[i]);
    return total;
}

// Crossing density first, then total span, each driven down until the next bound is unsat
// (R17). A step left undecided by the objective rlimit keeps the best value found so far.
void WidthStage::minimise() {
    int best = density();
    Answer answer = Answer::Sat;
    while (best > 0 && (answer = solver_.ask(densityAtMost(best - 1))) == Answer::Sat) best = density();
    if (answer == Answer::Undecided && undecided_.empty()) undecided_ = "crossing density";
    solver_.add(densityAtMost(best));

    int least = span();
    answer = Answer::Sat;
    while (least > 0 && (answer = solver_.ask(spanAtMost(least - 1))) == Answer::Sat) least = span();
    if (answer == Answer::Undecided && undecided_.empty()) undecided_ = "total span";
    solver_.add(spanAtMost(least));
}

// The least column vector in netlist order, then unflipped devices and low contacts first, so
// that the pick never depends on the order in which the solver meets its models (R17).
void WidthStage::breakTies() {
    auto lower = [&](const z3::expr &condition, const std::string &step) {
        Answer answer = solver_.ask(condition);
        if (answer == Answer::Undecided && undecided_.empty()) undecided_ = step;
        return answer == Answer::Sat;
    };
    const int count = static_cast<int>(devices_.size());
    for (int d = 0; d < count; ++d) {
        int at = column(d);
        while (at > 1) {
            z3::expr_vector earlier(context_);
            for (int c = 1; c < at; ++c) earlier.push_back(at_[d][c]);
            if (!lower(z3::mk_or(earlier), "column of " + devices_[d].name)) break;
            at = column(d);
        }
        solver_.add(at_[d][at]);
    }
    for (int d = 0; d < count; ++d) {
        if (isTrue(flipped_[d]) && !lower(!flipped_[d], "flip of " + devices_[d].name)) solver_.add(flipped_[d]);
        else solver_.add(!flipped_[d]);
    }
    for (int c = 1; c <= width_; ++c) {
        if (!isTrue(occupied_[c]) || isTrue(cut_[c])) continue;
        if (isTrue(high_[c]) && !lower(!high_[c], "contact of column " + std::to_string(c))) solver_.add(high_[c]);
        else solver_.add(!high_[c]);
    }
}

Placement WidthStage::read(const Subcircuit &circuit) const {
    Placement placement;
    for (size_t d = 0; d < devices_.size(); ++d) {
        int c = column(static_cast<int>(d));
        placement.column.push_back(c);
        placement.flipped.push_back(isTrue(flipped_[d]));
        bool high = isTrue(cut_[c]) ? devices_[d].row == Row::P : isTrue(high_[c]);
        placement.gateTrack.push_back(high ? tech_.highBandTrack : tech_.lowBandTrack);
        placement.lastColumn = std::max(placement.lastColumn, c);
    }
    compact(tech_, circuit, placement);
    placement.crossingDensity = crossingDensity(circuit, placement);
    placement.totalSpan = totalSpan(circuit, placement);
    return placement;
}

}  // namespace

std::optional<Placement> placeColumns(const Template &tech, const Subcircuit &circuit, const PlacementRequest &request,
                                      std::string &why) {
    const int count = static_cast<int>(circuit.devices.size());
    if (count == 0) {
        why = "no devices";
        return std::nullopt;
    }
    for (const auto &[device, track] : request.fixedGateTrack)
        if (track != tech.lowBandTrack && track != tech.highBandTrack) {
            why = "gate contact track " + std::to_string(track) + " is not in the band";
            return std::nullopt;
        }

    StageSolver<z3::solver> solver(tech, "width stage", tech.widthRlimit);

    // Every device alone in its column, diffBreakColumns apart, always fits.
    const int bound = eulerBound(tech, circuit);
    const int trivial = (tech.diffBreakColumns + 1) * (count - 1) + 1;
    const int first = request.width > 0 ? request.width : bound;
    const int last = request.width > 0 ? request.width : std::max(bound, trivial);
    for (int width = first; width <= last; ++width) {
        solver.restart();
        WidthStage stage(solver, circuit, tech, width);
        stage.addRules(circuit, request);
        if (request.objectives) stage.addObjectives();
        if (!stage.satisfiable()) continue;
        const int widthChecks = solver.checks();
        const unsigned long long widthRlimit = solver.phaseUsed();
        solver.startPhase("width stage objectives", tech.objectiveRlimit);
        if (request.objectives) {
            stage.minimise();
            stage.breakTies();
        }

        Placement placement = stage.read(circuit);
        if (request.objectives && (stage.density() != placement.crossingDensity || stage.span() != placement.totalSpan))
            throw PlacerError("width stage: the solver's density or span disagrees with the placement's own count");
        placement.report.eulerBound = bound;
        placement.report.leastWidth = width;
        placement.report.provenBelow = request.width == 0 && width > bound;
        placement.report.widthChecks = widthChecks;
        placement.report.widthRlimit = widthRlimit;
        placement.report.objectiveChecks = solver.checks();
        placement.report.objectiveRlimit = solver.phaseUsed();
        placement.report.undecided = request.objectives ? stage.undecided() : "objectives not asked for";
        return placement;
    }
    why = first == last ? "no placement at " + std::to_string(first) + " columns"
                        : "no placement from " + std::to_string(first) + " to " + std::to_string(last) + " columns";
    return std::nullopt;
}

std::vector<Placement> enumeratePlacements(const Template &tech, const Subcircuit &circuit, int width, int limit) {
    std::vector<Placement> found;
    StageSolver<z3::solver> solver(tech, "enumeration", tech.widthRlimit);
    WidthStage stage(solver, circuit, tech, width);
    stage.addRules(circuit, {});
    while (static_cast<int>(found.size()) < limit && stage.satisfiable()) {
        found.push_back(stage.read(circuit));
        stage.excludeColumns(found.back().column);
    }
    return found;
}

}  // namespace em12t
