#include "router.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <numeric>
#include <optional>
#include <queue>
#include <set>

namespace em12t {

Router::Router(const Template &tech, Coord width)
    : techPointer_(&tech), width_(width), halves_(static_cast<int>(2 * width / tech.siteWidth)) {
    for (int h = 0; h <= halves_; ++h) lines_.push_back(tech.halfColumnX(h));
}

Router::Router(const Template &tech, Coord width, const std::vector<Coord> &lines) : techPointer_(&tech), width_(width) {
    std::set<Coord> unique(lines.begin(), lines.end());
    for (Coord x = tech.met2Offset; x < width; x += tech.met2Pitch) unique.insert(x);
    lines_.push_back(0);
    for (Coord x : unique)
        if (x > 0 && x < width) lines_.push_back(x);
    lines_.push_back(width);
    halves_ = static_cast<int>(lines_.size()) - 1;
}

bool Router::onMetTwo(int line) const {
    Coord x = lines_.at(line);
    return line > 0 && line < halves_ && (x - tech().met2Offset) % tech().met2Pitch == 0;
}

Rect Router::nodeRect(const Node &node) const {
    return centred(x(node.half), tech().trackY(node.track), tech().rules.liWidth, tech().rules.liWidth);
}

Rect Router::edgeRect(const Node &a, const Node &b) const { return hull(nodeRect(a), nodeRect(b)); }

// 10 a track, and across the lines 10 a half site
double Router::stepCost(const Node &a, const Node &b) const {
    if (a.track != b.track) return 10.0 * std::abs(a.track - b.track);
    return 10.0 * static_cast<double>(std::abs(x(b.half) - x(a.half))) / static_cast<double>(tech().siteWidth / 2);
}

void Router::addFixed(const std::string &net, const Rect &rect) { shapes_.push_back({"li1", net, rect}); }

bool Router::legal(const std::string &net, const Rect &rect) const {
    const Coord margin = tech().rules.liSpace / 2;
    if (rect.x0 < margin || rect.x1 > width_ - margin) return false;
    for (const Shape &shape : shapes_)
        if (shape.net != net && !spaced(rect, shape.rect, tech().rules.liSpace)) return false;
    return true;
}

std::vector<std::pair<std::string, std::string>> Router::conflicts() const {
    std::vector<std::pair<std::string, std::string>> found;
    for (size_t i = 0; i < shapes_.size(); ++i)
        for (size_t j = i + 1; j < shapes_.size(); ++j)
            if (shapes_[i].net != shapes_[j].net && !spaced(shapes_[i].rect, shapes_[j].rect, tech().rules.liSpace))
                found.push_back({shapes_[i].net, shapes_[j].net});
    return found;
}

void Router::clearKeepouts() {
    metal_.erase(std::remove_if(metal_.begin(), metal_.end(), [](const Shape &shape) { return shape.layer == "keepout"; }), metal_.end());
}

int Router::lineAt(Coord at) const {
    auto found = std::find(lines_.begin(), lines_.end(), at);
    return found == lines_.end() ? -1 : static_cast<int>(found - lines_.begin());
}

bool Router::overlapsNet(const std::string &net, const Rect &rect) const {
    for (const Shape &shape : shapes_)
        if (shape.net == net && gapX(shape.rect, rect) < 0 && gapY(shape.rect, rect) < 0) return true;
    return false;
}

std::vector<Rect> Router::netRects(const std::string &net) const {
    std::vector<Rect> rects;
    for (const Shape &shape : shapes_)
        if (shape.net == net) rects.push_back(shape.rect);
    return rects;
}

namespace {

// Abutting counts as joined; a corner touch does not.
bool joined(const Rect &a, const Rect &b) { return (gapX(a, b) <= 0 && gapY(a, b) < 0) || (gapX(a, b) < 0 && gapY(a, b) <= 0); }
bool overlaps(const Rect &a, const Rect &b) { return gapX(a, b) < 0 && gapY(a, b) < 0; }

bool coveredBy(const Rect &rect, const std::vector<Rect> &rects) {
    std::vector<Rect> clipped;
    for (const Rect &other : rects) {
        Rect part{std::max(rect.x0, other.x0), std::max(rect.y0, other.y0), std::min(rect.x1, other.x1), std::min(rect.y1, other.y1)};
        if (!part.empty()) clipped.push_back(part);
    }
    Coord area = 0;
    for (const Rect &part : mergeRects(clipped)) area += part.width() * part.height();
    return area == rect.width() * rect.height();
}

}  // namespace

// Connected groups of rects, joined by touching or by a jumper landing on both.
std::vector<std::vector<int>> Router::groupsOf(const std::vector<Rect> &rects, const std::string &net) const {
    std::vector<int> parent(rects.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    for (size_t i = 0; i < rects.size(); ++i)
        for (size_t j = i + 1; j < rects.size(); ++j)
            if (joined(rects[i], rects[j])) parent[root(static_cast<int>(i))] = root(static_cast<int>(j));
    for (const Jumper &jumper : jumpers_) {
        if (jumper.net != net) continue;
        int first = -1;
        for (size_t i = 0; i < rects.size(); ++i) {
            if (!overlaps(rects[i], jumper.viaFrom) && !overlaps(rects[i], jumper.viaTo)) continue;
            if (first < 0) first = static_cast<int>(i);
            else parent[root(static_cast<int>(i))] = root(first);
        }
    }
    std::map<int, std::vector<int>> groups;
    for (size_t i = 0; i < rects.size(); ++i) groups[root(static_cast<int>(i))].push_back(static_cast<int>(i));
    std::vector<std::vector<int>> result;
    for (auto &[key, group] : groups) result.push_back(group);
    std::sort(result.begin(), result.end());
    return result;
}

std::vector<Rect> Router::routedRects(const std::string &net) const {
    std::vector<Rect> rects = netRects(net);
    for (const Wire &wire : wires_)
        if (wire.net == net) rects.push_back(wire.rect);
    return rects;
}

// -1 where a fixed shape or the cell side forbids the rect, else the other nets' wires it clashes with
int Router::liCost(const std::string &net, const Rect &rect) const {
    if (!legal(net, rect)) return -1;
    int clashes = 0;
    for (const Wire &wire : wires_)
        if (wire.net != net && !spaced(rect, wire.rect, tech().rules.liSpace)) ++clashes;
    return clashes;
}

bool Router::metalClear(const std::string &net, const Rect &rect) const {
    const Coord space = tech().rules.met1Space;
    if (rect.x0 < space / 2 || rect.x1 > width_ - space / 2) return false;
    for (const Shape &shape : metal_) {
        if (shape.net == net && overlaps(shape.rect, rect)) continue;
        if (!spaced(rect, shape.rect, space)) return false;
    }
    return true;
}

std::optional<Jumper> Router::jumper(const std::string &net, const Node &a, const Node &b) const {
    const Rules &rules = tech().rules;
    if (a.track != b.track && a.half != b.half) return std::nullopt;
    if (a == b || !spaced(mconCut(a), mconCut(b), rules.mconSpace)) return std::nullopt;

    // Landings lie along the track whichever way the bar runs. Laid across it, a landing comes
    // 0.125 um from wires on both neighbouring tracks (m1.2), which a block router cannot see.
    auto via = [&](const Node &node) { return mconCut(node); };
    auto wire = [&](const Node &node) { return centred(x(node.half), tech().trackY(node.track), rules.met1Width, rules.met1Width); };
    Jumper result{net, a, b, hull(wire(a), wire(b)), via(a), via(b), mconLanding(a), mconLanding(b)};
    if (!legal(net, nodeRect(a)) || !legal(net, nodeRect(b))) return std::nullopt;
    for (const Rect &rect : result.metal())
        if (!metalClear(net, rect)) return std::nullopt;

    // A net's own jumpers are laid one path at a time, so their spacing is never negotiated.
    std::vector<const Jumper *> own;
    for (const Jumper &other : jumpers_)
        if (other.net == net) own.push_back(&other);
    if (!spacedFrom(result, own)) return std::nullopt;
    return result;
}

int Router::jumperClashes(const Jumper &jumper) const {
    int clashes = 0;
    for (const Jumper &other : jumpers_) {
        if (other.net == jumper.net) continue;
        bool close = false;
        for (const Rect &placed : other.metal())
            for (const Rect &mine : jumper.metal()) close = close || (!spaced(placed, mine, tech().rules.met1Space));
        for (const Rect &placed : {other.viaFrom, other.viaTo})
            for (const Rect &mine : {jumper.viaFrom, jumper.viaTo}) close = close || !spaced(placed, mine, tech().rules.mconSpace);
        clashes += close;
    }
    return clashes;
}

// A net's own mcons and met1 must overlap or keep their spacing.
bool Router::ownJumpersSpaced(const Jumper &jumper) const {
    std::vector<const Jumper *> others;
    for (const Jumper &other : jumpers_)
        if (other.net == jumper.net && &other != &jumper) others.push_back(&other);
    return spacedFrom(jumper, others);
}

bool Router::spacedFrom(const Jumper &jumper, const std::vector<const Jumper *> &others) const {
    const Rules &rules = tech().rules;
    for (const Jumper *pointer : others) {
        const Jumper &other = *pointer;
        for (const Rect &placed : {other.viaFrom, other.viaTo})
            for (const Rect &mine : {jumper.viaFrom, jumper.viaTo})
                if (!(placed == mine) && !spaced(placed, mine, rules.mconSpace)) return false;
        for (const Rect &placed : other.metal())
            for (const Rect &mine : jumper.metal())
                if (!overlaps(placed, mine) && !spaced(placed, mine, rules.met1Space)) return false;
    }
    return true;
}

std::vector<Node> Router::barNodes(const Jumper &jumper) const {
    std::vector<Node> nodes;
    for (int h = std::min(jumper.from.half, jumper.to.half); h <= std::max(jumper.from.half, jumper.to.half); ++h)
        for (int t = std::min(jumper.from.track, jumper.to.track); t <= std::max(jumper.from.track, jumper.to.track); ++t)
            nodes.push_back({h, t});
    return nodes;
}

void Router::commitWires() {
    for (const Wire &wire : wires_) addFixed(wire.net, wire.rect);
    for (const Jumper &jumper : jumpers_)
        for (const Rect &rect : jumper.metal()) metal_.push_back({"met1", jumper.net, rect});
    wires_.clear();
}

// Negotiated routing: every net is ripped up and routed again while any two nets clash, the cost
// of a clash growing each pass and a history cost building on the nodes that keep clashing.
bool Router::routeNets(const std::vector<std::string> &nets, const std::map<std::string, int> &trunks, int jumperCost,
                       int passes, std::string &why) {
    Negotiation state;
    state.jumperCost = jumperCost;
    failedNet_.clear();
    auto ripUp = [&](const std::string &net) {
        wires_.erase(std::remove_if(wires_.begin(), wires_.end(), [&](const Wire &wire) { return wire.net == net; }), wires_.end());
        jumpers_.erase(std::remove_if(jumpers_.begin(), jumpers_.end(), [&](const Jumper &jumper) { return jumper.net == net; }),
                       jumpers_.end());
    };
    auto routeNet = [&](const std::string &net) {
        auto trunk = trunks.find(net);
        for (int path = 0; path <= 64; ++path) {
            auto rects = routedRects(net);
            auto groups = groupsOf(rects, net);
            if (groups.size() <= 1) return true;
            if (!joinGroups(net, trunk == trunks.end() ? 0 : trunk->second, rects, groups, state)) return false;
        }
        return false;
    };

    // First li1 alone, each net clear of those before it, a failing net moved to the front each time;
    // most cells end here.
    state.sequential = true;
    std::vector<std::string> order = nets;
    for (size_t attempt = 0; attempt <= 2 * order.size(); ++attempt) {
        wires_.clear();
        auto failed = std::find_if(order.begin(), order.end(), [&](const std::string &net) { return !routeNet(net); });
        if (failed == order.end()) {
            commitWires();
            return true;
        }
        std::rotate(order.begin(), failed, failed + 1);
    }
    wires_.clear();
    state.sequential = false;

    for (int pass = 0; pass < passes; ++pass) {
        for (const std::string &net : nets) {
            ripUp(net);
            if (!routeNet(net)) {
                why = "no li1 or met1 path joins net " + net;
                failedNet_ = net;
                return false;
            }
        }

        // CLASHES
        bool clean = true;
        for (size_t i = 0; i < wires_.size(); ++i)
            for (size_t j = i + 1; j < wires_.size(); ++j)
                if (wires_[i].net != wires_[j].net && !spaced(wires_[i].rect, wires_[j].rect, tech().rules.liSpace)) {
                    clean = false;
                    for (const Wire *wire : {&wires_[i], &wires_[j]})
                        for (const Node &node : {wire->from, wire->to}) state.liHistory[node] += 1;
                }
        for (const Jumper &jumper : jumpers_)
            if (jumperClashes(jumper) > 0 || !ownJumpersSpaced(jumper)) {
                clean = false;
                for (const Node &node : barNodes(jumper)) state.metalHistory[node] += 1;
            }
        if (clean) {
            commitWires();
            return true;
        }
        state.present *= 1.5;
    }
    why = "nets still clash after " + std::to_string(passes) + " routing passes";
    return false;
}

// Dijkstra from the first group to any other group of the net; one path is laid per call.
bool Router::joinGroups(const std::string &net, int trunk, const std::vector<Rect> &rects,
                        const std::vector<std::vector<int>> &groups, const Negotiation &state) {
    const int firstTrack = tech().firstSignalTrack, lastTrack = tech().lastSignalTrack;

    std::vector<int> groupOf(rects.size());
    for (size_t g = 0; g < groups.size(); ++g)
        for (int i : groups[g]) groupOf[i] = static_cast<int>(g);
    auto groupAt = [&](const Node &node) {
        Rect rect = nodeRect(node);
        int found = -1;
        for (size_t i = 0; i < rects.size(); ++i)
            if (overlaps(rects[i], rect)) {
                if (groupOf[i] == 0) return 0;
                found = groupOf[i];
            }
        return found;
    };
    auto history = [](const std::map<Node, double> &table, const Node &node) {
        auto entry = table.find(node);
        return entry == table.end() ? 0.0 : entry->second;
    };

    std::map<Node, double> cost;
    std::map<Node, Node> previous;
    std::map<Node, Jumper> jumpedTo;
    using Entry = std::pair<double, Node>;
    auto later = [](const Entry &a, const Entry &b) { return a.first != b.first ? a.first > b.first : b.second < a.second; };
    std::priority_queue<Entry, std::vector<Entry>, decltype(later)> queue(later);
    for (int h = 1; h < halves_; ++h)
        for (int t = firstTrack; t <= lastTrack; ++t) {
            Node node{h, t};
            int clashes = liCost(net, nodeRect(node));
            if (groupAt(node) == 0 && clashes >= 0 && !(state.sequential && clashes > 0)) {
                cost[node] = 0;
                queue.push({0, node});
            }
        }

    auto relax = [&](const Node &from, const Node &next, double total) {
        auto known = cost.find(next);
        if (known != cost.end() && total >= known->second) return false;
        cost[next] = total;
        previous[next] = from;
        jumpedTo.erase(next);
        queue.push({total, next});
        return true;
    };

    bool found = false;
    Node end{};
    std::set<Node> done;
    while (!queue.empty()) {
        auto [distance, node] = queue.top();
        queue.pop();
        if (done.count(node)) continue;
        done.insert(node);
        if (groupAt(node) > 0) {
            found = true;
            end = node;
            break;
        }

        const Node steps[4] = {{node.half, node.track - 1}, {node.half - 1, node.track}, {node.half + 1, node.track}, {node.half, node.track + 1}};
        for (const Node &next : steps) {
            if (next.half < 1 || next.half >= halves_ || next.track < firstTrack || next.track > lastTrack) continue;
            if (done.count(next)) continue;
            int clashes = liCost(net, edgeRect(node, next));
            if (clashes < 0 || (state.sequential && clashes > 0)) continue;
            double step = (stepCost(node, next) + 10 * history(state.liHistory, next)) * (1 + state.present * clashes);
            if (next.track == node.track && trunk > 0 && node.track != trunk) step += 4;
            relax(node, next, distance + step);
        }

        // A node reached by a jumper keeps only the li1 under its mcon, under li.6's area, so the path
        // leaves it in li1.
        if (state.sequential || jumpedTo.count(node)) continue;
        std::vector<const Jumper *> behind;
        for (Node step = node; previous.count(step); step = previous[step]) {
            auto jump = jumpedTo.find(step);
            if (jump != jumpedTo.end()) behind.push_back(&jump->second);
        }

        // A longer bar contains a shorter one, so each direction stops at the first bar that the rails block.
        const int directions[4][2] = {{-1, 0}, {1, 0}, {0, -1}, {0, 1}};
        for (const auto &direction : directions) {
            for (int length = 1;; ++length) {
                Node next{node.half + direction[0] * length, node.track + direction[1] * length};
                if (next.half < 1 || next.half >= halves_ || next.track < firstTrack || next.track > lastTrack) break;
                if (!metalClear(net, hull(nodeRect(node), nodeRect(next)))) break;
                if (done.count(next)) continue;
                auto bar = jumper(net, node, next);
                if (!bar || !spacedFrom(*bar, behind)) continue;
                int clashes = jumperClashes(*bar) + std::max(0, liCost(net, nodeRect(next)));
                double metalHistory = 0;
                for (const Node &covered : barNodes(*bar)) metalHistory += history(state.metalHistory, covered);
                double step = (10.0 * state.jumperCost + stepCost(node, next) + 10 * metalHistory) * (1 + state.present * clashes);
                if (relax(node, next, distance + step)) jumpedTo.emplace(next, *bar);
            }
        }
    }
    if (!found) return false;

    // LAY THE PATH
    Node node = end;
    wires_.push_back({net, nodeRect(node), node, node});
    while (previous.count(node)) {
        Node before = previous[node];
        auto jump = jumpedTo.find(node);
        if (jump != jumpedTo.end()) {
            jumpers_.push_back(jump->second);
            wires_.push_back({net, nodeRect(before), before, before});
        } else {
            wires_.push_back({net, edgeRect(before, node), before, node});
        }
        node = before;
    }
    return true;
}

void Router::fillGaps(const std::string &net) {
    const Coord space = tech().rules.liSpace;
    for (int pass = 0; pass < 8; ++pass) {
        std::vector<Rect> fills;
        std::vector<Rect> rects = netRects(net);
        for (size_t i = 0; i < rects.size(); ++i)
            for (size_t j = i + 1; j < rects.size(); ++j) {
                const Rect &a = rects[i], &b = rects[j];
                Coord dx = gapX(a, b), dy = gapY(a, b);
                if (dx > 0 && dx < space && dy < 0)
                    fills.push_back({std::min(a.x1, b.x1), std::max(a.y0, b.y0), std::max(a.x0, b.x0), std::min(a.y1, b.y1)});
                else if (dy > 0 && dy < space && dx < 0)
                    fills.push_back({std::max(a.x0, b.x0), std::min(a.y1, b.y1), std::min(a.x1, b.x1), std::max(a.y0, b.y0)});
                else if (dx > 0 && dy > 0 && dx * dx + dy * dy < space * space) {
                    // A corner gap: one li1-wide patch over both corners, where it keeps li.3 from other nets
                    Coord growX = std::max<Coord>(1, (tech().rules.liWidth - dx + 1) / 2), growY = std::max<Coord>(1, (tech().rules.liWidth - dy + 1) / 2);
                    Rect patch{std::min(a.x1, b.x1) - growX, std::min(a.y1, b.y1) - growY, std::max(a.x0, b.x0) + growX,
                               std::max(a.y0, b.y0) + growY};
                    patch = {patch.x0 / 5 * 5, patch.y0 / 5 * 5, (patch.x1 + 4) / 5 * 5, (patch.y1 + 4) / 5 * 5};
                    if (legal(net, patch)) fills.push_back(patch);
                }
            }
        bool added = false;
        for (const Rect &fill : fills)
            if (!covered(net, fill)) {
                addFixed(net, fill);
                added = true;
            }
        if (!added) return;
    }
}

bool Router::covered(const std::string &net, const Rect &rect) const { return coveredBy(rect, netRects(net)); }

// The kit's L1M1 and M1M2 landings, laid along the track
Rect Router::mconLanding(const Node &node) const {
    const Rules &rules = tech().rules;
    return centred(x(node.half), tech().trackY(node.track), rules.mconSize + 2 * rules.met1MconEnclosureEnd,
                   rules.mconSize + 2 * rules.met1MconEnclosure);
}

Rect Router::pinLanding(const Node &node) const {
    Rect landing = mconLanding(node);
    const double across = static_cast<double>(landing.height());
    const Coord along = static_cast<Coord>(std::ceil(tech().rules.met1Area * 1e6 / across / 10.0)) * 10;
    return centred(x(node.half), tech().trackY(node.track), std::max(landing.width(), along), landing.height());
}

Rect Router::via1Landing(const Node &node) const {
    const Rules &rules = tech().rules;
    return centred(x(node.half), tech().trackY(node.track), rules.via1Size + 2 * rules.met1Via1EnclosureEnd,
                   rules.via1Size + 2 * rules.met1Via1Enclosure);
}

bool Router::landingClear(const std::string &net, const Rect &landing) const {
    for (const Shape &shape : metal_)
        if (shape.net != net && !spaced(landing, shape.rect, tech().rules.met1Space)) return false;
    return true;
}

Rect Router::mconCut(const Node &node) const {
    return centred(x(node.half), tech().trackY(node.track), tech().rules.mconSize, tech().rules.mconSize);
}

// A block router's mcon keeps ct.2 from the jumpers' own, or lies on one.
bool Router::cutClear(const Node &node) const {
    Rect cut = mconCut(node);
    for (const std::vector<Jumper> *list : {&jumpers_, &landings_})
        for (const Jumper &jumper : *list)
            for (const Rect &placed : {jumper.viaFrom, jumper.viaTo})
                if (!(placed == cut) && !spaced(placed, cut, tech().rules.mconSpace)) return false;
    return true;
}

bool Router::addPinLanding(const std::string &net) {
    size_t best = accessPoints(net).size();
    std::optional<Node> chosen;
    for (int h = 1; h < halves_; ++h)
        for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack; ++t) {
            Node node{h, t};
            Rect landing = pinLanding(node);
            if (!covered(net, mconCut(node)) || !landingClear(net, landing) || !cutClear(node)) continue;
            if (landing.x0 < tech().rules.met1Space / 2 || landing.x1 > width_ - tech().rules.met1Space / 2) continue;
            bool notched = false;
            for (const Shape &shape : metal_)
                notched = notched || (shape.net == net && !overlaps(shape.rect, landing) && !spaced(shape.rect, landing, tech().rules.met1Space));
            if (notched) continue;
            metal_.push_back({"met1", net, landing});
            size_t count = accessPoints(net).size();
            metal_.pop_back();
            if (count > best) {
                best = count;
                chosen = node;
            }
        }
    if (!chosen) return false;
    Rect landing = pinLanding(*chosen), cut = mconCut(*chosen);
    metal_.push_back({"met1", net, landing});
    landings_.push_back({net, *chosen, *chosen, landing, cut, cut, landing, landing});
    return true;
}

std::vector<Node> Router::mconPoints(const std::string &net) const {
    std::vector<Node> points;
    for (int h = 1; h < halves_; ++h)
        for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack && onMetTwo(h); ++t) {
            Node node{h, t};
            if (covered(net, mconCut(node)) && landingClear(net, mconLanding(node)) && cutClear(node)) points.push_back(node);
        }
    return points;
}

