#include "router.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <queue>
#include <set>

namespace em12t {

Router::Router(const Template &tech, Coord width)
    : techPointer_(&tech), width_(width), halves_(static_cast<int>(2 * width / tech.siteWidth)) {}

Rect Router::nodeRect(const Node &node) const {
    return centred(tech().halfColumnX(node.half), tech().trackY(node.track), tech().rules.liWidth, tech().rules.liWidth);
}

Rect Router::edgeRect(const Node &a, const Node &b) const { return hull(nodeRect(a), nodeRect(b)); }

void Router::addFixed(const std::string &net, const Rect &rect) { shapes_.push_back({"li1", net, rect}); }

bool Router::legal(const std::string &net, const Rect &rect) const {
    const Coord margin = tech().rules.liSpace / 2;
    if (rect.x0 < margin || rect.x1 > width_ - margin) return false;
    for (const Shape &shape : shapes_)
        if (shape.net != net && !spaced(rect, shape.rect, tech().rules.liSpace)) return false;
    return true;
}

std::vector<std::string> Router::conflicts() const {
    std::vector<std::string> found;
    for (size_t i = 0; i < shapes_.size(); ++i)
        for (size_t j = i + 1; j < shapes_.size(); ++j)
            if (shapes_[i].net != shapes_[j].net && !spaced(shapes_[i].rect, shapes_[j].rect, tech().rules.liSpace))
                found.push_back(shapes_[i].net + " and " + shapes_[j].net);
    return found;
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

std::vector<std::vector<int>> Router::components(const std::string &net) const {
    std::vector<int> members;
    for (size_t i = 0; i < shapes_.size(); ++i)
        if (shapes_[i].net == net) members.push_back(static_cast<int>(i));
    std::vector<int> parent(members.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    for (size_t i = 0; i < members.size(); ++i)
        for (size_t j = i + 1; j < members.size(); ++j) {
            const Rect &a = shapes_[members[i]].rect, &b = shapes_[members[j]].rect;
            // Abutting counts as joined; a corner touch does not.
            bool joined = (gapX(a, b) <= 0 && gapY(a, b) < 0) || (gapX(a, b) < 0 && gapY(a, b) <= 0);
            if (joined) parent[root(static_cast<int>(i))] = root(static_cast<int>(j));
        }
    std::map<int, std::vector<int>> groups;
    for (size_t i = 0; i < members.size(); ++i) groups[root(static_cast<int>(i))].push_back(members[i]);
    std::vector<std::vector<int>> result;
    for (auto &[key, group] : groups) result.push_back(group);
    std::sort(result.begin(), result.end());
    return result;
}

bool Router::connect(const std::string &net, int trunk, std::string &why) {
    const int firstTrack = tech().firstSignalTrack, lastTrack = tech().lastSignalTrack;
    for (int round = 0;; ++round) {
        auto groups = components(net);
        if (groups.size() <= 1) return true;
        if (round > 64) {
            why = "net " + net + " did not join after 64 paths";
            return false;
        }

        auto touchesGroup = [&](const Node &node, const std::vector<int> &group) {
            Rect rect = nodeRect(node);
            for (int i : group) {
                const Rect &other = shapes_[i].rect;
                if (gapX(other, rect) < 0 && gapY(other, rect) < 0) return true;
            }
            return false;
        };

        // Dijkstra from the first group to any other group of the net.
        std::map<Node, long> cost;
        std::map<Node, Node> previous;
        using Entry = std::pair<long, Node>;
        auto later = [](const Entry &a, const Entry &b) { return a.first != b.first ? a.first > b.first : b.second < a.second; };
        std::priority_queue<Entry, std::vector<Entry>, decltype(later)> queue(later);
        for (int h = 1; h < halves_; ++h)
            for (int t = firstTrack; t <= lastTrack; ++t) {
                Node node{h, t};
                if (touchesGroup(node, groups[0]) && legal(net, nodeRect(node))) {
                    cost[node] = 0;
                    queue.push({0, node});
                }
            }
        std::set<int> others;
        for (size_t g = 1; g < groups.size(); ++g) others.insert(static_cast<int>(g));
        bool found = false;
        Node end{};
        std::set<Node> done;
        while (!queue.empty()) {
            auto [distance, node] = queue.top();
            queue.pop();
            if (done.count(node)) continue;
            done.insert(node);
            bool reached = false;
            for (int g : others) reached = reached || touchesGroup(node, groups[g]);
            if (reached && distance > 0) {
                found = true;
                end = node;
                break;
            }
            if (reached) {
                // A start node that already meets another group: join with the node alone.
                found = true;
                end = node;
                break;
            }
            const Node steps[4] = {{node.half, node.track - 1}, {node.half - 1, node.track}, {node.half + 1, node.track}, {node.half, node.track + 1}};
            for (const Node &next : steps) {
                if (next.half < 1 || next.half >= halves_ || next.track < firstTrack || next.track > lastTrack) continue;
                if (done.count(next)) continue;
                if (!legal(net, edgeRect(node, next))) continue;
                long step = 10;
                if (next.track == node.track && trunk > 0 && node.track != trunk) step += 4;
                long total = distance + step;
                auto known = cost.find(next);
                if (known == cost.end() || total < known->second) {
                    cost[next] = total;
                    previous[next] = node;
                    queue.push({total, next});
                }
            }
        }
        if (!found) {
            why = "no li1 path joins net " + net;
            return false;
        }

        // LAY THE PATH
        Node node = end;
        addFixed(net, nodeRect(node));
        while (previous.count(node)) {
            Node before = previous[node];
            addFixed(net, edgeRect(before, node));
            node = before;
        }
    }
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

bool Router::covered(const std::string &net, const Rect &rect) const {
    std::vector<Rect> clipped;
    for (const Shape &shape : shapes_) {
        if (shape.net != net) continue;
        Rect part{std::max(rect.x0, shape.rect.x0), std::max(rect.y0, shape.rect.y0), std::min(rect.x1, shape.rect.x1),
                  std::min(rect.y1, shape.rect.y1)};
        if (!part.empty()) clipped.push_back(part);
    }
    Coord area = 0;
    for (const Rect &part : mergeRects(clipped)) area += part.width() * part.height();
    return area == rect.width() * rect.height();
}

bool Router::landingClear(const std::string &net, const Node &node) const {
    const Rules &rules = tech().rules;
    Coord x = tech().halfColumnX(node.half), y = tech().trackY(node.track);
    Rect landing{x - rules.mconSize / 2 - rules.met1MconEnclosureEnd, y - rules.mconSize / 2 - rules.met1MconEnclosure,
                 x + rules.mconSize / 2 + rules.met1MconEnclosureEnd, y + rules.mconSize / 2 + rules.met1MconEnclosure};
    for (const Shape &shape : metal_)
        if (shape.net != net && !spaced(landing, shape.rect, rules.met1Space)) return false;
    return true;
}

std::vector<Node> Router::accessPoints(const std::string &net) const {
    std::vector<Node> points;
    for (int h = 1; h < halves_; h += 2)
        for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack; ++t) {
            Node node{h, t};
            Rect cut = centred(tech().halfColumnX(h), tech().trackY(t), tech().rules.mconSize, tech().rules.mconSize);
            if (covered(net, cut) && landingClear(net, node)) points.push_back(node);
        }
    return points;
}

void Router::growPins(const std::vector<std::string> &pins, int maxSteps) {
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

        auto points = accessPoints(pin);
        std::set<Node> have(points.begin(), points.end());
        std::map<Node, Node> previous;
        std::map<Node, int> depth;
        std::queue<Node> queue;
        for (int h = 1; h < halves_; ++h)
            for (int t = tech().firstSignalTrack; t <= tech().lastSignalTrack; ++t) {
                Node node{h, t};
                if (overlapsNet(pin, nodeRect(node)) && legal(pin, nodeRect(node))) {
                    depth[node] = 0;
                    queue.push(node);
                }
            }
        bool grown = false;
        while (!queue.empty() && !grown) {
            Node node = queue.front();
            queue.pop();
            if (depth[node] >= maxSteps) continue;
            const Node steps[4] = {{node.half, node.track - 1}, {node.half, node.track + 1}, {node.half - 1, node.track}, {node.half + 1, node.track}};
            for (const Node &next : steps) {
                if (next.half < 1 || next.half >= halves_ || next.track < tech().firstSignalTrack || next.track > tech().lastSignalTrack) continue;
                if (depth.count(next) || !legal(pin, edgeRect(node, next))) continue;
                depth[next] = depth[node] + 1;
                previous[next] = node;
                if (next.half % 2 == 1 && !have.count(next) && landingClear(pin, next)) {
                    for (Node step = next; previous.count(step); step = previous[step]) addFixed(pin, edgeRect(previous[step], step));
                    fillGaps(pin);
                    grown = true;
                    break;
                }
                queue.push(next);
            }
        }
        if (!grown) finished.insert(pin);
    }
}

}  // namespace em12t
