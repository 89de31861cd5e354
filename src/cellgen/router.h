#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "geometry.h"
#include "template.h"

namespace em12t {

struct Node {
    int half = 0, track = 0;
    bool operator<(const Node &other) const { return half != other.half ? half < other.half : track < other.track; }
    bool operator==(const Node &other) const { return half == other.half && track == other.track; }
};

// li1 router on the grid of half columns (x = 0.23 h) and met1 tracks. Every shape is held to
// li.3 against other nets in the square metric; gaps under li.3 within one net are filled.
class Router {
public:
    Router(const Template &tech, Coord width);

    int halves() const { return halves_; }
    Rect nodeRect(const Node &node) const;
    Rect edgeRect(const Node &a, const Node &b) const;

    void addFixed(const std::string &net, const Rect &rect);
    // Every met1 of the cell, rails included: a landing must keep clear of any that is not its pin's.
    void addMetal(const std::string &net, const Rect &rect) { metal_.push_back({"met1", net, rect}); }
    bool legal(const std::string &net, const Rect &rect) const;
    std::vector<std::string> conflicts() const;

    // Joins every piece of the net; trunk is the preferred horizontal track (0 for none).
    bool connect(const std::string &net, int trunk, std::string &why);
    void fillGaps(const std::string &net);

    // On-grid access points: met2 track x, met1 track y, mcon inside the pin's li1, landing clear of met1.
    std::vector<Node> accessPoints(const std::string &net) const;
    // Grows pins one path at a time, least-served pin first, paths of at most maxSteps new nodes.
    void growPins(const std::vector<std::string> &pins, int maxSteps);

    const std::vector<Shape> &shapes() const { return shapes_; }
    std::vector<Rect> netRects(const std::string &net) const;

private:
    bool overlapsNet(const std::string &net, const Rect &rect) const;
    bool covered(const std::string &net, const Rect &rect) const;
    bool landingClear(const std::string &net, const Node &node) const;
    std::vector<std::vector<int>> components(const std::string &net) const;

    const Template *techPointer_;
    const Template &tech() const { return *techPointer_; }
    Coord width_;
    int halves_;
    std::vector<Shape> shapes_;
    std::vector<Shape> metal_;
};

}  // namespace em12t
