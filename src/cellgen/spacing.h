#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.h"
#include "template.h"

namespace em12t {

// Euclidian distance between two rectangles; zero where they touch or overlap.
double distance(const Rect &a, const Rect &b);

// Pairs of shapes on one layer closer than the layer's space. Touching shapes of one net are one
// polygon and pass; touching shapes of two nets are a short.
std::vector<std::string> spacingFaults(const std::vector<Shape> &shapes, const std::map<std::string, Coord> &space);

// Diffusion licons (those on no poly) closer to a poly than licon.11 allows.
std::vector<std::string> contactGateFaults(const std::vector<Shape> &shapes, const Rules &rules);

// The kit's spacing for diffusion, poly, licon, li1 and mcon.
std::map<std::string, Coord> kitSpacing(const Template &tech);

}  // namespace em12t
