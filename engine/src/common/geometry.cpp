#include "agave/geometry.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <tuple>

namespace agave {

namespace gtl = boost::polygon;

Coord to_dbu(double um, const std::string& what)
{
    if (!std::isfinite(um) || std::fabs(um) > kLengthLimit * kUmPerDbu)
        throw std::runtime_error(what + " = " + std::to_string(um) + " um is not a finite length within " +
                                 format_um(kLengthLimit) + " um");
    const double units = um / kUmPerDbu;
    const double rounded = std::round(units);
    if (std::fabs(units - rounded) > 1e-6)
        throw std::runtime_error(what + " = " + std::to_string(um) + " um is off the 5 nm grid");
    return static_cast<Coord>(rounded);
}

std::string format_um(Coord value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", value * kUmPerDbu);
    return text;
}

bool Rect::operator<(const Rect& o) const
{
    return std::tie(y1, x1, y2, x2) < std::tie(o.y1, o.x1, o.y2, o.x2);
}

Rect centred(Coord cx, Coord cy, Coord width, Coord height)
{
    return {cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height};
}

Coord gap(const Rect& a, const Rect& b)
{
    const Coord dx = std::max<Coord>({0, b.x1 - a.x2, a.x1 - b.x2});
    const Coord dy = std::max<Coord>({0, b.y1 - a.y2, a.y1 - b.y2});
    return std::max(dx, dy);
}

bool joins_solidly(const Rect& a, const Rect& b, Coord width)
{
    if (!a.touches(b))
        return false;
    const bool spans_x = (a.x1 <= b.x1 && b.x2 <= a.x2) || (b.x1 <= a.x1 && a.x2 <= b.x2);
    const bool spans_y = (a.y1 <= b.y1 && b.y2 <= a.y2) || (b.y1 <= a.y1 && a.y2 <= b.y2);
    if (spans_x || spans_y)
        return true;
    const double dx = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
    const double dy = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
    return dx * dx + dy * dy >= static_cast<double>(width) * width;
}

PolygonSet to_set(const std::vector<Rect>& rects)
{
    PolygonSet set;
    for (const Rect& r : rects) {
        if (r.empty())
            continue;
        set.insert(gtl::rectangle_data<Coord>(r.x1, r.y1, r.x2, r.y2));
    }
    return set;
}

std::vector<Rect> to_rects(const PolygonSet& set)
{
    std::vector<gtl::rectangle_data<Coord>> pieces;
    set.get_rectangles(pieces, gtl::HORIZONTAL);
    std::vector<Rect> rects;
    rects.reserve(pieces.size());
    for (const auto& p : pieces)
        rects.push_back({gtl::xl(p), gtl::yl(p), gtl::xh(p), gtl::yh(p)});
    std::sort(rects.begin(), rects.end());
    return rects;
}

std::vector<Rect> merge(const std::vector<Rect>& rects)
{
    return to_rects(to_set(rects));
}

std::vector<Rect> subtract(const std::vector<Rect>& rects, const std::vector<Rect>& holes)
{
    using namespace gtl::operators;
    PolygonSet result = to_set(rects);
    result -= to_set(holes);
    return to_rects(result);
}

}  // namespace agave
