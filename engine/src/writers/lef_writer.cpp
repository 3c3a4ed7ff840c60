#include <algorithm>
#include <set>

#include "agave/supplies.hpp"
#include "agave/writers.hpp"

namespace agave {

namespace {

void rects(std::ostream& out, const char* layer, const std::vector<Rect>& list)
{
    if (list.empty())
        return;
    out << "      LAYER " << layer << " ;\n";
    for (const Rect& r : merge(list))
        out << "        RECT " << format_um(r.x1) << " " << format_um(r.y1) << " " << format_um(r.x2) << " "
            << format_um(r.y2) << " ;\n";
}

}  // namespace

void write_lef_header(std::ostream& out, const std::string& what, const std::string& source)
{
    out << "# " << what << " written by agave from " << source << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
}

void write_lef(std::ostream& out, const Layout& layout, const Cell& cell, const Template& t)
{
    write_lef_header(out, cell.name, cell.source);
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << (cell.kind == CellKind::tap ? "CORE WELLTAP" : cell.kind == CellKind::fill ? "CORE SPACER" : "CORE")
        << " ;\n";
    out << "  FOREIGN " << cell.name << " ;\n";
    out << "  ORIGIN 0.000 0.000 ;\n";
    out << "  SIZE " << format_um(layout.width) << " BY " << format_um(layout.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << t.site << " ;\n";

    std::set<std::string> signal;
    for (const std::string& port : cell.ports()) {
        out << "  PIN " << port << "\n";
        const Pin* pin = cell.pin(port);
        if (pin) {
            signal.insert(port);
            out << "    DIRECTION " << (pin->direction == Direction::input ? "INPUT" : "OUTPUT") << " ;\n";
            out << "    USE SIGNAL ;\n";
            out << "    PORT\n";
            rects(out, "li1", layout.rects(Layer::li1, port));
            rects(out, "met1", layout.rects(Layer::met1, port));
        } else {
            out << "    DIRECTION INOUT ;\n";
            out << "    USE " << (is_ground(port) ? "GROUND" : "POWER") << " ;\n";
            if (is_rail(port))
                out << "    SHAPE ABUTMENT ;\n";
            out << "    PORT\n";
            if (is_rail(port)) {
                for (const Rail& rail : rails(t))
                    if (rail.net == port)
                        rects(out, "met1", {rail_met1(t, rail, layout.width)});
            } else if (port == kSubstrate) {
                rects(out, "pwell", layout.rects(Layer::pwell));
            } else {
                rects(out, "nwell", layout.rects(Layer::nwell));
            }
        }
        out << "    END\n";
        out << "  END " << port << "\n";
    }

    std::vector<Rect> rail_rects;
    for (const Rail& rail : rails(t))
        rail_rects.push_back(rail_met1(t, rail, layout.width));
    std::vector<Rect> li;
    std::vector<Rect> met1;
    for (const Shape& s : layout.shapes) {
        if (signal.count(s.net))
            continue;
        if (s.layer == Layer::li1)
            li.push_back(s.rect);
        const bool rail = is_rail(s.net) && std::find(rail_rects.begin(), rail_rects.end(), s.rect) != rail_rects.end();
        if (s.layer == Layer::met1 && !rail)
            met1.push_back(s.rect);
    }
    if (!li.empty() || !met1.empty()) {
        out << "  OBS\n";
        rects(out, "li1", li);
        rects(out, "met1", met1);
        out << "  END\n";
    }
    out << "END " << cell.name << "\n";
    out << "END LIBRARY\n";
}

}  // namespace agave
