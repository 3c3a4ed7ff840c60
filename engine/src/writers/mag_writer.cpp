#include <algorithm>
#include <map>
#include <stdexcept>

#include "agave/supplies.hpp"
#include "agave/writers.hpp"

namespace agave {

namespace {

struct MagLayer {
    Layer layer;
    const char* name;
};

// Magic keeps one tile type per point of a plane, so each plane is written as
// disjoint rectangles: contacts over devices over diffusion over poly.
std::map<std::string, std::vector<Rect>> planes(const Layout& layout)
{
    using namespace boost::polygon::operators;
    auto set = [&](Layer layer) { return to_set(layout.rects(layer)); };

    PolygonSet ndiff = set(Layer::ndiff);
    PolygonSet pdiff = set(Layer::pdiff);
    PolygonSet poly = set(Layer::poly);
    PolygonSet nfet = ndiff & poly;
    PolygonSet pfet = pdiff & poly;
    PolygonSet diff_contacts = set(Layer::ndiffc) + set(Layer::pdiffc);
    PolygonSet tap_contacts = set(Layer::ptapc) + set(Layer::ntapc);
    PolygonSet poly_contacts = set(Layer::polycont);
    PolygonSet licon = diff_contacts + tap_contacts + poly_contacts;
    PolygonSet mcon = set(Layer::mcon);

    std::map<std::string, std::vector<Rect>> out;
    out["nwell"] = to_rects(set(Layer::nwell));
    out["pwell"] = to_rects(set(Layer::pwell));
    out["mvnmos"] = to_rects(nfet);
    out["mvpmos"] = to_rects(pfet);
    out["mvndiff"] = to_rects(ndiff - poly - set(Layer::ndiffc));
    out["mvpdiff"] = to_rects(pdiff - poly - set(Layer::pdiffc));
    out["mvpsubdiff"] = to_rects(set(Layer::ptap) - set(Layer::ptapc));
    out["mvnsubdiff"] = to_rects(set(Layer::ntap) - set(Layer::ntapc));
    out["mvndiffc"] = to_rects(set(Layer::ndiffc));
    out["mvpdiffc"] = to_rects(set(Layer::pdiffc));
    out["mvpsubdiffcont"] = to_rects(set(Layer::ptapc));
    out["mvnsubdiffcont"] = to_rects(set(Layer::ntapc));
    out["poly"] = to_rects(poly - ndiff - pdiff - poly_contacts);
    out["polycont"] = to_rects(poly_contacts);
    out["locali"] = to_rects(set(Layer::li1) - licon - mcon);
    out["viali"] = to_rects(mcon);
    out["metal1"] = to_rects(set(Layer::met1) - mcon);
    return out;
}

const char* layer_name(Layer layer)
{
    switch (layer) {
    case Layer::li1:
        return "locali";
    case Layer::met1:
        return "metal1";
    case Layer::nwell:
        return "nwell";
    case Layer::pwell:
        return "pwell";
    default:
        throw std::logic_error("label on a layer that carries no port");
    }
}

std::string port_kind(const std::string& name, const Cell& cell)
{
    if (is_supply(name))
        return std::string(is_ground(name) ? "ground" : "power") + " bidirectional" + (is_rail(name) ? " abutment" : "");
    const Pin* pin = cell.pin(name);
    if (!pin)
        throw std::logic_error("label " + name + " names no port");
    return pin->direction == Direction::input ? "signal input" : "signal output";
}

}  // namespace

void label_probes(Layout& layout, const Cell& cell)
{
    for (const std::string& net : cell.probes) {
        std::vector<Rect> li = layout.rects(Layer::li1, net);
        if (li.empty())
            throw std::runtime_error(cell.name + ": probe net " + net + " has no li1");
        std::sort(li.begin(), li.end());
        layout.labels.push_back({Layer::li1, li.front(), net, LabelKind::probe});
    }
}

void write_mag(std::ostream& out, const Layout& layout, const Cell& cell)
{
    out << "magic\n";
    out << "tech sky130A\n";
    out << "magscale 1 2\n";
    out << "timestamp " << kMagicTimestamp << "\n";

    static const char* const order[] = {"nwell",    "pwell",    "mvnmos",         "mvpmos",         "mvndiff",
                                        "mvpdiff",  "mvpsubdiff", "mvnsubdiff",   "mvndiffc",       "mvpdiffc",
                                        "mvpsubdiffcont", "mvnsubdiffcont", "poly", "polycont",     "locali",
                                        "viali",    "metal1"};
    const auto tiles = planes(layout);
    for (const char* name : order) {
        const auto& rects = tiles.at(name);
        if (rects.empty())
            continue;
        out << "<< " << name << " >>\n";
        for (const Rect& r : rects)
            out << "rect " << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2 << "\n";
    }

    const std::vector<std::string> ports = cell.ports();
    out << "<< labels >>\n";
    for (const Label& label : layout.labels) {
        const Rect& r = label.rect;
        out << "flabel " << layer_name(label.layer) << " s " << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2
            << " 0 FreeSans 200 0 0 0 " << label.text << "\n";
        if (label.kind != LabelKind::port)
            continue;
        const auto found = std::find(ports.begin(), ports.end(), label.text);
        if (found == ports.end())
            throw std::logic_error(cell.name + ": label " + label.text + " is not a port");
        out << "port " << (found - ports.begin() + 1) << " nsew " << port_kind(label.text, cell) << "\n";
    }

    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << layout.width << " " << layout.height << "\n";
    const char* lef_class = cell.kind == CellKind::tap ? "CORE WELLTAP" : cell.kind == CellKind::fill ? "CORE SPACER"
                                                                                                        : "CORE";
    out << "string LEFclass " << lef_class << "\n";
    out << "string LEFsite " << layout.site << "\n";
    out << "string LEFsymmetry X Y\n";
    for (const auto& [layer, rects] : layout.hints) {
        out << "string MASKHINTS_" << layer;
        for (const Rect& r : merge(rects))
            out << " " << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2;
        out << "\n";
    }
    out << "<< end >>\n";
}

}  // namespace agave