// A via1 from met2 counts where its landing lies on the pin's met1, or joins it and keeps m1.2
// from the met1 of every other net.
std::vector<Node> Router::via1Points(const std::string &net) const {
    std::vector<Rect> metal;
    for (const Shape &shape : metal_)
        if (shape.net == net) metal.push_back(shape.rect);
    std::vector<Node> points;
    if (metal.empty()) return points;
    for (int h = 1; h < halves_; ++h)
        for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack && onMetTwo(h); ++t) {
            Node node{h, t};
            Rect landing = via1Landing(node);
            bool onPin = coveredBy(landing, metal);
            bool joinsPin = std::any_of(metal.begin(), metal.end(), [&](const Rect &rect) { return joined(rect, landing); });
            if (onPin || (joinsPin && landingClear(net, landing))) points.push_back(node);
        }
    return points;
}

std::vector<Node> Router::liNodes(const std::string &net) const {
    std::vector<Node> nodes;
    for (int h = 1; h < halves_; ++h)
        for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack; ++t)
            if (covered(net, nodeRect({h, t}))) nodes.push_back({h, t});
    return nodes;
}

// Each track crossing once, whichever way it is reached
std::vector<Node> Router::accessPoints(const std::string &net) const {
    std::vector<Node> points = mconPoints(net), more = via1Points(net);
    points.insert(points.end(), more.begin(), more.end());
    std::sort(points.begin(), points.end());
    points.erase(std::unique(points.begin(), points.end()), points.end());
    return points;
}

