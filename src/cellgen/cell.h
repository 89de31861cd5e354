#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "geometry.h"
#include "netlist.h"
#include "placer.h"
#include "router.h"
#include "template.h"

namespace em12t {

enum class Direction { Input, Output, Power, Ground };

struct Pin {
    std::string name;
    Direction direction = Direction::Input;
    std::vector<Node> access;                     // the union of mcon and via1
    std::vector<Node> mcon, via1;
    Node label;                                   // on the pin's li1
};

struct Cell {
    std::string name;
    bool tap = false;
    bool fill = false;
    int sites = 0;
    Coord width = 0, height = 0;
    std::vector<std::string> ports;
    std::vector<Pin> pins;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::optional<Placement> placement;
    std::vector<Coord> gridX;                     // the router's vertical lines; a pin's node half indexes them
    int widened = 0;                              // columns past the least width
    int spares = 0;                               // kept spare columns
    int attempts = 0;                             // placements tried, the drawn one included
    int jumperCost = 0;                           // of the routing drawn; 0 when li1 alone routed it
};

// Routes and draws a placed logic cell. Returns nothing with why set when routing fails, and the net
// that failed where one can be named.
std::optional<Cell> drawLogicCell(const Template &tech, const Subcircuit &circuit, const Placement &placement,
                                  std::string &why, std::string &failedNet);
std::optional<Cell> drawLogicCell(const Template &tech, const Subcircuit &circuit, const Placement &placement,
                                  std::string &why);

// The tap and end cap: an ntap under VPWR, a ptap over VGND, one site wide.
Cell drawTapCell(const Template &tech, const std::string &name);

// A filler of the given sites: rails, well and implants as every logic cell carries them, nothing else.
Cell drawFillCell(const Template &tech, const std::string &name, int sites);

// Folds, places and draws a cell. A placement that cannot be routed is replaced by another compacted
// form at the same width; a spare column and then a wider column count follow only when none is left.
// Throws on failure.
Cell generateCell(const Template &tech, const Subcircuit &schematic);

}  // namespace em12t
