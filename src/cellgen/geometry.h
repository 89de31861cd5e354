#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace em12t {

// Lengths are integer nanometres throughout; the kit's grid is 5 nm.
using Coord = std::int64_t;

inline Coord nm(double um) { return static_cast<Coord>(um * 1000.0 + (um >= 0 ? 0.5 : -0.5)); }
inline double um(Coord value) { return static_cast<double>(value) / 1000.0; }

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Rect &other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator<(const Rect &other) const {
        if (y0 != other.y0) return y0 < other.y0;
        if (x0 != other.x0) return x0 < other.x0;
        if (y1 != other.y1) return y1 < other.y1;
        return x1 < other.x1;
    }
};

inline Rect centred(Coord x, Coord y, Coord width, Coord height) {
    return {x - width / 2, y - height / 2, x + width / 2, y + height / 2};
}

inline Rect hull(const Rect &a, const Rect &b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// Gap along each axis; negative where the projections overlap.
inline Coord gapX(const Rect &a, const Rect &b) { return std::max(a.x0 - b.x1, b.x0 - a.x1); }
inline Coord gapY(const Rect &a, const Rect &b) { return std::max(a.y0 - b.y1, b.y0 - a.y1); }

inline bool touches(const Rect &a, const Rect &b) { return gapX(a, b) <= 0 && gapY(a, b) <= 0; }

// Square metric: at least as strict as the euclidian one the decks use.
inline bool spaced(const Rect &a, const Rect &b, Coord space) {
    return gapX(a, b) >= space || gapY(a, b) >= space;
}

inline bool inside(const Rect &inner, const Rect &outer) {
    return inner.x0 >= outer.x0 && inner.y0 >= outer.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

struct Shape {
    std::string layer;
    std::string net;  // empty for shapes that belong to no net
    Rect rect;
};

struct Label {
    std::string layer;
    std::string text;
    Coord x = 0, y = 0;
};

// Merged rectangles of a set that may overlap, as horizontal slices.
std::vector<Rect> mergeRects(const std::vector<Rect> &rects);

}  // namespace em12t