void Router::growPins(const std::vector<std::string> &pins, Coord maxLength) {
    std::set<std::string> finished;
    for (int round = 0; round < 400 && finished.size() < pins.size(); ++round) {
        // LEAST-SERVED PIN FIRST
        std::string pin;
        size_t least = SIZE_MAX;
        for (const std::string &candidate : pins) {
            if (finished.count(candidate)) continue;
            size_t count = accessPoints(candidate).size();
            if (count < least) {
                least = count;
                pin = candidate;
            }
        }

        // Shortest li1 path from the pin to a met2 crossing it does not yet reach
        auto points = accessPoints(pin);
        std::set<Node> have(points.begin(), points.end());
        std::map<Node, Node> previous;
        std::map<Node, Coord> reach;
        using Entry = std::pair<Coord, Node>;
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
        for (int h = 1; h < halves_; ++h)
            for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack; ++t) {
                Node node{h, t};
                if (overlapsNet(pin, nodeRect(node)) && legal(pin, nodeRect(node))) {
                    reach[node] = 0;
                    queue.push({0, node});
                }
            }
        bool grown = false;
        std::set<Node> done;
        while (!queue.empty() && !grown) {
            auto [distance, node] = queue.top();
            queue.pop();
            if (done.count(node)) continue;
            done.insert(node);
            if (distance > 0 && onMetTwo(node.half) && !have.count(node) && landingClear(pin, mconLanding(node)) && cutClear(node)) {
                for (Node step = node; previous.count(step); step = previous[step]) addFixed(pin, edgeRect(previous[step], step));
                fillGaps(pin);
                grown = true;
                break;
            }
            const Node steps[4] = {{node.half, node.track - 1}, {node.half, node.track + 1}, {node.half - 1, node.track}, {node.half + 1, node.track}};
            for (const Node &next : steps) {
                if (next.half < 1 || next.half >= halves_ || next.track < tech().firstSignalTrack || next.track > tech().lastSignalTrack) continue;
                if (done.count(next) || !legal(pin, edgeRect(node, next))) continue;
                Coord total = distance + (next.track != node.track ? tech().trackPitch : std::abs(x(next.half) - x(node.half)));
                auto known = reach.find(next);
                if (total > maxLength || (known != reach.end() && known->second <= total)) continue;
                reach[next] = total;
                previous[next] = node;
                queue.push({total, next});
            }
        }
        if (!grown) finished.insert(pin);
    }
}

}  // namespace em12t
