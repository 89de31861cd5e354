#pragma once

#include <map>
#include <optional>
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

// A met1 bar between two mcons on one track or one half column, for a join that li1 cannot make.
struct Jumper {
    std::string net;
    Node from, to;
    Rect bar, viaFrom, viaTo, landingFrom, landingTo;   // bar at met1's least width between the landings

    std::vector<Rect> metal() const { return {bar, landingFrom, landingTo}; }
};

// li1 router on a grid of vertical lines and the met1 tracks. A node's half is the index of its
// vertical line; line 0 is the left side and the last the right side, and neither is routed on. Every
// shape is held to li.3 against other nets in the square metric; gaps under li.3 within one net are
// filled. Access is counted on the lines that lie on met2 tracks.
class Router {
public:
    // Lines at every half site (x = 0.23 h)
    Router(const Template &tech, Coord width);
    // Lines at the given x positions and at every met2 track
    Router(const Template &tech, Coord width, const std::vector<Coord> &lines);

    int halves() const { return halves_; }
    Coord x(int line) const { return lines_.at(line); }
    const std::vector<Coord> &lines() const { return lines_; }
    bool onMetTwo(int line) const;
    Rect nodeRect(const Node &node) const;
    Rect edgeRect(const Node &a, const Node &b) const;
    // Routing cost of a straight step from a to b, on one track or one line
    double stepCost(const Node &a, const Node &b) const;

    void addFixed(const std::string &net, const Rect &rect);
    // Every met1 of the cell, rails included: a landing must keep clear of any that is not its pin's.
    void addMetal(const std::string &net, const Rect &rect) { metal_.push_back({"met1", net, rect}); }
    // met1 that other nets' jumpers keep clear of until clearKeepouts; never drawn
    void addKeepout(const std::string &net, const Rect &rect) { metal_.push_back({"keepout", net, rect}); }
    void clearKeepouts();
    bool legal(const std::string &net, const Rect &rect) const;
    // Pairs of nets whose li1 breaks li.3
    std::vector<std::pair<std::string, std::string>> conflicts() const;
    // The line at x, or -1
    int lineAt(Coord x) const;
    // The net that routeNets last failed to join; empty when it failed on clashes or succeeded
    const std::string &failedNet() const { return failedNet_; }

    // Joins every net in li1, with met1 jumpers at jumperCost li1 steps each where li1 is congested.
    // Nets that clash are ripped up and routed again, at most passes times.
    bool routeNets(const std::vector<std::string> &nets, const std::map<std::string, int> &trunks, int jumperCost,
                   int passes, std::string &why);
    // A jumper from a to b on one track or one line, its mcons ct.2 apart, clear of fixed shapes
    std::optional<Jumper> jumper(const std::string &net, const Node &a, const Node &b) const;
    const std::vector<Jumper> &jumpers() const { return jumpers_; }
    void fillGaps(const std::string &net);

    // On-grid access points, each a met2 track x and a met1 track y: an mcon inside the pin's li1 or a
    // via1 on its met1, each with a landing clear of other nets' met1. accessPoints is their union.
    std::vector<Node> mconPoints(const std::string &net) const;
    std::vector<Node> via1Points(const std::string &net) const;
    std::vector<Node> accessPoints(const std::string &net) const;
    // Grid nodes whose li1 square lies inside the net's li1
    std::vector<Node> liNodes(const std::string &net) const;
    Rect mconLanding(const Node &node) const;
    // An mcon landing that stands alone, lengthened along the track to met1's least area (m1.6)
    Rect pinLanding(const Node &node) const;
    Rect via1Landing(const Node &node) const;
    // Grows pins one path at a time, least-served pin first, paths of at most maxLength of new li1.
    void growPins(const std::vector<std::string> &pins, Coord maxLength);
    // An mcon with its met1 landing on the pin's li1, at the node where it adds the most via1 points;
    // false where none adds one. The landing joins the via1 landings of the met2 tracks beside it.
    bool addPinLanding(const std::string &net);
    const std::vector<Jumper> &landings() const { return landings_; }

    const std::vector<Shape> &shapes() const { return shapes_; }
    std::vector<Rect> netRects(const std::string &net) const;

private:
    bool overlapsNet(const std::string &net, const Rect &rect) const;
    bool covered(const std::string &net, const Rect &rect) const;
    bool landingClear(const std::string &net, const Rect &landing) const;
    Rect mconCut(const Node &node) const;
    bool cutClear(const Node &node) const;
    struct Wire {
        std::string net;
        Rect rect;
        Node from, to;
    };
    struct Negotiation {
        bool sequential = false;                  // clashes forbidden, li1 only
        int jumperCost = 1;                       // li1 steps
        double present = 0.5;
        std::map<Node, double> liHistory, metalHistory;
    };
    std::vector<std::vector<int>> groupsOf(const std::vector<Rect> &rects, const std::string &net) const;
    std::vector<Rect> routedRects(const std::string &net) const;
    int liCost(const std::string &net, const Rect &rect) const;
    void commitWires();
    bool metalClear(const std::string &net, const Rect &rect) const;
    int jumperClashes(const Jumper &jumper) const;
    bool ownJumpersSpaced(const Jumper &jumper) const;
    bool spacedFrom(const Jumper &jumper, const std::vector<const Jumper *> &others) const;
    std::vector<Node> barNodes(const Jumper &jumper) const;
    bool joinGroups(const std::string &net, int trunk, const std::vector<Rect> &rects,
                    const std::vector<std::vector<int>> &groups, const Negotiation &state);

    const Template *techPointer_;
    const Template &tech() const { return *techPointer_; }
    Coord width_;
    std::vector<Coord> lines_;
    int halves_;
    std::vector<Shape> shapes_;
    std::vector<Shape> metal_;                     // rails and jumper bars
    std::vector<Jumper> jumpers_;
    std::vector<Jumper> landings_;                // a pin's own mcon and landing, from and to one node
    std::vector<Wire> wires_;
    std::string failedNet_;                     // li1 paths while routing is negotiated
};

}  // namespace em12t
