#include "agave/antenna.hpp"

#include <cstdio>
#include <set>
#include <stdexcept>

namespace agave {

namespace gtl = boost::polygon;

namespace {

Area area_of(const PolygonSet& set)
{
    Area total = 0;
    for (const Rect& r : to_rects(set))
        total += static_cast<Area>(r.width()) * r.height();
    return total;
}

}  // namespace

AntennaAreas antenna_areas(const Layout& layout)
{
    using namespace gtl::operators;
    AntennaAreas out;
    const PolygonSet diffusion = to_set(layout.rects(Layer::ndiff)) + to_set(layout.rects(Layer::pdiff));
    const PolygonSet poly = to_set(layout.rects(Layer::poly));

    std::set<std::string> gates;
    for (const Shape& s : layout.shapes)
        if (s.layer == Layer::poly)
            gates.insert(s.net);
    for (const std::string& net : gates) {
        const Area area = area_of(to_set(layout.rects(Layer::poly, net)) & diffusion);
        if (area > 0)
            out.gate[net] = area;
    }

    // each piece of source or drain takes the net of its contacts
    PolygonSet terminals = diffusion;
    terminals -= poly;
    std::vector<gtl::polygon_90_with_holes_data<Coord>> pieces;
    terminals.get(pieces);
    for (const auto& piece : pieces) {
        std::set<std::string> nets;
        for (const Shape& s : layout.shapes) {
            if (s.layer != Layer::ndiffc && s.layer != Layer::pdiffc)
                continue;
            const gtl::point_data<Coord> centre((s.rect.x1 + s.rect.x2) / 2, (s.rect.y1 + s.rect.y2) / 2);
            if (gtl::contains(piece, centre, true))
                nets.insert(s.net);
        }
        if (nets.size() > 1)
            throw std::logic_error(layout.cell + ": one diffusion carries contacts of nets " + *nets.begin() +
                                   " and " + *nets.rbegin());
        if (nets.empty())
            continue;
        PolygonSet own;
        own.insert(piece);
        out.diffusion[*nets.begin()] += area_of(own);
    }
    return out;
}

std::string format_area(Area area)
{
    // 25 millionths of an um2 to the square database unit
    const Area millionths = area * 25;
    char text[40];
    std::snprintf(text, sizeof text, "%lld.%06lld", millionths / 1000000, millionths % 1000000);
    return text;
}

}  // namespace agave
