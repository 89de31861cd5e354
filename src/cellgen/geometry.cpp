#include "geometry.h"

#include <boost/polygon/polygon.hpp>

namespace em12t {

namespace gtl = boost::polygon;

std::vector<Rect> mergeRects(const std::vector<Rect> &rects) {
    using Box = gtl::rectangle_data<Coord>;
    gtl::polygon_90_set_data<Coord> set;
    for (const Rect &rect : rects)
        if (!rect.empty()) set.insert(Box(rect.x0, rect.y0, rect.x1, rect.y1));

    std::vector<Box> boxes;
    set.get_rectangles(boxes, gtl::HORIZONTAL);

    std::vector<Rect> merged;
    for (const Box &box : boxes)
        merged.push_back({gtl::xl(box), gtl::yl(box), gtl::xh(box), gtl::yh(box)});
    std::sort(merged.begin(), merged.end());
    return merged;
}

}  // namespace em12t
