#include "spacing.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace em12t {

double distance(const Rect &a, const Rect &b) {
    double dx = static_cast<double>(std::max<Coord>(0, gapX(a, b)));
    double dy = static_cast<double>(std::max<Coord>(0, gapY(a, b)));
    return std::sqrt(dx * dx + dy * dy);
}

namespace {

// The box between two shapes of one net, filled by that net's own shapes on their layer: the two are
// steps of one polygon, not the sides of a notch.
bool gapCovered(const std::vector<Shape> &shapes, const Shape &a, const Shape &b) {
    Rect box{std::min(a.rect.x1, b.rect.x1), std::min(a.rect.y1, b.rect.y1), std::max(a.rect.x0, b.rect.x0),
             std::max(a.rect.y0, b.rect.y0)};
    if (box.x0 > box.x1) std::swap(box.x0, box.x1);
    if (box.y0 > box.y1) std::swap(box.y0, box.y1);
    if (box.empty()) return false;
    std::vector<Rect> parts;
    for (const Shape &shape : shapes) {
        if (shape.layer != a.layer || shape.net != a.net) continue;
        Rect part{std::max(box.x0, shape.rect.x0), std::max(box.y0, shape.rect.y0), std::min(box.x1, shape.rect.x1),
                  std::min(box.y1, shape.rect.y1)};
        if (!part.empty()) parts.push_back(part);
    }
    Coord area = 0;
    for (const Rect &part : mergeRects(parts)) area += part.width() * part.height();
    return area == box.width() * box.height();
}

}  // namespace

std::vector<std::string> spacingFaults(const std::vector<Shape> &shapes, const std::map<std::string, Coord> &space) {
    std::vector<std::string> faults;
    for (size_t i = 0; i < shapes.size(); ++i) {
        auto rule = space.find(shapes[i].layer);
        if (rule == space.end()) continue;
        for (size_t j = i + 1; j < shapes.size(); ++j) {
            if (shapes[j].layer != shapes[i].layer) continue;
            const Shape &a = shapes[i], &b = shapes[j];
            bool joined = touches(a.rect, b.rect) && !(gapX(a.rect, b.rect) == 0 && gapY(a.rect, b.rect) == 0);
            std::ostringstream where;
            where << a.layer << " " << (a.net.empty() ? "-" : a.net) << " (" << um(a.rect.x0) << "," << um(a.rect.y0) << ") and "
                  << (b.net.empty() ? "-" : b.net) << " (" << um(b.rect.x0) << "," << um(b.rect.y0) << ")";
            if (joined) {
                if (!a.net.empty() && !b.net.empty() && a.net != b.net) faults.push_back("short: " + where.str());
                continue;
            }
            double gap = distance(a.rect, b.rect);
            if (gap < static_cast<double>(rule->second) - 0.5 && !a.net.empty() && a.net == b.net &&
                gapCovered(shapes, a, b))
                continue;
            if (gap < static_cast<double>(rule->second) - 0.5)
                faults.push_back("space " + std::to_string(gap / 1000.0).substr(0, 5) + " um: " + where.str());
        }
    }
    return faults;
}

std::vector<std::string> contactGateFaults(const std::vector<Shape> &shapes, const Rules &rules) {
    std::vector<Rect> polys;
    for (const Shape &shape : shapes)
        if (shape.layer == "poly") polys.push_back(shape.rect);
    std::vector<std::string> faults;
    for (const Shape &licon : shapes) {
        if (licon.layer != "licon") continue;
        if (std::any_of(polys.begin(), polys.end(), [&](const Rect &poly) { return inside(licon.rect, poly); })) continue;
        for (const Rect &poly : polys) {
            double gap = distance(licon.rect, poly);
            if (gap < static_cast<double>(rules.liconGateSpace) - 0.5) {
                std::ostringstream where;
                where << "licon.11 " << gap / 1000.0 << " um: licon " << licon.net << " at (" << um(licon.rect.x0) << ","
                      << um(licon.rect.y0) << ") and poly at (" << um(poly.x0) << "," << um(poly.y0) << ")";
                faults.push_back(where.str());
            }
        }
    }
    return faults;
}

std::map<std::string, Coord> kitSpacing(const Template &tech) {
    const Rules &rules = tech.rules;
    return {{"diff", rules.diffSpace}, {"tap", rules.diffSpace}, {"poly", rules.polySpace}, {"licon", rules.liconSpace},
            {"li1", rules.liSpace}, {"mcon", rules.mconSpace}};
}

}  // namespace em12t
