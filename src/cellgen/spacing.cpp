#include "spacing.h"

#include <cmath>
#include <sstream>

namespace em12t {

double distance(const Rect &a, const Rect &b) {
    double dx = static_cast<double>(std::max<Coord>(0, gapX(a, b)));
    double dy = static_cast<double>(std::max<Coord>(0, gapY(a, b)));
    return std::sqrt(dx * dx + dy * dy);
}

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
            if (gap < static_cast<double>(rule->second) - 0.5)
                faults.push_back("space " + std::to_string(gap / 1000.0).substr(0, 5) + " um: " + where.str());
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
